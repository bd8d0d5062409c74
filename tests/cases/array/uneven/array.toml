# the upper row lacks its tap
rows = [["udslice_tap", "udslice_csa_static_x1"],
        ["udslice_csa_static_x1"]]
pins = "S:output,VDD:inout,VSS:inout"
