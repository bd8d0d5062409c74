* ============================================================================
* udslice_csa_dcvs_carry_x1.cdl: DCVS majority carry slice, 14 transistors
* ============================================================================
* Widths are parameters of the size groups in sizes.toml. The build writes
* the sized copy under build/cdl/.
*   wtn      NMOS tree
*   wlp      cross-coupled PMOS loads
*   won wop  output inverters NMOS and PMOS
* COB is pulled low when maj(A, B, C) is true and COB_N when it is false.
* Where A and B agree the tree skips the C level, so only the A ^ B paths
* pass through C at the top.

.SUBCKT udslice_csa_dcvs_carry_x1 A A_N B B_N C C_N CO CO_N VDD VSS VPB VNB

* A level
XNA1 a1 A VSS VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNA0 a0 A_N VSS VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15

* B level, m when A ^ B
XNB1 COB B a1 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNB2 m B_N a1 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNB3 m B a0 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNB4 COB_N B_N a0 VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15

* C level
XNC1 COB C m VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XNC2 COB_N C_N m VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15

* cross-coupled loads
XPL1 COB COB_N VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPL2 COB_N COB VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

* output inverters
XNO1 CO COB VSS VNB sky130_fd_pr__nfet_01v8 w={won} l=0.15
XPO1 CO COB VDD VPB sky130_fd_pr__pfet_01v8 w={wop} l=0.15
XNO2 CO_N COB_N VSS VNB sky130_fd_pr__nfet_01v8 w={won} l=0.15
XPO2 CO_N COB_N VDD VPB sky130_fd_pr__pfet_01v8 w={wop} l=0.15

.ENDS udslice_csa_dcvs_carry_x1
