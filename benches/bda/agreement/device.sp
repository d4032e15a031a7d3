* BDA core device bench
* ----------------------------------------------------------------------------
* device.sp  Tail current, gm and Cbc of the forward pair
* ----------------------------------------------------------------------------

* q_nx and q_m must be set to the core device's Nx and m ahead of this body.

Vcc  vcc 0 dc {vdd}
Vdir dir 0 dc {vdd}
Xdut a_p a_n b_p b_n dir vcc 0 bda

* ---- Device copies ------------------------------------------------------------
* Q1 (on) and Q3 (off) are copied outside the cell with every terminal held by
* a follower of its node in the cell, so each copy sits at the cell's operating
* point while the cell itself gets no AC drive. The collector is driven and the
* base current read, so the overlap cbco is measured with the junctions.
Eonc  on_cf  0 b_p           0 1
Vonc  on_c   on_cf dc 0 ac 1
Eonb  on_bf  0 xdut.base_1   0 1
Vonb  on_bf  on_b  dc 0
Eone  on_e   0 xdut.tail_fwd 0 1
Xon   on_c on_b on_e 0 npn13G2 Nx={q_nx} m={q_m}

Eofc  off_cf 0 a_p           0 1
Vofc  off_c  off_cf dc 0 ac 1
Eofb  off_bf 0 xdut.base_3   0 1
Vofb  off_bf off_b  dc 0
Eofe  off_e  0 xdut.tail_rev 0 1
Xoff  off_c off_b off_e 0 npn13G2 Nx={q_nx} m={q_m}

.control
* ---- Operating point, dir high ------------------------------------------------
op
let tail_ma = -1000*(@q.xdut.xq1.qnpn13g2[ie] + @q.xdut.xq2.qnpn13g2[ie])
let gm_s = @q.xdut.xq1.qnpn13g2[gm]
let copy_on_ic_ratio = @q.xon.qnpn13g2[ic] / @q.xdut.xq1.qnpn13g2[ic]
let copy_off_ic_ratio = @q.xoff.qnpn13g2[ic] / @q.xdut.xq3.qnpn13g2[ic]
print tail_ma
print gm_s
print copy_on_ic_ratio
print copy_off_ic_ratio

* ---- Collector-base capacitance ------------------------------------------------
* 1 GHz is far above the self-heating pole near 30 MHz, whose thermal current
* would add to the base current at lower frequencies, and far below the
* frequency where rb and C_pi divide the Cbc current.
ac lin 1 1g 1g
let omega = 2*pi*real(frequency)
let cbc_on_ff = -1e15*imag(i(vonb))/omega
let cbc_off_ff = -1e15*imag(i(vofb))/omega
let cbc_ff = cbc_on_ff + cbc_off_ff
print cbc_on_ff
print cbc_off_ff
print cbc_ff
.endc
