# two static compressors with a tap between, A carried over the middle tap
rows   = [["udslice_tap", "udslice_csa_static_x1", "udslice_tap", "udslice_csa_static_x1", "udslice_tap"]]
pins   = "A:input,B0:input,B1:input,S0:output,S1:output,VDD:inout,VSS:inout"
once   = ["A"]
bridge = ["A"]

[rename]
"0.1" = { B = "B0", S = "S0" }
"0.3" = { B = "B1", S = "S1" }
