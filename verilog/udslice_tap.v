// ============================================================================
// udslice_tap.v: nwell and substrate tie, row end
// ============================================================================

`ifndef UDSLICE_TAP_V
`define UDSLICE_TAP_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module udslice_tap (
`ifdef USE_POWER_PINS
    VDD,
    VSS
`endif
);

    // supplies
`ifdef USE_POWER_PINS
    input  VDD;
    input  VSS;
`else
    supply1 VDD;
    supply0 VSS;
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif  // UDSLICE_TAP_V
