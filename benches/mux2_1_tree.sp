* ============================================================================
* mux2_1_tree.sp: two levels of the kit's mux2_1 selecting a Booth bit
* ============================================================================
* The comparison circuit of the Booth select mux, after the conventional
* scheme: TWO picks Y or YP on both rails, NEG picks the true or the
* complement result. It passes +-Y and +-YP; the +0 and -0 rows need a
* further gate, which is not counted here. make compare appends this to the
* extracted mux2_1 netlist.

.subckt mux2_1_tree Y Y_N YP YP_N TWO NEG PP VDD VSS VPB VNB
xtrue        Y    YP    TWO  VSS VNB VPB VDD  true        sky130_fd_sc_hd__mux2_1
xcomplement  Y_N  YP_N  TWO  VSS VNB VPB VDD  complement  sky130_fd_sc_hd__mux2_1
xsign        true complement NEG VSS VNB VPB VDD PP       sky130_fd_sc_hd__mux2_1
.ends mux2_1_tree
