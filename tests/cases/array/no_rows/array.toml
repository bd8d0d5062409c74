pins = "S:output,VDD:inout,VSS:inout"
