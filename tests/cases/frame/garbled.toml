[frame]
grid       = 0.005
height     = 2.72 um
bit_pitch  = 7.82
