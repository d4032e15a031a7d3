* BDA .sp noise figure, reverse
* ----------------------------------------------------------------------------
* sp_noise_rev.sp  Two-port noise figure of the reverse mode, port 1 at its input
* ----------------------------------------------------------------------------

Vcc  vcc 0 dc {vdd}
Vdir dir 0 dc 0
Xdut a_p a_n b_p b_n dir vcc 0 bda

* ---- Input port balun ------------------------------------------------------------
Vp1  s1 0 dc 0 ac 1 portnum 1 z0 100
E11  b_p c1 s1 0 0.5
E12  c1 b_n s1 0 0.5
F11  0 s1 E11 0.5
F12  0 s1 E12 0.5

* ---- Output port balun -----------------------------------------------------------
Vp2  s2 0 dc 0 ac 1 portnum 2 z0 100
E21  a_p c2 s2 0 0.5
E22  c2 a_n s2 0 0.5
F21  0 s2 E21 0.5
F22  0 s2 E22 0.5

.control
sp lin 21 1.4g 3.4g 1
let nf_db = real(NF)
meas sp nf_sp_db find nf_db at=2.4e9
.endc
