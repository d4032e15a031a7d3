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
l = 2.135
b = 0

[core.rf]
w = 2.0
l = 5.225
b = 0

[core.rb]
w = 0.5
l = 7.6
b = 0

[core.rcm]
w = 20.0
l = 0.655
b = 0

[core.cc]
w = 34.49
l = 34.49

[core.cn]
w = 6.355
l = 6.355

[core.m_tail]
w = 600.21
l = 0.3
ng = 81

[bias.q_ptat_a]
nx = 1
m = 1

[bias.q_ptat_b]
nx = 8
m = 1

[bias.r_ptat]
w = 1.0
l = 21.215
b = 0

[bias.p_mirror]
w = 20.0
l = 1.0
ng = 2

[bias.p_ref]
w = 40.0
l = 1.0
ng = 4

[bias.p_drive]
w = 200.0
l = 1.0
ng = 20

[bias.m_ref]
w = 2.98
l = 0.3
ng = 1

[bias.q_rep]
nx = 1
m = 1

[bias.r_rep]
w = 1.0
l = 12.225
b = 0

[bias.start_load]
w = 0.15
l = 10.0
ng = 1

[bias.start_pull]
w = 0.5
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

[predicted.fast]
gm_s = 0.15745
tail_ma = 7.154
idd_ma = 7.36
cbc_ff = 56.35
gain_db = 12.89
rl_in_db = 15.74
rin_ohm = 131.4
nf_db = 2.59

[predicted.slow]
gm_s = 0.08324
tail_ma = 5.722
idd_ma = 5.886
cbc_ff = 66.45
gain_db = 9.58
rl_in_db = 9.6
rin_ohm = 179.7
nf_db = 4.16

[predicted.typ]
gm_s = 0.11192
tail_ma = 6.501
idd_ma = 6.685
cbc_ff = 61.59
gain_db = 11.19
rl_in_db = 11.82
rin_ohm = 157.0
nf_db = 3.4
