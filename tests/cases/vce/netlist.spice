* vce case netlist, one npn13G2 nested in a subcircuit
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
.ends bda
