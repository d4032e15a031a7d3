* netlist_magic.spice  Magic netlist with no wires spliced in
.subckt bda a_p a_n b_p b_n dir vcc vss
X1 b_p__Q1a_c base_1__Q1a_b tail_fwd vss npn13g2 nx=8
Rw1 b_p b_p__label1xt0 3.0
.ends bda
