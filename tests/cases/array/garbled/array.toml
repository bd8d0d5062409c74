rows = [["udslice_tap", "udslice_csa_static_x1"]
pins = "S:output"
