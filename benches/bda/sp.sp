* BDA S-parameter bench
* ----------------------------------------------------------------------------
* sp.sp  S-parameters, gain, match, isolation and mu
* ----------------------------------------------------------------------------

Vcc  vcc 0 dc {vdd}
Vdir dir 0 dc {vdd}
Xdut a_p a_n b_p b_n dir vcc 0 bda

* ---- Port A balun ------------------------------------------------------------
* The centre node floats, so the ports keep the collector DC level of the core
* and the balun carries no common-mode current.
Vpa  sa 0 dc 0 ac 1 portnum 1 z0 100
Ea1  a_p ca sa 0 0.5
Ea2  ca a_n sa 0 0.5
Fa1  0 sa Ea1 0.5
Fa2  0 sa Ea2 0.5

* ---- Port B balun ------------------------------------------------------------
Vpb  sb 0 dc 0 ac 1 portnum 2 z0 100
Eb1  b_p cb sb 0 0.5
Eb2  cb b_n sb 0 0.5
Fb1  0 sb Eb1 0.5
Fb2  0 sb Eb2 0.5

.control
* ---- Forward, dir high, A to B -------------------------------------------------
sp lin 1991 100meg 20g
let gain = db(S_2_1)
let back = -db(S_1_2)
let rl_in = -db(S_1_1)
let rl_out = -db(S_2_2)
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)*mag(S_1_1)) / (mag(S_2_2 - delta*(real(S_1_1) - j(imag(S_1_1)))) + mag(S_1_2*S_2_1))
meas sp gain_fwd_db find gain at=2.4e9
meas sp iso_fwd_db find back at=2.4e9
meas sp rl_in_fwd_db min rl_in from=1e9 to=3e9
meas sp rl_out_fwd_db min rl_out from=1e9 to=3e9
meas sp mu_fwd_min min mu from=1e8 to=2e10
set gain_fwd = "$&gain_fwd_db"

* ---- Reverse, dir low, B to A ----------------------------------------------------
* Port B is the input now, so mu is taken with the port roles exchanged.
alter vdir dc = 0
sp lin 1991 100meg 20g
let gain = db(S_1_2)
let back = -db(S_2_1)
let rl_in = -db(S_2_2)
let rl_out = -db(S_1_1)
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_2_2)*mag(S_2_2)) / (mag(S_1_1 - delta*(real(S_2_2) - j(imag(S_2_2)))) + mag(S_1_2*S_2_1))
meas sp gain_rev_db find gain at=2.4e9
meas sp iso_rev_db find back at=2.4e9
meas sp rl_in_rev_db min rl_in from=1e9 to=3e9
meas sp rl_out_rev_db min rl_out from=1e9 to=3e9
meas sp mu_rev_min min mu from=1e8 to=2e10

* ---- Direction balance ---------------------------------------------------------
let gain_delta_db = abs(gain_rev_db - $gain_fwd)
print gain_delta_db
.endc
