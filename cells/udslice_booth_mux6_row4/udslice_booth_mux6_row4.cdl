* ============================================================================
* udslice_booth_mux6_row4.cdl: four Booth select muxes on shared selects
* ============================================================================
* The taps tie the row's wells, so the muxes' bodies are the rails.

.SUBCKT udslice_booth_mux6_row4 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 Y0 Y0_N YP0 YP0_N PP0 Y1 Y1_N YP1 YP1_N PP1 Y2 Y2_N YP2 YP2_N PP2 Y3 Y3_N YP3 YP3_N PP3 VDD VSS
XTAP0 VDD VSS udslice_tap
XMUX0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 Y0 Y0_N YP0 YP0_N PP0 VDD VSS VDD VSS udslice_booth_mux6_x1
XTAP1 VDD VSS udslice_tap
XMUX1 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 Y1 Y1_N YP1 YP1_N PP1 VDD VSS VDD VSS udslice_booth_mux6_x1
XTAP2 VDD VSS udslice_tap
XMUX2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 Y2 Y2_N YP2 YP2_N PP2 VDD VSS VDD VSS udslice_booth_mux6_x1
XTAP3 VDD VSS udslice_tap
XMUX3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 Y3 Y3_N YP3 YP3_N PP3 VDD VSS VDD VSS udslice_booth_mux6_x1
XTAP4 VDD VSS udslice_tap
.ENDS udslice_booth_mux6_row4
