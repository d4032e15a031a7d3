* BDA input resistance bench
* ----------------------------------------------------------------------------
* input.sp  Differential input impedance at 2.4 GHz, dir high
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
* Port B stays terminated in 100 ohm, as in the gain figure.
sp lin 1 2.4g 2.4g
let zin = 100*(1 + S_1_1)/(1 - S_1_1)
let rin_ohm = real(zin)
let xin_ohm = imag(zin)
print rin_ohm
print xin_ohm
.endc
