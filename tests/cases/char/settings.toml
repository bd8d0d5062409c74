# settings.toml: a small grid for the characteriser's tests

[grid]
slew_ns = [0.02, 0.3]
load_pf = [0.001, 0.01]

[thresholds]
delay     = 0.5
slew_low  = 0.2
slew_high = 0.8
settled   = 0.1

[points]
only = { slew_ns = 0.02, load_pf = 0.001 }

[cell.test_inverter]
inputs   = ["A"]
outputs  = { Y = "!A" }
supplies = { VDD = "primary_power", VSS = "primary_ground", VPB = "nwell", VNB = "pwell" }

[cell.test_stuck]
inputs   = ["A"]
outputs  = { Y = "!A" }
supplies = { VDD = "primary_power", VSS = "primary_ground", VPB = "nwell", VNB = "pwell" }

[cell.test_oai21]
inputs   = ["A", "B", "C"]
outputs  = { Y = "!(A&(B|C))" }
supplies = { VDD = "primary_power", VSS = "primary_ground", VPB = "nwell", VNB = "pwell" }

[cell.test_pair]
inputs   = ["A"]
outputs  = { Y = "!A", Z = "!A" }
supplies = { VDD = "primary_power", VSS = "primary_ground", VPB = "nwell", VNB = "pwell" }

[cell.test_dcvs_maj]
inputs      = ["A", "B", "C"]
complements = { A = "A_N", B = "B_N", C = "C_N" }
outputs     = { Y = "(A&B) | (A&C) | (B&C)", Y_N = "!((A&B) | (A&C) | (B&C))" }
supplies    = { VDD = "primary_power", VSS = "primary_ground", VPB = "nwell", VNB = "pwell" }

[cell.test_select3]
inputs   = ["S0", "S1", "S2", "D"]
onehot   = ["S0", "S1", "S2"]
outputs  = { Y = "(S1&D) | S2" }
passed   = { Y = "S1" }
supplies = { VDD = "primary_power", VSS = "primary_ground", VPB = "nwell", VNB = "pwell" }

[cell.test_dcvs_xor2]
inputs      = ["A", "B"]
complements = { A = "A_N", B = "B_N" }
outputs     = { Y = "A^B", Y_N = "!(A^B)" }
history     = true
supplies    = { VDD = "primary_power", VSS = "primary_ground", VPB = "nwell", VNB = "pwell" }
