# The sized case of layout_sized.toml with a [routes] table. The budgets are
# test inputs for the route report, not budgets drawn from the rows.

block = "bda"
kit = "ihp-sg13g2"
spec = "specs/bda_2g4.toml"

[core.q]
nx = 8
m = 2

[core.rl]
w = 4.0
l = 1.765
b = 0

[core.rf]
w = 1.395
l = 5.2
b = 0

[core.rb]
w = 0.5
l = 7.6
b = 0

[core.rcm]
w = 20.0
l = 0.5
b = 0

[core.cc]
w = 33.96
l = 33.96

[core.cn]
w = 6.295
l = 6.295

[core.m_tail]
w = 600.0
l = 0.3
ng = 100

[bias.q_ptat_a]
nx = 1
m = 1

[bias.q_ptat_b]
nx = 8
m = 1

[bias.r_ptat]
w = 1.0
l = 20.56
b = 0

[bias.p_mirror]
w = 20.0
l = 1.0
ng = 2

[bias.p_ref]
w = 120.0
l = 1.0
ng = 12

[bias.p_drive]
w = 200.0
l = 1.0
ng = 20

[bias.m_ref]
w = 6.0
l = 0.3
ng = 1

[bias.q_rep]
nx = 1
m = 1

[bias.r_rep]
w = 1.0
l = 10.3
b = 0

[bias.start_load]
w = 1.0
l = 10.0
ng = 1

[bias.start_pull]
w = 1.0
l = 0.13
ng = 1

[bias.start_sense]
w = 1.0
l = 0.13
ng = 1

[bias.m_pass]
w = 2.0
l = 0.13
ng = 1

[bias.m_off]
w = 1.0
l = 0.13
ng = 1

[bias.m_hold]
w = 1.0
l = 0.13
ng = 1

[bias.inv_n]
w = 1.0
l = 0.13
ng = 1

[bias.inv_p]
w = 2.0
l = 0.13
ng = 1

[routes]
port_pin_ohm = 1.0
port_cc_ohm  = 2.0
port_cn_ohm  = 2.0
port_rf_ohm  = 5.0
port_rl_ohm  = 5.0
base_cc_ohm  = 2.0
base_rb_ohm  = 20.0
emitter_ohm  = 0.2
port_node_ff = 40.0
base_node_ff = 30.0

[predicted.fast]
gm_s = 0.10783
tail_ma = 4.753
idd_ma = 4.913
cbc_ff = 54.77
gain_db = 10.66
rl_in_db = 12.53
rin_ohm = 152.3
nf_db = 2.9

[predicted.slow]
gm_s = 0.0813
tail_ma = 5.579
idd_ma = 5.777
cbc_ff = 65.78
gain_db = 9.31
rl_in_db = 9.32
rin_ohm = 182.6
nf_db = 4.31

[predicted.typ]
gm_s = 0.09448
tail_ma = 5.413
idd_ma = 5.597
cbc_ff = 60.45
gain_db = 10.06
rl_in_db = 10.7
rin_ohm = 168.0
nf_db = 3.64
