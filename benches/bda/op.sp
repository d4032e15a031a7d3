* BDA operating-point bench
* ----------------------------------------------------------------------------
* op.sp  Supply current, HBT and tail-source bias, forward and reverse
* ----------------------------------------------------------------------------

* The node voltages and device currents of each direction are written to
* op_fwd.raw and op_rev.raw, and the MOS operating points to op_fwd.show and
* op_rev.show, where vce.py reads them against the netlist.
.option savecurrents

Vcc  vcc 0 dc {vdd}
Vdir dir 0 dc {vdd}
Xdut a_p a_n b_p b_n dir vcc 0 bda

.control
set filetype=ascii

* ---- Forward, dir high ----------------------------------------------------------
op
let idd_fwd_ma = -1000*i(vcc)
print idd_fwd_ma
write op_fwd.raw
show n : ids vds vgs vth vdss > op_fwd.show

* ---- Reverse, dir low -----------------------------------------------------------
alter vdir dc = 0
op
let idd_rev_ma = -1000*i(vcc)
print idd_rev_ma
write op_rev.raw
show n : ids vds vgs vth vdss > op_rev.show
.endc
