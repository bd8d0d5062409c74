# sequential.toml: a one-point grid for the flip-flop tests

[grid]
slew_ns = [0.04]
load_pf = [0.0025]

[thresholds]
delay     = 0.5
slew_low  = 0.2
slew_high = 0.8
settled   = 0.1

[sequential]
constraint_slew_ns = [0.04]
load_pf            = 0.0025
steps              = 6
push_out           = 0.1
move               = 0.1

[cell.udslice_wpff_x1]
inputs   = ["D", "CLK"]
ff       = { clocked_on = "CLK", next_state = "D" }
outputs  = { Q = "IQ", Q_N = "IQ_N" }
supplies = { VDD = "primary_power", VSS = "primary_ground", VPB = "nwell", VNB = "pwell" }
