// Hoiram sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    // times in ns
    localparam HALF_PERIOD = 50;
    localparam SETTLE = 5;
    localparam SEED = 3301;
    localparam REPORT_LIMIT = 20;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sleep = 1'bx;
    logic rail_good = 1'bx;
    wire iso;
    wire hdr_off;
    wire ready;

    hoiram_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .sleep(sleep),
        .rail_good(rail_good),
        .iso(iso),
        .hdr_off(hdr_off),
        .ready(ready)
    );

    bit watching = 0;
    int unknowns = 0;
    int samples = 0;
    int phase_unknowns = 0;
    string phase = "";
    int seed = SEED;

    // watch the outputs every nanosecond and on every change
    task automatic sample(input string cause);
        samples++;
        if ((^{iso, hdr_off, ready}) === 1'bx) begin
            unknowns++;
            phase_unknowns++;
            if (unknowns <= REPORT_LIMIT)
                $display("sequencer_reset_tb: unknown output at %0t, %s, %s: iso %b hdr_off %b ready %b",
                         $time, phase, cause, iso, hdr_off, ready);
        end
    endtask

    always #1 if (watching) sample("sample");
    always @(iso or hdr_off or ready) if (watching) sample("change");

    task automatic begin_phase(input string name);
        phase = name;
        phase_unknowns = 0;
    endtask

    task automatic end_phase();
        $display("sequencer_reset_tb: %s, %0d unknowns", phase, phase_unknowns);
    endtask

    function automatic logic random_bit();
        return $random(seed);
    endfunction

    // run the clock, inputs unchanged
    task automatic run(input int periods);
        repeat (periods) begin
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
        end
    endtask

    // run the clock, changing inputs at random at the falling edge
    task automatic run_random(input int periods);
        repeat (periods) begin
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
            sleep = random_bit();
            rail_good = random_bit();
        end
    endtask

    // toggle inputs with the clock stopped
    task automatic toggle_inputs(input int count);
        repeat (count) begin
            #37 sleep = !sleep;
            #23 rail_good = !rail_good;
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // assert reset at power-up with every input and the clock unknown
        begin_phase("power-up with unknown inputs");
        #10 rst_n = 1'b0;
        #SETTLE watching = 1;
        #200;
        end_phase();

        // run the clock in reset, inputs unknown, then toggling
        begin_phase("clock running in reset");
        clk = 1'b0;
        run(3);
        sleep = 1'b0;
        rail_good = 1'b0;
        run(1);
        run_random(20);
        sleep = 1'bx;
        rail_good = 1'bx;
        run(3);
        end_phase();

        // stop the clock low and high in reset
        begin_phase("clock stopped in reset");
        sleep = 1'b1;
        rail_good = 1'b0;
        toggle_inputs(4);
        #HALF_PERIOD clk = 1'b1;
        toggle_inputs(4);
        sleep = 1'bx;
        rail_good = 1'bx;
        #200;
        end_phase();

        // release with the clock stopped high, inputs unknown until just before the falling edge
        begin_phase("release with the clock stopped high");
        #100 rst_n = 1'b1;
        #200 sleep = 1'b0;
        rail_good = 1'b0;
        #20 clk = 1'b0;
        run(3);
        rail_good = 1'b1;
        run(3);
        end_phase();

        // release with the clock stopped low, inputs unknown until the clock starts
        begin_phase("release with the clock stopped low");
        #20 rst_n = 1'b0;
        sleep = 1'bx;
        rail_good = 1'bx;
        #200 rst_n = 1'b1;
        #200 sleep = 1'b1;
        rail_good = 1'b0;
        #20;
        run(3);
        sleep = 1'b0;
        run(2);
        rail_good = 1'b1;
        run(2);
        end_phase();

        // release with the clock running
        begin_phase("release with the clock running");
        rst_n = 1'b0;
        sleep = 1'bx;
        rail_good = 1'bx;
        run(3);
        sleep = 1'b0;
        rail_good = 1'b1;
        #20 rst_n = 1'b1;
        #10;
        run(3);
        end_phase();

        // reset from OFF with the clock stopped, inputs left unknown
        begin_phase("reset from OFF");
        sleep = 1'b1;
        run(3);
        #200 rst_n = 1'b0;
        #20 sleep = 1'bx;
        rail_good = 1'bx;
        #200 sleep = 1'b1;
        rail_good = 1'b0;
        #20 rst_n = 1'b1;
        run(3);
        end_phase();

        // operate at random after reset
        begin_phase("after reset");
        run_random(500);
        end_phase();

        watching = 0;
        $display("sequencer_reset_tb: %0d samples", samples);
        $display("sequencer.unknowns = %0d", unknowns);
        $display("sequencer_reset_tb: end");
        $finish;
    end

endmodule
