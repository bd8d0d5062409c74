* dcvs_xor2.spice: DCVS XOR2 whose inner nodes remember the inputs
* With A = 0 the node a1 charges from the high side through B or B_N, so
* an edge of B finds it lower a few ns after A fell than at an operating
* point. 2 fF on each inner node stands for the wiring of a drawn tree.
.subckt test_dcvs_xor2 A A_N B B_N Y Y_N VDD VSS VPB VNB
XA1 a1 A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XA0 a0 A_N VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB1 YB B_N a1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB2 YB B a0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB3 YB_N B a1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB4 YB_N B_N a0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cinner_a1 a1 VSS 2f
Cinner_a0 a0 VSS 2f
XL1 YB YB_N VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XL2 YB_N YB VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 Y YB VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y YB VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 Y_N YB_N VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Y_N YB_N VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
