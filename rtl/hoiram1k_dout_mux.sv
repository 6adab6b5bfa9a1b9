// Hoiram 1-kbit DOUT multiplexer from the one-hot read-bank select:
// two AND-OR-invert stages into a NAND, no mux4 cell

module hoiram1k_dout_mux (
    input  logic [3:0]  select,
    input  logic [15:0] dout_bank0,
    input  logic [15:0] dout_bank1,
    input  logic [15:0] dout_bank2,
    input  logic [15:0] dout_bank3,
    output logic [15:0] dout
);

    logic [15:0] low_b;
    logic [15:0] high_b;
    logic [3:0]  select_buffered;

    // Each select drives 16 a22oi_2 inputs, about 70 fF, and 20 fF of wire. Straight
    // from the register's dfrtp_1 it rose 12 ns after CLK at ss_cold, after the
    // bank's data, and added 1.3 ns to the read that changes the bank; a buf_8
    // a line settles it before the data.
    for (genvar b = 0; b < 4; b++) begin : select_drive
        sky130_fd_sc_hd__buf_8 select_buffer (.A(select[b]), .X(select_buffered[b]));
    end

    for (genvar i = 0; i < 16; i++) begin : output_mux
        sky130_fd_sc_hd__a22oi_2 low (.A1(select_buffered[0]), .A2(dout_bank0[i]),
                                      .B1(select_buffered[1]), .B2(dout_bank1[i]),
                                      .Y(low_b[i]));
        sky130_fd_sc_hd__a22oi_2 high (.A1(select_buffered[2]), .A2(dout_bank2[i]),
                                       .B1(select_buffered[3]), .B2(dout_bank3[i]),
                                       .Y(high_b[i]));
        sky130_fd_sc_hd__nand2_2 out_nand (.A(low_b[i]), .B(high_b[i]), .Y(dout[i]));
    end

endmodule
