// Hoiram 1-kbit bank control: bank enables, clock gates and the read-bank register

module hoiram1k_bank_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       we,
    input  logic [1:0] bank,
    input  logic [3:0] sleep,
    input  logic [3:0] ready,
    input  logic [3:0] in_ok,
    output logic [3:0] gclk,
    output logic [3:0] en_bank,
    output logic [3:0] we_bank,
    output logic [3:0] select
);

    logic [3:0] gate;
    logic [3:0] parked;
    logic [3:0] read_request;
    logic [3:0] bank_read;
    logic       bank_reads;

    // bank enables
    always_comb
        for (int b = 0; b < 4; b++)
            en_bank[b] = en & (bank == b) & ~sleep[b];

    assign we_bank = {4{we}} & en_bank;

    // clock gates: an access, a sleep request not yet sampled, or a wake in progress
    assign gate = en_bank | (sleep & ~parked) | (~sleep & ~ready);

    for (genvar b = 0; b < 4; b++) begin : bank_clock
        sky130_fd_sc_hd__dlclkp_4 clock_gate (.CLK(clk), .GATE(gate[b]), .GCLK(gclk[b]));
    end

    // Parked flags load only on the edges that the gates pass, as each bank's
    // sequencer samples SLEEP only on its own gated clock.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            parked <= 4'b0000;
        else
            parked <= (gate & sleep) | (~gate & parked);

    // Read-bank register, one-hot. It moves only on an edge at which the
    // addressed bank reads, so an early wake edge leaves DOUT on the last word.
    // in_ok enters last, one AND from the register's input logic, because it
    // rises without regard to the clock (its bound is in the flow's SDC).
    assign read_request = {4{en & ~we}} & ~sleep & (4'b0001 << bank);
    assign bank_read    = read_request & in_ok;
    assign bank_reads   = |bank_read;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            select <= 4'b0001;
        else
            select <= bank_read | (select & {4{~bank_reads}});

endmodule
