* bda, extracted by Magic
* npn13G2 wire resistances spliced in by scripts/standin.py
.subckt bda a_p a_n b_p b_n dir vcc vss
X0 a_p__label0xt0 b_p__label2xt0 vss rppd l=5.225u w=2u b=0 postsim=1
X1 a_n b_n vss rppd l=5.225u w=2u b=0 postsim=1
X2 base_1 base_2 base_3 base_4 tail_fwd tail_rev bias_ct vcc dir stub
Rw0 a_p a_p__label0xn0 1.5
Rw1 a_p__label0xn0 a_p__label0xt0 2.0
Rw2 a_p__label0xn0 a_p__label0xt1 0.5
Rw3 a_n a_n__label1xn0 1.5
Rw4 b_p b_p__label2xt0 1.5
Rw5 tail_rev tail_rev__label9xt0 0.2
Cw0 a_p__label0xn0 vss 2.25e-15
Cw1 a_p a_n__label1xn0 1e-15
Cw2 a_p__label0xt1 bias_ct 0.5e-15
Cw3 a_p__label0xt0 tail_rev 0.5e-15
Cw4 a_p tail_rev__label9xt0 0.25e-15
Cw5 a_p__label0xn0 a_p__label0xt1 9e-15
Cw6 a_n__label1xn0 vss 3e-15
Cw7 a_n tail_rev 0.25e-15
Cw8 b_p__label2xt0 vss 3e-15
Cw9 b_p tail_fwd 0.5e-15
Cw10 b_p bias_ct 0.5e-15
Cw11 b_n vss 3.5e-15
Cw12 b_n tail_fwd 0.5e-15
Cw13 base_1 vss 1e-15
Cw14 base_1 vcc 0.2e-15
Cw15 base_2 vss 1.1e-15
Cw16 base_3 vss 1e-15
Cw17 base_3 vcc 0.3e-15
Cw18 base_4 vss 1.05e-15
Cw19 tail_fwd vss 2e-15
Cw20 tail_rev__label9xt0 vss 2e-15
Cw21 bias_ct vss 1e-15
Cw22 vcc vss 5e-15
.ends bda
