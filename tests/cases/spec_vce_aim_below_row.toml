# ----------------------------------------------------------------------------
# spec_vce_aim_below_row.toml  Sizing VCE aim just below the VCE row
# ----------------------------------------------------------------------------

kind = "bda"

# ---- Band and ports ---------------------------------------------------------

[band]
low_ghz    = 1.0
high_ghz   = 3.0
centre_ghz = 2.4

[ports]
z_diff_ohm = 100.0

[supply]
vcc_v      = 1.2
budget_ma  = 8.0

# ---- Specification targets --------------------------------------------------

[targets]
gain_min_db        = 10.0
return_loss_min_db = 10.0
nf_max_db          = 6.0
mu_min             = 1.0
gain_delta_max_db  = 1.0
vce_on_min_v       = 0.4
vce_max_v          = 1.2

# ---- Sizing aims ------------------------------------------------------------

# The slow corner on the schematic must keep 0.5 dB above the gain and
# return-loss rows, which is what extraction is expected to take.
[sizing]
corner             = "slow"
gain_min_db        = 10.5
return_loss_min_db = 10.5
vce_on_min_v       = 0.399
current_margin_ma  = 0.4
