// ============================================================================
// udslice_booth_mux6_row4.v: four Booth select muxes on shared selects
// ============================================================================

`ifndef UDSLICE_BOOTH_MUX6_ROW4_V
`define UDSLICE_BOOTH_MUX6_ROW4_V

// mux model, found from the project root
`include "verilog/udslice_booth_mux6_x1.v"

`timescale 1ns / 1ps
`default_nettype none

module udslice_booth_mux6_row4 (
    SEL0 ,
    SEL1 ,
    SEL2 ,
    SEL3 ,
    SEL4 ,
    SEL5 ,
    Y0   ,
    Y0_N ,
    YP0  ,
    YP0_N,
    PP0  ,
    Y1   ,
    Y1_N ,
    YP1  ,
    YP1_N,
    PP1  ,
    Y2   ,
    Y2_N ,
    YP2  ,
    YP2_N,
    PP2  ,
    Y3   ,
    Y3_N ,
    YP3  ,
    YP3_N,
    PP3
`ifdef USE_POWER_PINS
    ,
    VDD  ,
    VSS
`endif
);

    input  SEL0 ;
    input  SEL1 ;
    input  SEL2 ;
    input  SEL3 ;
    input  SEL4 ;
    input  SEL5 ;
    input  Y0   ;
    input  Y0_N ;
    input  YP0  ;
    input  YP0_N;
    output PP0  ;
    input  Y1   ;
    input  Y1_N ;
    input  YP1  ;
    input  YP1_N;
    output PP1  ;
    input  Y2   ;
    input  Y2_N ;
    input  YP2  ;
    input  YP2_N;
    output PP2  ;
    input  Y3   ;
    input  Y3_N ;
    input  YP3  ;
    input  YP3_N;
    output PP3  ;

`ifdef USE_POWER_PINS
    input  VDD  ;
    input  VSS  ;
`endif

    // mux 0, selects shared along the row
    udslice_booth_mux6_x1 mux0 (
        .SEL0 (SEL0 ),
        .SEL1 (SEL1 ),
        .SEL2 (SEL2 ),
        .SEL3 (SEL3 ),
        .SEL4 (SEL4 ),
        .SEL5 (SEL5 ),
        .Y    (Y0   ),
        .Y_N  (Y0_N ),
        .YP   (YP0  ),
        .YP_N (YP0_N),
        .PP   (PP0  )
`ifdef USE_POWER_PINS
        ,
        .VDD  (VDD  ),
        .VSS  (VSS  ),
        .VPB  (VDD  ),
        .VNB  (VSS  )
`endif
    );

    // mux 1, selects shared along the row
    udslice_booth_mux6_x1 mux1 (
        .SEL0 (SEL0 ),
        .SEL1 (SEL1 ),
        .SEL2 (SEL2 ),
        .SEL3 (SEL3 ),
        .SEL4 (SEL4 ),
        .SEL5 (SEL5 ),
        .Y    (Y1   ),
        .Y_N  (Y1_N ),
        .YP   (YP1  ),
        .YP_N (YP1_N),
        .PP   (PP1  )
`ifdef USE_POWER_PINS
        ,
        .VDD  (VDD  ),
        .VSS  (VSS  ),
        .VPB  (VDD  ),
        .VNB  (VSS  )
`endif
    );

    // mux 2, selects shared along the row
    udslice_booth_mux6_x1 mux2 (
        .SEL0 (SEL0 ),
        .SEL1 (SEL1 ),
        .SEL2 (SEL2 ),
        .SEL3 (SEL3 ),
        .SEL4 (SEL4 ),
        .SEL5 (SEL5 ),
        .Y    (Y2   ),
        .Y_N  (Y2_N ),
        .YP   (YP2  ),
        .YP_N (YP2_N),
        .PP   (PP2  )
`ifdef USE_POWER_PINS
        ,
        .VDD  (VDD  ),
        .VSS  (VSS  ),
        .VPB  (VDD  ),
        .VNB  (VSS  )
`endif
    );

    // mux 3, selects shared along the row
    udslice_booth_mux6_x1 mux3 (
        .SEL0 (SEL0 ),
        .SEL1 (SEL1 ),
        .SEL2 (SEL2 ),
        .SEL3 (SEL3 ),
        .SEL4 (SEL4 ),
        .SEL5 (SEL5 ),
        .Y    (Y3   ),
        .Y_N  (Y3_N ),
        .YP   (YP3  ),
        .YP_N (YP3_N),
        .PP   (PP3  )
`ifdef USE_POWER_PINS
        ,
        .VDD  (VDD  ),
        .VSS  (VSS  ),
        .VPB  (VDD  ),
        .VNB  (VSS  )
`endif
    );

endmodule

`default_nettype wire
`endif  // UDSLICE_BOOTH_MUX6_ROW4_V
