[frame]
grid       = 0.005
height     = "2.72um"
bit_pitch  = true

[tracks]
met3_y     = [0.34, "1.02", 1.70, 2.38]

[layers]
met1       = [68, "drawing"]
