// ============================================================================
// udslice_csa_static_x1.v: static mirror 3:2 compressor, functional model
// ============================================================================

`ifndef UDSLICE_CSA_STATIC_X1_V
`define UDSLICE_CSA_STATIC_X1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module udslice_csa_static_x1 (
    A  ,
    B  ,
    C  ,
    S  ,
    CO
`ifdef USE_POWER_PINS
    ,
    VDD,
    VSS,
    VPB,
    VNB
`endif
);

    // ports
    input  A  ;
    input  B  ;
    input  C  ;
    output S  ;
    output CO ;

    // supplies
`ifdef USE_POWER_PINS
    input  VDD;
    input  VSS;
    input  VPB;
    input  VNB;
`else
    supply1 VDD;
    supply0 VSS;
    supply1 VPB;
    supply0 VNB;
`endif

    // sum and carry
    assign S  = A ^ B ^ C;
    assign CO = (A & B) | (A & C) | (B & C);

endmodule
`endcelldefine

`default_nettype wire
`endif  // UDSLICE_CSA_STATIC_X1_V
