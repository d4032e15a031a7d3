* ----------------------------------------------------------------------------
* gain_leak.spice  Resistive ports, unequal gains and known leakage
* ----------------------------------------------------------------------------

.subckt bda a_p a_n b_p b_n dir vcc vss

* ---- Values ----------------------------------------------------------------
.param shunt_a    = 150
.param series_a   = 1e12
.param cap_a      = 1e-15
.param shunt_b    = 80
.param series_b   = 1e12
.param cap_b      = 1e-15
.param gm_ab_fwd  = 0.05
.param gm_ab_rev  = 5e-4
.param gm_ba_fwd  = 2e-3
.param gm_ba_rev  = 0.02

* ---- Port A, one half a leg ------------------------------------------------
* Every leg ends on vcc, so the floating balun centres sit at the supply.
Rsh_ap a_p vcc {shunt_a/2}
Rsh_an a_n vcc {shunt_a/2}
Rse_ap a_p ma_p {series_a/2}
Rse_an a_n ma_n {series_a/2}
Cse_ap ma_p vcc {2*cap_a}
Cse_an ma_n vcc {2*cap_a}

* ---- Port B, one half a leg ------------------------------------------------
Rsh_bp b_p vcc {shunt_b/2}
Rsh_bn b_n vcc {shunt_b/2}
Rse_bp b_p mb_p {series_b/2}
Rse_bn b_n mb_n {series_b/2}
Cse_bp mb_p vcc {2*cap_b}
Cse_bn mb_n vcc {2*cap_b}

* ---- Transfer, chosen by dir -----------------------------------------------
Bab b_n b_p I = V(dir) > 0.6 ? {gm_ab_fwd}*V(a_p,a_n) : {gm_ab_rev}*V(a_p,a_n)
Bba a_n a_p I = V(dir) > 0.6 ? {gm_ba_fwd}*V(b_p,b_n) : {gm_ba_rev}*V(b_p,b_n)

.ends bda
