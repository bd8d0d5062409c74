* select3.spice: one-hot 3:1 select, S0 pulls Y to 0, S1 passes D, S2 pulls Y to 1
.subckt test_select3 S0 S1 S2 D Y VDD VSS VPB VNB
X0 S1_N S1 VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 S1_N S1 VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 S2_N S2 VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 S2_N S2 VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 Y S0 VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 Y S1 D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 Y S1_N D VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 Y S2_N VDD VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
