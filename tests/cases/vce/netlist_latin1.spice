* vce case netlist saved as Latin-1, for a run at 27 °C
.subckt inner c e sub
XQN c mid e sub npn13G2 Nx=1
+ m=1
.ends inner
.subckt bda a_p a_n b_p b_n dir vcc vss
XQ1 b_p base_1 tail_fwd vss npn13G2 Nx=8 m=2
XQ2 b_n base_2 tail_fwd vss npn13G2 Nx=8 m=2
XQ3 a_p base_3 tail_rev vss npn13G2 Nx=8 m=2
XQ4 a_n base_4 tail_rev vss npn13G2 Nx=8 m=2
XQREP bias_ct bias_ct tail_rep vss npn13G2 Nx=1 m=1
XB1 vcc bias_out vss inner
XRL1 a_p load_ct vss rppd w=4u l=2u b=0
XMTF1 tail_fwd gate_fwd vss vss sg13_lv_nmos w=7.41u l=0.3u ng=1
XMTF2 vss gate_fwd tail_fwd vss sg13_lv_nmos w=7.41u l=0.3u ng=1
XMTR tail_rev gate_rev vss vss sg13_lv_nmos w=14.82u l=0.3u ng=2
XMOF gate_fwd dir_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPD bias_ct pg vcc vcc sg13_lv_pmos w=100u l=1u ng=10
.ends bda
