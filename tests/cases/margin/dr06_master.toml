# ============================================================================
# dr06_master.toml: DR-06 write failure, master keeper 0.90 um
# ============================================================================
# Committed sizes with both write stacks at 0.65 um and the master keeper
# PMOS at 0.90 um, past the PMOS band, which the schematic still allows.

[groups]
wcn = 0.42
wcp = 0.42
wdn = 0.42
wdp = 0.42
wmw = 0.65
wmn = 0.42
wmp = 0.90
wsw = 0.65
wsn = 0.42
wsp = 0.60
won = 0.65
wop = 0.42
