# two static compressors, the upper row flipped
rows = [["udslice_tap", "udslice_csa_static_x1"],
        ["udslice_tap", "udslice_csa_static_x1"]]
pins = "A:input,B:input,C:input,S:output,CO:output,VDD:inout,VSS:inout"
