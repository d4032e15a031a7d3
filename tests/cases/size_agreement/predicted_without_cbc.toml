# Predicted figures at typ with cbc_ff left out

[predicted.typ]
gm_s     = 0.11192
tail_ma  = 6.501
idd_ma   = 6.685
gain_db  = 11.19
rl_in_db = 11.82
rin_ohm  = 157.0
nf_db    = 3.4
