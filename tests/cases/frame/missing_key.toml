[frame]
grid       = 0.005
bit_pitch  = 7.82
