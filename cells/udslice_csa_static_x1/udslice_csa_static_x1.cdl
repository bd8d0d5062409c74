* ============================================================================
* udslice_csa_static_x1.cdl: 28-transistor static mirror 3:2 compressor
* ============================================================================
* Widths are parameters of the size groups in sizes.toml. The build writes
* the sized copy under build/cdl/.
*   wcn wcp  carry stage NMOS and PMOS
*   wsn wsp  sum stage NMOS and PMOS
*   won wop  output inverters NMOS and PMOS

.SUBCKT udslice_csa_static_x1 A B C S CO VDD VSS VPB VNB

* carry stage, COB = !maj(A, B, C)
XNC1 cn1 A VSS VNB sky130_fd_pr__nfet_01v8 w={wcn} l=0.15
XNC2 COB B cn1 VNB sky130_fd_pr__nfet_01v8 w={wcn} l=0.15
XNC3 cn2 A VSS VNB sky130_fd_pr__nfet_01v8 w={wcn} l=0.15
XNC4 cn2 B VSS VNB sky130_fd_pr__nfet_01v8 w={wcn} l=0.15
XNC5 COB C cn2 VNB sky130_fd_pr__nfet_01v8 w={wcn} l=0.15
XPC1 cp1 A VDD VPB sky130_fd_pr__pfet_01v8 w={wcp} l=0.15
XPC2 COB B cp1 VPB sky130_fd_pr__pfet_01v8 w={wcp} l=0.15
XPC3 cp2 A VDD VPB sky130_fd_pr__pfet_01v8 w={wcp} l=0.15
XPC4 cp2 B VDD VPB sky130_fd_pr__pfet_01v8 w={wcp} l=0.15
XPC5 COB C cp2 VPB sky130_fd_pr__pfet_01v8 w={wcp} l=0.15

* sum stage, SB = !(A ^ B ^ C)
XNS1 sn1 A VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS2 sn2 B sn1 VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS3 SB C sn2 VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS4 sn3 A VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS5 sn3 B VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS6 sn3 C VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS7 SB COB sn3 VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XPS1 sp1 A VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS2 sp2 B sp1 VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS3 SB C sp2 VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS4 sp3 A VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS5 sp3 B VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS6 sp3 C VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS7 SB COB sp3 VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15

* output inverters
XNO1 CO COB VSS VNB sky130_fd_pr__nfet_01v8 w={won} l=0.15
XPO1 CO COB VDD VPB sky130_fd_pr__pfet_01v8 w={wop} l=0.15
XNO2 S SB VSS VNB sky130_fd_pr__nfet_01v8 w={won} l=0.15
XPO2 S SB VDD VPB sky130_fd_pr__pfet_01v8 w={wop} l=0.15

.ENDS udslice_csa_static_x1
