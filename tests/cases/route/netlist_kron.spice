* netlist_kron.spice  Stand-in with the emitters of Q1a and Q2a strapped
.subckt bda a_p a_n b_p b_n dir vcc vss
X1 b_p__Q1a_c base_1__Q1a_b tail_fwd__Q1a_e vss npn13g2 nx=8
X2 b_n base_2 tail_fwd__Q2a_e vss npn13g2 nx=8
Rhbt_Q1a_c b_p__Q1a_c b_p 2.5
Rhbt_Q1a_b base_1__Q1a_b base_1 1.25
Rhbt_Q1a_e tail_fwd__Q1a_e tail_fwd 2.0
Rhbt_Q1a_e_Q2a_e tail_fwd__Q1a_e tail_fwd__Q2a_e 1.0
Rhbt_Q2a_e tail_fwd__Q2a_e tail_fwd 3.0
Rw1 b_p b_p__label1xt0 3.0
C0 a_p__label15xn32 vss 15e-15
C1 a_n vss 12e-15
C2 a_p a_n 3e-15
C3 b_p__label1xt0 vss 14e-15
C4 b_n vss 10e-15
C5 base_1__Q1a_b vss 9e-15
C6 base_2 vss 8e-15
C7 base_3 vss 8e-15
C8 base_4 bias_ct 7e-15
C9 b_n__x b_n 40e-15
.ends bda
