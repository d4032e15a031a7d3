# ----------------------------------------------------------------------------
# ranges.toml  Every spec field just inside and just past its limits
# ----------------------------------------------------------------------------

# Each row sets one field of spec_good.toml and leaves the others as they are.
# Every value under `inside` must be taken. Every value under `past` must be
# refused by an error that names the field. Values that are not numbers are
# tried on every field by the test itself.

# ---- Band and ports ---------------------------------------------------------

# The benches measure at 1, 2.4 and 3 GHz with 100 ohm ports, so each of these
# takes that one value.
[[field]]
name   = "band.low_ghz"
inside = [1.0]
past   = [0.999, 1.001, 0.0]

[[field]]
name   = "band.centre_ghz"
inside = [2.4]
past   = [2.399, 2.401, 1.0, 3.0]

[[field]]
name   = "band.high_ghz"
inside = [3.0]
past   = [2.999, 3.001, 2.4]

[[field]]
name   = "ports.z_diff_ohm"
inside = [100.0]
past   = [99.999, 100.001, 50.0, 0.0]

# ---- Supply -----------------------------------------------------------------

[[field]]
name   = "supply.vcc_v"
inside = [1.2]
past   = [1.19, 1.21, 1.14, 3.3]

# The sizing margin of spec_good.toml is 0.4 mA.
[[field]]
name   = "supply.budget_ma"
inside = [0.401]
past   = [0.4, 0.0]

# ---- Specification targets --------------------------------------------------

# The sizing aims of spec_good.toml are 10.5 dB, 10.5 dB and 0.45 V.
[[field]]
name   = "targets.gain_min_db"
inside = [0.001, 10.5]
past   = [0.0, 10.501]

[[field]]
name   = "targets.return_loss_min_db"
inside = [0.001, 10.5]
past   = [0.0, 10.501]

[[field]]
name   = "targets.nf_max_db"
inside = [0.001]
past   = [0.0, -6.0]

[[field]]
name   = "targets.mu_min"
inside = [1.0, 1.001]
past   = [0.999, 0.0]

[[field]]
name   = "targets.gain_delta_max_db"
inside = [0.0]
past   = [-0.001]

[[field]]
name   = "targets.vce_on_min_v"
inside = [0.001, 0.45]
past   = [0.0, 0.451]

[[field]]
name   = "targets.vce_max_v"
inside = [0.451]
past   = [0.45, 0.4]

# ---- Sizing aims ------------------------------------------------------------

[[field]]
name   = "sizing.corner"
inside = ["typ", "slow", "fast"]
past   = ["fast_hot_low", "slow_cold", "tepid"]

[[field]]
name   = "sizing.gain_min_db"
inside = [10.0]
past   = [9.999]

[[field]]
name   = "sizing.return_loss_min_db"
inside = [10.0]
past   = [9.999]

[[field]]
name   = "sizing.vce_on_min_v"
inside = [0.4, 1.199]
past   = [0.399, 1.2]

[[field]]
name   = "sizing.current_margin_ma"
inside = [0.0, 7.999]
past   = [-0.001, 8.0]
