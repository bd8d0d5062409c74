// ============================================================================
// udslice_csa_dcvs_x1.v: DCVS compressor, sum slice over carry slice
// ============================================================================

`ifndef UDSLICE_CSA_DCVS_X1_V
`define UDSLICE_CSA_DCVS_X1_V

// slice models, found from the project root
`include "verilog/udslice_csa_dcvs_carry_x1.v"
`include "verilog/udslice_csa_dcvs_sum_x1.v"

`timescale 1ns / 1ps
`default_nettype none

module udslice_csa_dcvs_x1 (
    A   ,
    A_N ,
    B   ,
    B_N ,
    C   ,
    C_N ,
    S   ,
    S_N ,
    CO  ,
    CO_N
`ifdef USE_POWER_PINS
    ,
    VDD ,
    VSS
`endif
);

    input  A   ;
    input  A_N ;
    input  B   ;
    input  B_N ;
    input  C   ;
    input  C_N ;
    output S   ;
    output S_N ;
    output CO  ;
    output CO_N;

`ifdef USE_POWER_PINS
    input  VDD ;
    input  VSS ;
`endif

    // carry row, taps tie the wells to the rails
    udslice_csa_dcvs_carry_x1 carry (
        .A   (A   ),
        .A_N (A_N ),
        .B   (B   ),
        .B_N (B_N ),
        .C   (C   ),
        .C_N (C_N ),
        .CO  (CO  ),
        .CO_N(CO_N)
`ifdef USE_POWER_PINS
        ,
        .VDD (VDD ),
        .VSS (VSS ),
        .VPB (VDD ),
        .VNB (VSS )
`endif
    );

    // sum row, flipped
    udslice_csa_dcvs_sum_x1 sum (
        .A   (A   ),
        .A_N (A_N ),
        .B   (B   ),
        .B_N (B_N ),
        .C   (C   ),
        .C_N (C_N ),
        .S   (S   ),
        .S_N (S_N )
`ifdef USE_POWER_PINS
        ,
        .VDD (VDD ),
        .VSS (VSS ),
        .VPB (VDD ),
        .VNB (VSS )
`endif
    );

endmodule

`default_nettype wire
`endif  // UDSLICE_CSA_DCVS_X1_V
