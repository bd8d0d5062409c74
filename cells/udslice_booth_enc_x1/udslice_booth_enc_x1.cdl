* ============================================================================
* udslice_booth_enc_x1.cdl: Table I Booth encoder, 60 transistors
* ============================================================================
* Widths are parameters of the size groups in sizes.toml. The build writes
* the sized copy under build/cdl/.
*   wsn wsp  select drivers (six NOR2) NMOS and PMOS
*   wln wlp  predecode, NEG and E logic NMOS and PMOS
* The triplet M1 M0 is predecoded once into Q (00), P_N (not 11) and X_N
* (M1 = M0), and each select is a NOR2 of one of them with M2 or M2_N.
* E is the inverted sign of the selected 17-bit row: P_N & Y15 when M2 is
* high, Q | !Y15 when it is low.

.SUBCKT udslice_booth_enc_x1 M2 M1 M0 Y15 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 NEG E VDD VSS VPB VNB

* M2_N and NEG
XNM2 M2_N M2 VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPM2 M2_N M2 VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XNNG NEG M2_N VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPNG NEG M2_N VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

* Q = !(M1 | M0), Q_N
XNQ1 Q M1 VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XNQ0 Q M0 VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPQ1 q1 M1 VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPQ0 Q M0 q1 VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XNQN Q_N Q VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPQN Q_N Q VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

* P_N = !(M1 & M0)
XNP1 p1 M1 VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XNP0 P_N M0 p1 VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPP1 P_N M1 VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPP0 P_N M0 VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

* X_N = !(P_N & Q_N), high when M1 = M0
XNX1 x1 P_N VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XNX0 X_N Q_N x1 VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPX1 X_N P_N VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPX0 X_N Q_N VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

* selects, SELk = !(M2 | term) or !(M2_N | term)
XNS0A SEL0 M2 VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS0B SEL0 Q_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XPS0A s0 M2 VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS0B SEL0 Q_N s0 VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XNS1A SEL1 M2 VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS1B SEL1 X_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XPS1A s1 M2 VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS1B SEL1 X_N s1 VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XNS2A SEL2 M2 VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS2B SEL2 P_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XPS2A s2 M2 VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS2B SEL2 P_N s2 VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XNS3A SEL3 M2_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS3B SEL3 Q_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XPS3A s3 M2_N VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS3B SEL3 Q_N s3 VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XNS4A SEL4 M2_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS4B SEL4 X_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XPS4A s4 M2_N VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS4B SEL4 X_N s4 VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XNS5A SEL5 M2_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XNS5B SEL5 P_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XPS5A s5 M2_N VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XPS5B SEL5 P_N s5 VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15

* Y15_N
XNY Y15_N Y15 VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPY Y15_N Y15 VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

* T1 = !(P_N & Y15)
XNT1A t1a P_N VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XNT1B T1 Y15 t1a VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPT1A T1 P_N VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPT1B T1 Y15 VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

* T0 = !(Q | Y15_N)
XNT0A T0 Q VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XNT0B T0 Y15_N VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPT0A t0a Q VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPT0B T0 Y15_N t0a VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

* E = !(M2 & T1 | M2_N & T0)
XNEA ea M2 VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XNEB E T1 ea VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XNEC eb M2_N VSS VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XNED E T0 eb VNB sky130_fd_pr__nfet_01v8 w={wln} l=0.15
XPEA ec M2 VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPEB ec T1 VDD VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPEC E M2_N ec VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15
XPED E T0 ec VPB sky130_fd_pr__pfet_01v8 w={wlp} l=0.15

.ENDS udslice_booth_enc_x1
