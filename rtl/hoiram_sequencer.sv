// Hoiram power-down sequencer

module hoiram_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic rail_good,
    output logic iso,
    output logic hdr_off,
    output logic ready
);

    logic isolated;
    logic sleep_sampled;
    logic off;

    // isolation state and sampled sleep
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            isolated      <= 1'b1;
            sleep_sampled <= 1'b0;
        end else begin
            isolated      <= sleep | (isolated & ~rail_good);
            sleep_sampled <= sleep;
        end
    end

    // header off on the falling edge after a sampled sleep request
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            off <= 1'b0;
        else
            off <= sleep_sampled;
    end

    // OFF lasts from that falling edge until an edge samples sleep = 0.
    // The pin term turns the header on as soon as sleep falls, without a clock.
    assign hdr_off = off & sleep_sampled & sleep;
    assign iso     = isolated;
    assign ready   = ~isolated;

endmodule
