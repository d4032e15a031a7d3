# Predicted figures under slow only, with no typ table

[predicted.slow]
gm_s     = 0.11192
tail_ma  = 6.501
idd_ma   = 6.685
cbc_ff   = 61.59
gain_db  = 11.19
rl_in_db = 11.82
rin_ohm  = 157.0
nf_db    = 3.4
