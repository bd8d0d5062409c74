# ============================================================================
# dr36_slave.toml: DR-36 write failure in the fs section only
# ============================================================================
# Committed sizes with the slave keeper PMOS at 0.75 um against the 0.65 um
# stack, which keeps the floor at ss and misses it in the fs section.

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
wsp = 0.75
won = 0.65
wop = 0.42
