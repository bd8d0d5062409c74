* ============================================================================
* udslice_booth_mux6_x1.cdl: one-hot 6:1 Booth select, 24 transistors
* ============================================================================
* Widths are parameters of the size groups in sizes.toml. The build writes
* the sized copy under build/cdl/.
*   wtn wtp  transmission gates NMOS and PMOS
*   win wip  select inverters NMOS and PMOS
* Only SEL0 to SEL5 cross the row, so each select is inverted here for the
* PMOS of its gate. SEL0 passes 0, SEL1 Y, SEL2 YP, SEL3 YP_N, SEL4 Y_N and
* SEL5 1.

.SUBCKT udslice_booth_mux6_x1 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 Y Y_N YP YP_N PP VDD VSS VPB VNB

* select inverters
XNI0 SEL0_N SEL0 VSS VNB sky130_fd_pr__nfet_01v8 w={win} l=0.15
XPI0 SEL0_N SEL0 VDD VPB sky130_fd_pr__pfet_01v8 w={wip} l=0.15
XNI1 SEL1_N SEL1 VSS VNB sky130_fd_pr__nfet_01v8 w={win} l=0.15
XPI1 SEL1_N SEL1 VDD VPB sky130_fd_pr__pfet_01v8 w={wip} l=0.15
XNI2 SEL2_N SEL2 VSS VNB sky130_fd_pr__nfet_01v8 w={win} l=0.15
XPI2 SEL2_N SEL2 VDD VPB sky130_fd_pr__pfet_01v8 w={wip} l=0.15
XNI3 SEL3_N SEL3 VSS VNB sky130_fd_pr__nfet_01v8 w={win} l=0.15
XPI3 SEL3_N SEL3 VDD VPB sky130_fd_pr__pfet_01v8 w={wip} l=0.15
XNI4 SEL4_N SEL4 VSS VNB sky130_fd_pr__nfet_01v8 w={win} l=0.15
XPI4 SEL4_N SEL4 VDD VPB sky130_fd_pr__pfet_01v8 w={wip} l=0.15
XNI5 SEL5_N SEL5 VSS VNB sky130_fd_pr__nfet_01v8 w={win} l=0.15
XPI5 SEL5_N SEL5 VDD VPB sky130_fd_pr__pfet_01v8 w={wip} l=0.15

* transmission gates onto PP
XNT0 PP SEL0 VSS VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XPT0 PP SEL0_N VSS VPB sky130_fd_pr__pfet_01v8 w={wtp} l=0.15
XNT1 PP SEL1 Y VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XPT1 PP SEL1_N Y VPB sky130_fd_pr__pfet_01v8 w={wtp} l=0.15
XNT2 PP SEL2 YP VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XPT2 PP SEL2_N YP VPB sky130_fd_pr__pfet_01v8 w={wtp} l=0.15
XNT3 PP SEL3 YP_N VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XPT3 PP SEL3_N YP_N VPB sky130_fd_pr__pfet_01v8 w={wtp} l=0.15
XNT4 PP SEL4 Y_N VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XPT4 PP SEL4_N Y_N VPB sky130_fd_pr__pfet_01v8 w={wtp} l=0.15
XNT5 PP SEL5 VDD VNB sky130_fd_pr__nfet_01v8 w={wtn} l=0.15
XPT5 PP SEL5_N VDD VPB sky130_fd_pr__pfet_01v8 w={wtp} l=0.15

.ENDS udslice_booth_mux6_x1
