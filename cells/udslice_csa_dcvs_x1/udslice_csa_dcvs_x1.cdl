* ============================================================================
* udslice_csa_dcvs_x1.cdl: DCVS compressor, sum slice over carry slice
* ============================================================================
* The taps tie both rows' wells, so the slices' bodies are the rails. The
* slices take the same inputs, joined by the level above.

.SUBCKT udslice_csa_dcvs_x1 A A_N B B_N C C_N S S_N CO CO_N VDD VSS
XTAP0 VDD VSS udslice_tap
XCARRY A A_N B B_N C C_N CO CO_N VDD VSS VDD VSS udslice_csa_dcvs_carry_x1
XTAP1 VDD VSS udslice_tap
XTAP2 VDD VSS udslice_tap
XSUM A A_N B B_N C C_N S S_N VDD VSS VDD VSS udslice_csa_dcvs_sum_x1
XTAP3 VDD VSS udslice_tap
.ENDS udslice_csa_dcvs_x1
