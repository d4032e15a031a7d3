# design.toml  Route and node budgets of the route cases
block = "bda"
kit = "ihp-sg13g2"
spec = "specs/bda_2g4.toml"

[routes]
port_pin_ohm = 0.72
port_cc_ohm  = 1.61
port_cn_ohm  = 5.1
port_rf_ohm  = 4.7
port_rl_ohm  = 1.59
base_cc_ohm  = 1.61
base_rb_ohm  = 10.0
emitter_ohm  = 0.37
port_node_ff = 20.0
base_node_ff = 16.0
