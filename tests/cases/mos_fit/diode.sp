* sg13_lv_nmos diode
* ----------------------------------------------------------------------------
* diode.sp  NMOS diode at 100 uA against the size fit
* ----------------------------------------------------------------------------

I1  0 d dc 100u
XM1 d d 0 0 sg13_lv_nmos w=10u l=0.3u ng=1

.control
op
let vgs = v(d)
echo "vgs_diode = $&vgs"
.endc
.end
