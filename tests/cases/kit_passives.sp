* kit_passives  rppd resistance and cap_cmim capacitance of the kit models
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

V1 a1 0 1
XR1 a1 0 0 rppd w=1u l=10u b=0
V2 a2 0 1
XR2 a2 0 0 rppd w=4u l=2u b=0
V3 a3 0 1
XR3 a3 0 0 rppd w=0.5u l=7.7u b=0
V4 a4 0 1
XR4 a4 0 0 rppd w=1u l=10u b=2

V6 c6 0 dc 0 ac 1
XC6 c6 0 cap_cmim w=10u l=10u

.control
op
let r1 = 1 / abs(i(V1))
let r2 = 1 / abs(i(V2))
let r3 = 1 / abs(i(V3))
let r4 = 1 / abs(i(V4))
echo "r_w1_l10 = $&r1"
echo "r_w4_l2 = $&r2"
echo "r_w0p5_l7p7 = $&r3"
echo "r_w1_l10_b2 = $&r4"
ac lin 1 1e6 1e6
let c = abs(imag(i(V6))) / (2 * 3.14159265358979 * 1e6)
echo "c_10x10 = $&c"
option temp=85
op
let r5 = 1 / abs(i(V1))
echo "r_w1_l10_85c = $&r5"
.endc
.end
