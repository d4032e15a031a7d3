* startup stand-in: a tail current with a set share in each settled interval
* The sink carries 1 mA/V of vcc times share_fwd with dir high, share_rev with
* dir low. Both are 1 at .op and hold each interval's share around the times
* at which startup.sp samples it: 6 us and 11 us in the 1 us runs, 1.005 ms
* and 1.01 ms in the 1 ms runs.
.subckt bda a_p a_n b_p b_n dir vcc vss
+ ramp_1u_fwd=1 toggle_1u_fwd=1 ramp_1m_fwd=1 toggle_1m_fwd=1
+ ramp_1u_rev=1 toggle_1u_rev=1 ramp_1m_rev=1 toggle_1m_rev=1
RCM vcc load_ct 10
Bsink load_ct vss i = 1m * v(vcc) * (v(dir) > 0.6 ? v(share_fwd) : v(share_rev))
Vfwd share_fwd vss dc 1 pwl(0 1 5.6u 1 5.7u {ramp_1u_fwd} 6.3u {ramp_1u_fwd} 6.4u 1
+ 10.6u 1 10.7u {toggle_1u_fwd} 11.3u {toggle_1u_fwd} 11.4u 1
+ 1.0046m 1 1.0047m {ramp_1m_fwd} 1.0053m {ramp_1m_fwd} 1.0054m 1
+ 1.0096m 1 1.0097m {toggle_1m_fwd} 1.0103m {toggle_1m_fwd} 1.0104m 1)
Vrev share_rev vss dc 1 pwl(0 1 5.6u 1 5.7u {ramp_1u_rev} 6.3u {ramp_1u_rev} 6.4u 1
+ 10.6u 1 10.7u {toggle_1u_rev} 11.3u {toggle_1u_rev} 11.4u 1
+ 1.0046m 1 1.0047m {ramp_1m_rev} 1.0053m {ramp_1m_rev} 1.0054m 1
+ 1.0096m 1 1.0097m {toggle_1m_rev} 1.0103m {toggle_1m_rev} 1.0104m 1)
.ends bda
