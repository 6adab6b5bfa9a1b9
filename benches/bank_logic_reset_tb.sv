// Hoiram 1-kbit bank block reset test

`timescale 1ns / 1ps

module bank_logic_reset_tb;

    // times in ns
    localparam HALF_PERIOD = 50;
    localparam SETTLE = 5;
    localparam SEED = 5821;
    localparam REPORT_LIMIT = 20;

    // CLK starts low, because a gated clock is unknown for as long as CLK is.
    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic we = 1'bx;
    logic [5:0] a = 6'bx;
    logic [1:0] be = 2'bx;
    logic [15:0] din = 16'bx;
    logic [3:0] sleep = 4'bx;
    logic [3:0] ready = 4'bx;
    logic [3:0] in_ok = 4'bx;
    logic [15:0] word [4] = '{16'h1e5a, 16'h2d69, 16'h3c78, 16'h4b87};

    wire [3:0] gclk;
    wire [3:0] en_bank;
    wire [3:0] we_bank;
    wire [3:0] a_bank [4];
    wire [1:0] be_bank [4];
    wire [15:0] din_bank [4];
    wire [15:0] dout;

    hoiram1k_banks dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .we(we),
        .a(a),
        .be(be),
        .din(din),
        .sleep(sleep),
        .ready(ready),
        .in_ok(in_ok),
        .dout_bank0(word[0]),
        .dout_bank1(word[1]),
        .dout_bank2(word[2]),
        .dout_bank3(word[3]),
        .gclk(gclk),
        .en_bank(en_bank),
        .we_bank(we_bank),
        .a_bank0(a_bank[0]),
        .a_bank1(a_bank[1]),
        .a_bank2(a_bank[2]),
        .a_bank3(a_bank[3]),
        .be_bank0(be_bank[0]),
        .be_bank1(be_bank[1]),
        .be_bank2(be_bank[2]),
        .be_bank3(be_bank[3]),
        .din_bank0(din_bank[0]),
        .din_bank1(din_bank[1]),
        .din_bank2(din_bank[2]),
        .din_bank3(din_bank[3]),
        .dout(dout)
    );

    wire [115:0] outputs = {gclk, en_bank, we_bank, a_bank[0], a_bank[1], a_bank[2], a_bank[3],
                            be_bank[0], be_bank[1], be_bank[2], be_bank[3],
                            din_bank[0], din_bank[1], din_bank[2], din_bank[3], dout};

    bit watching = 0;
    int unknowns = 0;
    int samples = 0;
    int phase_unknowns = 0;
    string phase = "";
    int seed = SEED;

    // Watch the outputs every nanosecond and on every change. The inputs go
    // unknown only where no logic path can carry them to an output: EN low
    // masks the access inputs and IN_OK, and a clock stopped low masks SLEEP
    // and READY. An unknown output therefore comes from the registers.
    task automatic sample(input string cause);
        samples++;
        if ((^outputs) === 1'bx) begin
            unknowns++;
            phase_unknowns++;
            if (unknowns <= REPORT_LIMIT)
                $display("bank_logic_reset_tb: unknown output at %0t, %s, %s: gclk %b en_bank %b we_bank %b dout %h",
                         $time, phase, cause, gclk, en_bank, we_bank, dout);
        end
    endtask

    // Sample a change 0.1 ns late, so that the zero-time steps between inputs
    // that change together are not counted.
    always #1 if (watching) sample("sample");
    always @(outputs) if (watching) #0.1 sample("change");

    task automatic begin_phase(input string name);
        phase = name;
        phase_unknowns = 0;
    endtask

    task automatic end_phase();
        $display("bank_logic_reset_tb: %s, %0d unknowns", phase, phase_unknowns);
    endtask

    // mask the access inputs behind EN low
    task automatic access_unknown();
        en = 1'b0;
        we = 1'bx;
        a = 6'bx;
        be = 2'bx;
        din = 16'bx;
        in_ok = 4'bx;
    endtask

    // random known inputs, changed at the falling edge
    task automatic inputs_random();
        en = $random(seed);
        we = $random(seed);
        a = $random(seed);
        be = $random(seed);
        din = $random(seed);
        sleep = $random(seed);
        ready = $random(seed);
        in_ok = $random(seed);
    endtask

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
            inputs_random();
        end
    endtask

    // run the clock with the access inputs unknown, and SLEEP and READY at random
    task automatic run_masked(input int periods);
        repeat (periods) begin
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
            access_unknown();
            sleep = $random(seed);
            ready = $random(seed);
        end
    endtask

    // toggle SLEEP and READY with the clock stopped low
    task automatic toggle_inputs(input int count);
        repeat (count) begin
            #37 sleep = ~sleep;
            #23 ready = ~ready;
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // assert reset at power-up with every input unknown but EN
        begin_phase("power-up with unknown inputs");
        #5 en = 1'b0;
        #5 rst_n = 1'b0;
        #SETTLE watching = 1;
        #200;
        end_phase();

        // run the clock in reset, access inputs unknown, then every input toggling
        begin_phase("clock running in reset");
        sleep = 4'b0101;
        ready = 4'b0000;
        #20;
        run(3);
        run_masked(10);
        run_random(20);
        access_unknown();
        run(3);
        end_phase();

        // stop the clock low and high in reset
        begin_phase("clock stopped in reset");
        sleep = 4'bx;
        ready = 4'bx;
        #200;
        sleep = 4'b1100;
        ready = 4'b0011;
        toggle_inputs(4);
        #HALF_PERIOD clk = 1'b1;
        toggle_inputs(4);
        sleep = 4'bx;
        ready = 4'bx;
        #200;
        end_phase();

        // release with the clock stopped high, SLEEP and READY unknown until just before the falling edge
        begin_phase("release with the clock stopped high");
        #100 rst_n = 1'b1;
        #200 sleep = 4'b0011;
        ready = 4'b0000;
        #20 clk = 1'b0;
        run_masked(3);
        in_ok = 4'b1111;
        run(3);
        end_phase();

        // release with the clock stopped low, SLEEP and READY unknown until the clock starts
        begin_phase("release with the clock stopped low");
        #20 rst_n = 1'b0;
        sleep = 4'bx;
        ready = 4'bx;
        access_unknown();
        #200 rst_n = 1'b1;
        #200 sleep = 4'b1010;
        ready = 4'b0000;
        #20;
        run(3);
        run_masked(3);
        end_phase();

        // release with the clock running
        begin_phase("release with the clock running");
        rst_n = 1'b0;
        run_masked(3);
        #20 rst_n = 1'b1;
        #10;
        run_random(5);
        end_phase();

        // reset after reads, with the clock stopped and SLEEP and READY left unknown
        begin_phase("reset from operation");
        en = 1'b1;
        we = 1'b0;
        a = 6'h3a;
        sleep = 4'b0000;
        ready = 4'b1111;
        in_ok = 4'b1111;
        run(2);
        access_unknown();
        run(1);
        #200 rst_n = 1'b0;
        #20 sleep = 4'bx;
        ready = 4'bx;
        #200 sleep = 4'b1111;
        ready = 4'b0000;
        #20 rst_n = 1'b1;
        run(3);
        end_phase();

        // operate at random after reset
        begin_phase("after reset");
        run_random(500);
        end_phase();

        watching = 0;
        $display("bank_logic_reset_tb: %0d samples", samples);
        $display("bank_logic.unknowns = %0d", unknowns);
        $display("bank_logic_reset_tb: end");
        $finish;
    end

endmodule
