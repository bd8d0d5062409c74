* ============================================================================
* udslice_tap.cdl: nwell and substrate tie, row end
* ============================================================================
* The nwell is tied to VDD and the substrate to VSS inside the cell, so
* neither body appears as a pin.

.SUBCKT udslice_tap VDD VSS
.ENDS udslice_tap
