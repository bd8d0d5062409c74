* ============================================================================
* garbled.spice: flip-flop netlist with a line cut short
* ============================================================================

.subckt udslice_wpff_x1 D CLK Q Q_N VDD VSS VPB VNB
XNCK CLK_N CLK VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPCK CLK_N CLK VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNSK1 S
XPSK1 S S_N VDD VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
.ends udslice_wpff_x1
