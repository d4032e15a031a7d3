* chain, extracted by Magic
.subckt chain out in tail vss
X0 out in tail vss npn13g2 nx=4
X1 out in tail vss npn13g2 nx=4
X2 out in tail vss npn13g2 nx=4
Rw0 out out__label0xt0 0.5
Rw1 in in__label1xt0 0.5
Rw2 tail tail__label2xt0 0.5
Cw0 out vss 1e-15
.ends chain
