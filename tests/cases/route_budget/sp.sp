* Route sensitivity S-parameter bench
* ----------------------------------------------------------------------------
* sp.sp  Forward gain at 2.4 GHz and least return loss, 1 to 3 GHz
* ----------------------------------------------------------------------------

Vcc  vcc 0 dc {vdd}
Vdir dir 0 dc {vdd}
Xdut a_p a_n b_p b_n dir vcc 0 bda

* ---- Port A balun ------------------------------------------------------------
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
* 21 points, as the size model takes the band
sp lin 21 1g 3g
let gain = db(S_2_1)
let rl_in = -db(S_1_1)
let rl_out = -db(S_2_2)
meas sp gain_db find gain at=2.4e9
meas sp rl_in_db min rl_in from=1e9 to=3e9
meas sp rl_out_db min rl_out from=1e9 to=3e9
.endc
