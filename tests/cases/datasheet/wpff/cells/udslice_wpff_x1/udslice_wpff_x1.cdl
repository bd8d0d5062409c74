* ============================================================================
* udslice_wpff_x1.cdl: write-port master-slave flip-flop, NMOS clocking
* ============================================================================
* Widths are parameters of the size groups in sizes.toml. The build writes
* the sized copy under build/cdl/.
*   wcn wcp  clock inverter NMOS and PMOS
*   wdn wdp  data inverter NMOS and PMOS
*   wmw      master write stacks, both devices
*   wmn wmp  master keeper inverters NMOS and PMOS
*   wsw      slave write stacks, both devices
*   wsn wsp  slave keeper inverters NMOS and PMOS
*   won wop  output inverters NMOS and PMOS
* The clock device of each stack sits next to its storage node, so the
* data device below it has already discharged the stack node when the
* clock arrives.

.SUBCKT udslice_wpff_x1 D CLK Q Q_N VDD VSS VPB VNB

* local clock and data inverters
XNCK CLK_N CLK VSS VNB sky130_fd_pr__nfet_01v8 w={wcn} l=0.15
XPCK CLK_N CLK VDD VPB sky130_fd_pr__pfet_01v8 w={wcp} l=0.15
XNDI D_N D VSS VNB sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XPDI D_N D VDD VPB sky130_fd_pr__pfet_01v8 w={wdp} l=0.15

* master, written while CLK is low, M follows D
XNMW1 M_N CLK_N mw0 VNB sky130_fd_pr__nfet_01v8 w={wmw} l=0.15
XNMW2 mw0 D VSS VNB sky130_fd_pr__nfet_01v8 w={wmw} l=0.15
XNMW3 M CLK_N mw1 VNB sky130_fd_pr__nfet_01v8 w={wmw} l=0.15
XNMW4 mw1 D_N VSS VNB sky130_fd_pr__nfet_01v8 w={wmw} l=0.15
XNMK1 M M_N VSS VNB sky130_fd_pr__nfet_01v8 w={wmn} l=0.15
XPMK1 M M_N VDD VPB sky130_fd_pr__pfet_01v8 w={wmp} l=0.15
XNMK2 M_N M VSS VNB sky130_fd_pr__nfet_01v8 w={wmn} l=0.15
XPMK2 M_N M VDD VPB sky130_fd_pr__pfet_01v8 w={wmp} l=0.15

* slave, written while CLK is high, S follows M
XNSW1 S_N CLK sw0 VNB sky130_fd_pr__nfet_01v8 w={wsw} l=0.15
XNSW2 sw0 M VSS VNB sky130_fd_pr__nfet_01v8 w={wsw} l=0.15
XNSW3 S CLK sw1 VNB sky130_fd_pr__nfet_01v8 w={wsw} l=0.15
XNSW4 sw1 M_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsw} l=0.15
XNSK1 S S_N VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XPSK1 S S_N VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15
XNSK2 S_N S VSS VNB sky130_fd_pr__nfet_01v8 w={wsn} l=0.15
XPSK2 S_N S VDD VPB sky130_fd_pr__pfet_01v8 w={wsp} l=0.15

* output inverters, Q = S
XNOQ Q S_N VSS VNB sky130_fd_pr__nfet_01v8 w={won} l=0.15
XPOQ Q S_N VDD VPB sky130_fd_pr__pfet_01v8 w={wop} l=0.15
XNOQN Q_N S VSS VNB sky130_fd_pr__nfet_01v8 w={won} l=0.15
XPOQN Q_N S VDD VPB sky130_fd_pr__pfet_01v8 w={wop} l=0.15

.ENDS udslice_wpff_x1
