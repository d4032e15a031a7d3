* BDA tail and bias_ct driver by full device name
* ----------------------------------------------------------------------------
* second_source.sp  MOS operating points of MTF, MTR and MPD, both directions
* ----------------------------------------------------------------------------

Vcc  vcc 0 dc {vdd}
Vdir dir 0 dc {vdd}
Xdut a_p a_n b_p b_n dir vcc 0 bda

.control
* ---- Forward, dir high ----------------------------------------------------------
op
let tail_vds_by_name_fwd = @n.xdut.xmtf.nsg13_lv_nmos[vds]
let tail_vdss_by_name_fwd = @n.xdut.xmtf.nsg13_lv_nmos[vdss]
let tail_node_fwd = v(xdut.tail_fwd)
let driver_vds_by_name_fwd = @n.xdut.xmpd.nsg13_lv_pmos[vds]
let driver_vdss_by_name_fwd = @n.xdut.xmpd.nsg13_lv_pmos[vdss]
let driver_nodes_fwd = v(vcc) - v(xdut.bias_ct)
print tail_vds_by_name_fwd
print tail_vdss_by_name_fwd
print tail_node_fwd
print driver_vds_by_name_fwd
print driver_vdss_by_name_fwd
print driver_nodes_fwd

* ---- Reverse, dir low -----------------------------------------------------------
alter vdir dc = 0
op
let tail_vds_by_name_rev = @n.xdut.xmtr.nsg13_lv_nmos[vds]
let tail_vdss_by_name_rev = @n.xdut.xmtr.nsg13_lv_nmos[vdss]
let tail_node_rev = v(xdut.tail_rev)
let driver_vds_by_name_rev = @n.xdut.xmpd.nsg13_lv_pmos[vds]
let driver_vdss_by_name_rev = @n.xdut.xmpd.nsg13_lv_pmos[vdss]
let driver_nodes_rev = v(vcc) - v(xdut.bias_ct)
print tail_vds_by_name_rev
print tail_vdss_by_name_rev
print tail_node_rev
print driver_vds_by_name_rev
print driver_vdss_by_name_rev
print driver_nodes_rev
.endc
