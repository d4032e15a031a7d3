# Seed design with a full table of route budgets
block = "bda"
kit = "ihp-sg13g2"
spec = "specs/bda_2g4.toml"

[core]
q      = { nx = 8, m = 2 }
rl     = { w = 4.0,  l = 2.0,  b = 0 }
rf     = { w = 2.0,  l = 4.6,  b = 0 }
rb     = { w = 0.5,  l = 7.7,  b = 0 }
rcm    = { w = 10.0, l = 0.5,  b = 0 }
cc     = { w = 36.5, l = 36.5 }
cn     = { w = 6.3,  l = 6.3 }
m_tail = { w = 300.0, l = 0.3, ng = 30 }

[bias]
q_ptat_a    = { nx = 1, m = 1 }
q_ptat_b    = { nx = 8, m = 1 }
r_ptat      = { w = 1.0, l = 25.0, b = 2 }
p_mirror    = { w = 20.0, l = 1.0, ng = 2 }
p_ref       = { w = 40.0, l = 1.0, ng = 4 }
p_drive     = { w = 200.0, l = 1.0, ng = 20 }
m_ref       = { w = 5.0, l = 0.3, ng = 1 }
m_pass      = { w = 2.0, l = 0.13, ng = 1 }
m_off       = { w = 1.0, l = 0.13, ng = 1 }
m_hold      = { w = 1.0, l = 0.13, ng = 1 }
q_rep       = { nx = 1, m = 1 }
r_rep       = { w = 1.0, l = 12.0, b = 0 }
start_load  = { w = 1.0, l = 10.0, ng = 1 }
start_pull  = { w = 1.0, l = 0.13, ng = 1 }
start_sense = { w = 1.0, l = 0.13, ng = 1 }
inv_n       = { w = 1.0, l = 0.13, ng = 1 }
inv_p       = { w = 2.0, l = 0.13, ng = 1 }

[routes]
port_pin_ohm = 0.67
port_cc_ohm  = 1.51
port_cn_ohm  = 4.29
port_rf_ohm  = 2.93
port_rl_ohm  = 1.72
base_cc_ohm  = 1.51
base_rb_ohm  = 10.0
emitter_ohm  = 0.38
port_node_ff = 23.8
base_node_ff = 17.7
