// Hoiram 1-kbit input isolation of one bank: an idle bank's address, byte
// enables and data rest at 0, so its open input latches don't follow the bus

module hoiram1k_bank_iso (
    input  logic        en_bank,
    input  logic [3:0]  a,
    input  logic [1:0]  be,
    input  logic [15:0] din,
    output logic [3:0]  a_bank,
    output logic [1:0]  be_bank,
    output logic [15:0] din_bank
);

    assign a_bank   = a & {4{en_bank}};
    assign be_bank  = be & {2{en_bank}};
    assign din_bank = din & {16{en_bank}};

endmodule
