* ============================================================================
* udslice_csa_dcvs_sum_x1.cdl: DCVS XOR3 sum slice, 16 transistors
* ============================================================================
* Widths are parameters of the size groups in sizes.toml. The build writes
* the sized copy under build/cdl/.
*   wtn      NMOS tree
*   wlp      cross-coupled PMOS loads
*   won wop  output inverters NMOS and PMOS
* SB is pulled low when A ^ B ^ C is true and SB_N when it is false. C sits
* at the top of the tree, next to the outputs, as the fast input.

.SUBCKT udslice_csa_dcvs_sum_x1 A A_N B B_N C C_N S S_N VDD VSS VPB VNB

* A level
XNA1 a1 A VSS VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNA0 a0 A_N VSS VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15

* B level, x1 when A ^ B, x0 when A ~^ B
XNB1 x1 B_N a1 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNB2 x1 B a0 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNB3 x0 B a1 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNB4 x0 B_N a0 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15

* C level
XNC1 SB C_N x1 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNC2 SB C x0 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNC3 SB_N C x1 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNC4 SB_N C_N x0 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15

* cross-coupled loads
XPL1 SB SB_N VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPL2 SB_N SB VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

* output inverters
XNO1 S SB VSS VNB sky130_fd_pr__nfet_01v8 w={won} l=0.15
XPO1 S SB VDD VPB sky130_fd_pr__pfet_01v8 w={wop} l=0.15
XNO2 S_N SB_N VSS VNB sky130_fd_pr__nfet_01v8 w={won} l=0.15
XPO2 S_N SB_N VDD VPB sky130_fd_pr__pfet_01v8 w={wop} l=0.15

.ENDS udslice_csa_dcvs_sum_x1
