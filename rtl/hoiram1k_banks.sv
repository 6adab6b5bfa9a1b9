// Hoiram 1-kbit bank block: the bank control, the input isolation of each
// bank and the DOUT multiplexer, wired together. It holds no logic of its own.
// Each part is synthesised to kit cells on its own, because ngspice connects
// no more than 100 ports of one subcircuit (doc/notes/bank_block_ports.rst).

module hoiram1k_banks (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [5:0]  a,
    input  logic [1:0]  be,
    input  logic [15:0] din,
    input  logic [3:0]  sleep,
    input  logic [3:0]  ready,
    input  logic [3:0]  in_ok,
    input  logic [15:0] dout_bank0,
    input  logic [15:0] dout_bank1,
    input  logic [15:0] dout_bank2,
    input  logic [15:0] dout_bank3,
    output logic [3:0]  gclk,
    output logic [3:0]  en_bank,
    output logic [3:0]  we_bank,
    output logic [3:0]  a_bank0,
    output logic [3:0]  a_bank1,
    output logic [3:0]  a_bank2,
    output logic [3:0]  a_bank3,
    output logic [1:0]  be_bank0,
    output logic [1:0]  be_bank1,
    output logic [1:0]  be_bank2,
    output logic [1:0]  be_bank3,
    output logic [15:0] din_bank0,
    output logic [15:0] din_bank1,
    output logic [15:0] din_bank2,
    output logic [15:0] din_bank3,
    output logic [15:0] dout
);

    logic [3:0] select;

    hoiram1k_bank_ctrl control (
        .clk, .rst_n, .en, .we, .bank(a[5:4]), .sleep, .ready, .in_ok,
        .gclk, .en_bank, .we_bank, .select
    );

    hoiram1k_bank_iso isolate0 (.en_bank(en_bank[0]), .a(a[3:0]), .be, .din,
                                .a_bank(a_bank0), .be_bank(be_bank0), .din_bank(din_bank0));
    hoiram1k_bank_iso isolate1 (.en_bank(en_bank[1]), .a(a[3:0]), .be, .din,
                                .a_bank(a_bank1), .be_bank(be_bank1), .din_bank(din_bank1));
    hoiram1k_bank_iso isolate2 (.en_bank(en_bank[2]), .a(a[3:0]), .be, .din,
                                .a_bank(a_bank2), .be_bank(be_bank2), .din_bank(din_bank2));
    hoiram1k_bank_iso isolate3 (.en_bank(en_bank[3]), .a(a[3:0]), .be, .din,
                                .a_bank(a_bank3), .be_bank(be_bank3), .din_bank(din_bank3));

    hoiram1k_dout_mux multiplexer (.select, .dout_bank0, .dout_bank1, .dout_bank2, .dout_bank3, .dout);

endmodule
