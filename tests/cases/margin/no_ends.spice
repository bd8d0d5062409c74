* ============================================================================
* no_ends.spice: flip-flop netlist cut off before .ends
* ============================================================================

.subckt udslice_wpff_x1 D CLK Q Q_N VDD VSS VPB VNB
XNCK CLK_N CLK VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPCK CLK_N CLK VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNMW1 M_N CLK_N mw0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
