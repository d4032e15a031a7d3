* bda, extracted by Magic
.subckt bda a_p a_n vss
X0 a_p base_1 tail vss npn13g2 nx=8
X1 a_n base_2 tail vss npn13g2 nx=8
X2 a_p base_1 tail vss npn13g2 nx=8
X3 vss vss vss vss npn13g2 nx=8
X4 a_n base_2 tail vss npn13g2 nx=8
X5 a_p__label0xt0 a_n__label1xt0 vss__label5xt0 rppd l=5.225u w=2u b=0 postsim=1
X6 a_p__label0xt1 base_1__label2xt0 cap_cmim l=34.49u w=34.49u
X7 a_n__label1xt1 base_2__label3xt0 cap_cmim l=34.49u w=34.49u
X8 tail__label4xt0 gate vss__label5xt1 vss__label5xt1 sg13_lv_nmos ad=1.4079p pd=7.79u
+ as=1.4079p ps=7.79u w=7.41u l=0.3u pre_layout=0
Rw0 a_p a_p__label0xn0 1.5
Rw1 a_p__label0xn0 a_p__label0xt0 2.0
Rw2 a_p__label0xn0 a_p__label0xt1 0.5
Rw3 a_n a_n__label1xn0 1.5
Rw4 a_n__label1xn0 a_n__label1xt0 2.0
Rw5 a_n__label1xn0 a_n__label1xt1 0.5
Rw6 base_1 base_1__label2xt0 3.0
Rw7 base_2 base_2__label3xt0 3.0
Rw8 tail tail__label4xt0 0.2
Rw9 vss vss__label5xt0 0.1
Rw10 vss vss__label5xt1 0.1
Cw0 a_p__label0xn0 vss 5e-15
Cw1 a_n__label1xn0 vss 6e-15
Cw2 a_p a_n__label1xt1 1e-15
Cw3 base_1__label2xt0 vss 2e-15
Cw4 base_2 vss 2.5e-15
Cw5 tail vss__label5xt1 3e-15
Rfloat0 net_n2_61_n69_3 0 1e15
.ends bda
