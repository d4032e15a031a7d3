* netlist_kron_unstrapped.spice  The strap between the emitters of Q1a and Q2a left out
.subckt bda a_p a_n b_p b_n dir vcc vss
X1 b_p__Q1a_c base_1__Q1a_b tail_fwd__Q1a_e vss npn13g2 nx=8
X2 b_n base_2 tail_fwd__Q2a_e vss npn13g2 nx=8
Rhbt_Q1a_c b_p__Q1a_c b_p 2.5
Rhbt_Q1a_b base_1__Q1a_b base_1 1.25
Rhbt_Q1a_e tail_fwd__Q1a_e tail_fwd 2.0
Rhbt_Q2a_e tail_fwd__Q2a_e tail_fwd 3.0
Rw1 b_p b_p__label1xt0 3.0
.ends bda
