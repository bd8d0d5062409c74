* dcvs_maj.spice: DCVS majority, 10 fF inside on A_N
* A path through C is three devices high and one that skips it two.
.subckt test_dcvs_maj A A_N B B_N C C_N Y Y_N VDD VSS VPB VNB
XA1 a1 A VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XA0 a0 A_N VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB1 YB B a1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB2 m B_N a1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB3 m B a0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB4 YB_N B_N a0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC1 YB C m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC2 YB_N C_N m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XL1 YB YB_N VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XL2 YB_N YB VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 Y YB VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y YB VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 Y_N YB_N VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Y_N YB_N VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cinner_an A_N VSS 10f
.ends
