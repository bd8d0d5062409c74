# a rename of a member that the row does not hold
rows   = [["udslice_tap", "udslice_csa_static_x1"]]
pins   = "A:input,VDD:inout,VSS:inout"

[rename]
"0.5" = { A = "A0" }
