* Route sensitivity noise bench
* ----------------------------------------------------------------------------
* noise.sp  Forward noise figure at 2.4 GHz, referred to 290 K
* ----------------------------------------------------------------------------

Vcc  vcc 0 dc {vdd}
Vdir dir 0 dc {vdd}
Xdut a_p a_n b_p b_n dir vcc 0 bda

* ---- Port terminations ----------------------------------------------------------
* Both terminations are noiseless, as in the noise bench of the block.
Vsa  sa_in 0 dc 0 ac 1
Rsa  sa_in sa 100 noisy=0
Vsb  sb_in 0 dc 0 ac 1
Rsb  sb_in sb 100 noisy=0

* ---- Port A balun -------------------------------------------------------------
Ea1  a_p ca sa 0 0.5
Ea2  ca a_n sa 0 0.5
Fa1  0 sa Ea1 0.5
Fa2  0 sa Ea2 0.5

* ---- Port B balun -------------------------------------------------------------
Eb1  b_p cb sb 0 0.5
Eb2  cb b_n sb 0 0.5
Fb1  0 sb Eb1 0.5
Fb2  0 sb Eb2 0.5

.control
let source_noise = 4*1.380649e-23*290*100
noise v(sb) vsa lin 1 2.4g 2.4g
let nf_db = 10*log10(1 + inoise_spectrum*inoise_spectrum/const.source_noise)
print nf_db
.endc
