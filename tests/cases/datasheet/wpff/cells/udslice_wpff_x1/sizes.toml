# Starting widths in um, one finger each, L = 0.15. The slave's keeper PMOS
# sets the balance: Q and Q_N fall only after that PMOS has pulled the
# opposite storage node over the output inverter's trip, so a wider keeper
# evens rise and fall but eats the write margin. The margin is worst in the
# kit's fs section at 1.60 V and 100 C, whose NMOS is slower and PMOS faster
# than at ss. On the sized schematic a 0.65 um stack against a 0.60 um
# keeper leaves 0.19 V there and 0.41 V at ss (0.15 V is the floor), where
# 0.75 um would leave -0.03 V. The output NMOS fills its band to pull the
# inverter's trip down for the same balance. The master keeper stays at the
# minimum, because its nodes only drive the slave's stack gates.

[groups]
wcn = 0.42
wcp = 0.42
wdn = 0.42
wdp = 0.42
wmw = 0.65
wmn = 0.42
wmp = 0.42
wsw = 0.65
wsn = 0.42
wsp = 0.60
won = 0.65
wop = 0.42
