// ============================================================================
// udslice_block.v: two-row carry-save adder of udslice compressors
// ============================================================================
// The outputs hold a + b + c + d + cin as sum + 2 carry + 16 cout, so carry
// bit i has the weight of bit i + 1. Sum and carry are registered in
// write-port flip-flops on the rising edge of clk. Beside it, two DCVS compressors add
// e + f + g over two bits on both rails, the sum of bit 0 feeding the fast
// input of bit 1 as a column would. A Booth encoder selects four bits of a
// partial product from booth_y by the multiplier triplet booth_m, where
// booth_y[0] is the bit below the row's first.

`default_nettype none

module udslice_block (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire [3:0] c,
    input  wire [3:0] d,
    input  wire       cin,
    input  wire [1:0] e,
    input  wire [1:0] f,
    input  wire       g,
    output wire [3:0] sum,
    output wire [3:0] carry,
    output wire       cout,
    output wire       dcvs_sum,
    output wire       dcvs_sum_n,
    output wire [1:0] dcvs_carry,
    output wire [1:0] dcvs_carry_n,
    input  wire [2:0] booth_m,
    input  wire [4:0] booth_y,
    input  wire       booth_y15,
    output wire [3:0] booth_pp,
    output wire       booth_neg,
    output wire       booth_e
);

    wire [3:0] partial_sum;
    wire [2:0] partial_carry;
    wire [3:0] next_sum;
    wire [3:0] next_carry;

    // first row: a + b + c
    udslice_csa_static_x1 row1_bit0 (.A(a[0]), .B(b[0]), .C(c[0]), .S(partial_sum[0]), .CO(partial_carry[0]));
    udslice_csa_static_x1 row1_bit1 (.A(a[1]), .B(b[1]), .C(c[1]), .S(partial_sum[1]), .CO(partial_carry[1]));
    udslice_csa_static_x1 row1_bit2 (.A(a[2]), .B(b[2]), .C(c[2]), .S(partial_sum[2]), .CO(partial_carry[2]));
    udslice_csa_static_x1 row1_bit3 (.A(a[3]), .B(b[3]), .C(c[3]), .S(partial_sum[3]), .CO(cout));

    // second row: first-row sums, shifted carries and d
    udslice_csa_static_x1 row2_bit0 (.A(partial_sum[0]), .B(d[0]), .C(cin),              .S(next_sum[0]), .CO(next_carry[0]));
    udslice_csa_static_x1 row2_bit1 (.A(partial_sum[1]), .B(d[1]), .C(partial_carry[0]), .S(next_sum[1]), .CO(next_carry[1]));
    udslice_csa_static_x1 row2_bit2 (.A(partial_sum[2]), .B(d[2]), .C(partial_carry[1]), .S(next_sum[2]), .CO(next_carry[2]));
    udslice_csa_static_x1 row2_bit3 (.A(partial_sum[3]), .B(d[3]), .C(partial_carry[2]), .S(next_sum[3]), .CO(next_carry[3]));

    // output registers
    udslice_wpff_x1 sum_reg0   (.D(next_sum[0]),   .CLK(clk), .Q(sum[0]),   .Q_N());
    udslice_wpff_x1 sum_reg1   (.D(next_sum[1]),   .CLK(clk), .Q(sum[1]),   .Q_N());
    udslice_wpff_x1 sum_reg2   (.D(next_sum[2]),   .CLK(clk), .Q(sum[2]),   .Q_N());
    udslice_wpff_x1 sum_reg3   (.D(next_sum[3]),   .CLK(clk), .Q(sum[3]),   .Q_N());
    udslice_wpff_x1 carry_reg0 (.D(next_carry[0]), .CLK(clk), .Q(carry[0]), .Q_N());
    udslice_wpff_x1 carry_reg1 (.D(next_carry[1]), .CLK(clk), .Q(carry[1]), .Q_N());
    udslice_wpff_x1 carry_reg2 (.D(next_carry[2]), .CLK(clk), .Q(carry[2]), .Q_N());
    udslice_wpff_x1 carry_reg3 (.D(next_carry[3]), .CLK(clk), .Q(carry[3]), .Q_N());

    // complement rails of the DCVS inputs
    wire [1:0] e_n, f_n;
    wire       g_n;
    wire       bit0_sum, bit0_sum_n;

    sky130_fd_sc_hd__inv_1 invert_e0 (.A(e[0]), .Y(e_n[0]));
    sky130_fd_sc_hd__inv_1 invert_e1 (.A(e[1]), .Y(e_n[1]));
    sky130_fd_sc_hd__inv_1 invert_f0 (.A(f[0]), .Y(f_n[0]));
    sky130_fd_sc_hd__inv_1 invert_f1 (.A(f[1]), .Y(f_n[1]));
    sky130_fd_sc_hd__inv_1 invert_g  (.A(g),    .Y(g_n));

    // DCVS bit 0: e + f + g
    udslice_csa_dcvs_sum_x1   dcvs0_sum   (.A(e[0]), .A_N(e_n[0]), .B(f[0]), .B_N(f_n[0]), .C(g), .C_N(g_n),
                                           .S(bit0_sum), .S_N(bit0_sum_n));
    udslice_csa_dcvs_carry_x1 dcvs0_carry (.A(e[0]), .A_N(e_n[0]), .B(f[0]), .B_N(f_n[0]), .C(g), .C_N(g_n),
                                           .CO(dcvs_carry[0]), .CO_N(dcvs_carry_n[0]));

    // DCVS bit 1: e + f + the sum of bit 0, both rails
    udslice_csa_dcvs_sum_x1   dcvs1_sum   (.A(e[1]), .A_N(e_n[1]), .B(f[1]), .B_N(f_n[1]),
                                           .C(bit0_sum), .C_N(bit0_sum_n), .S(dcvs_sum), .S_N(dcvs_sum_n));
    udslice_csa_dcvs_carry_x1 dcvs1_carry (.A(e[1]), .A_N(e_n[1]), .B(f[1]), .B_N(f_n[1]),
                                           .C(bit0_sum), .C_N(bit0_sum_n), .CO(dcvs_carry[1]), .CO_N(dcvs_carry_n[1]));

    // Booth encoder and four muxes on its one-hot selects
    wire [5:0] select;
    wire [4:0] booth_y_n;

    udslice_booth_enc_x1 booth_enc (.M2(booth_m[2]), .M1(booth_m[1]), .M0(booth_m[0]), .Y15(booth_y15),
                                    .SEL0(select[0]), .SEL1(select[1]), .SEL2(select[2]), .SEL3(select[3]),
                                    .SEL4(select[4]), .SEL5(select[5]), .NEG(booth_neg), .E(booth_e));

    sky130_fd_sc_hd__inv_1 invert_y0 (.A(booth_y[0]), .Y(booth_y_n[0]));
    sky130_fd_sc_hd__inv_1 invert_y1 (.A(booth_y[1]), .Y(booth_y_n[1]));
    sky130_fd_sc_hd__inv_1 invert_y2 (.A(booth_y[2]), .Y(booth_y_n[2]));
    sky130_fd_sc_hd__inv_1 invert_y3 (.A(booth_y[3]), .Y(booth_y_n[3]));
    sky130_fd_sc_hd__inv_1 invert_y4 (.A(booth_y[4]), .Y(booth_y_n[4]));

    udslice_booth_mux6_x1 booth_mux0 (.SEL0(select[0]), .SEL1(select[1]), .SEL2(select[2]), .SEL3(select[3]),
                                     .SEL4(select[4]), .SEL5(select[5]), .Y(booth_y[1]), .Y_N(booth_y_n[1]),
                                     .YP(booth_y[0]), .YP_N(booth_y_n[0]), .PP(booth_pp[0]));
    udslice_booth_mux6_x1 booth_mux1 (.SEL0(select[0]), .SEL1(select[1]), .SEL2(select[2]), .SEL3(select[3]),
                                     .SEL4(select[4]), .SEL5(select[5]), .Y(booth_y[2]), .Y_N(booth_y_n[2]),
                                     .YP(booth_y[1]), .YP_N(booth_y_n[1]), .PP(booth_pp[1]));
    udslice_booth_mux6_x1 booth_mux2 (.SEL0(select[0]), .SEL1(select[1]), .SEL2(select[2]), .SEL3(select[3]),
                                     .SEL4(select[4]), .SEL5(select[5]), .Y(booth_y[3]), .Y_N(booth_y_n[3]),
                                     .YP(booth_y[2]), .YP_N(booth_y_n[2]), .PP(booth_pp[2]));
    udslice_booth_mux6_x1 booth_mux3 (.SEL0(select[0]), .SEL1(select[1]), .SEL2(select[2]), .SEL3(select[3]),
                                     .SEL4(select[4]), .SEL5(select[5]), .Y(booth_y[4]), .Y_N(booth_y_n[4]),
                                     .YP(booth_y[3]), .YP_N(booth_y_n[3]), .PP(booth_pp[3]));

endmodule

`default_nettype wire
