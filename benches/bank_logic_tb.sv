// Hoiram 1-kbit bank block testbench

`timescale 1ns / 1ps

module bank_logic_tb;

    // times in ns
    localparam PERIOD = 100;
    localparam HALF_PERIOD = 50;
    localparam LEAD = 20;
    localparam INPUT_DELAY = 10;
    localparam HIGH_CHANGE = 25;
    localparam GUARD = 2;
    localparam SETTLE = 5;
    localparam BANK_DELAY = 1;
    localparam int RANDOM_CYCLES = 20000;
    localparam int SEED = 4127;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'b0;
    logic we = 1'b0;
    logic [5:0] a = 6'd0;
    logic [1:0] be = 2'b00;
    logic [15:0] din = 16'h0000;
    logic [3:0] sleep = 4'b0000;
    wire [3:0] ready;
    logic [3:0] in_ok = 4'b0000;
    logic [15:0] word [4];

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

    int failures = 0;
    int checks = 0;
    int phase_failures = 0;
    int phase_checks = 0;
    string phase = "";

    // While busy is set, the stimulus is changing an input or the clock, or
    // letting the block settle, and no rail may raise in_ok.
    bit busy = 0;

    task automatic fail(input string message);
        failures++;
        phase_failures++;
        if (failures <= REPORT_LIMIT)
            $display("bank_logic_tb: mismatch at %0t, %s, %s", $time, phase, message);
    endtask

    // Each bank's sequencer sees only its own gated clock, as in the macro.
    logic [3:0] isolated = 4'b1111;
    logic [3:0] sampled = 4'b0000;
    logic [3:0] off = 4'b0000;
    wire [3:0] header_off;
    int rail_delay [4] = '{20, 20, 20, 20};
    int rail_rises = 0;

    assign #BANK_DELAY ready = ~isolated;
    assign #BANK_DELAY header_off = off & sampled & sleep;

    for (genvar b = 0; b < 4; b++) begin : bank

        always @(posedge gclk[b] or negedge rst_n)
            if (!rst_n) begin
                isolated[b] <= 1'b1;
                sampled[b] <= 1'b0;
            end else begin
                isolated[b] <= sleep[b] | (isolated[b] & ~in_ok[b]);
                sampled[b] <= sleep[b];
            end

        always @(negedge gclk[b] or negedge rst_n)
            if (!rst_n)
                off[b] <= 1'b0;
            else
                off[b] <= sampled[b];

        // in_ok falls with the header and rises rail_delay after it turns on
        // again, at the first moment the stimulus is quiet.
        initial begin : rail
            int due;

            forever begin
                if (header_off[b] === 1'b1) begin
                    in_ok[b] = 1'b0;
                    @(header_off[b]);
                end else if (in_ok[b] !== 1'b1) begin
                    due = $time + rail_delay[b];
                    while ($time < due && header_off[b] !== 1'b1)
                        #1;
                    wait (!busy);
                    if (header_off[b] !== 1'b1) begin
                        in_ok[b] = 1'b1;
                        rail_rises++;
                        #1 check($sformatf("in_ok[%0d] rise", b));
                    end
                end else
                    @(header_off[b]);
            end
        end
    end

    // reference model of the block
    logic [3:0] parked = 4'b0000;
    int read_bank = 0;
    logic [3:0] want_gate = 4'b0000;
    bit [3:0] risen = 4'b0000;
    int gated_edges [4] = '{0, 0, 0, 0};

    int reads = 0;
    int writes = 0;
    int wake_reads = 0;
    int sleeping_reads = 0;
    int sleeping_writes = 0;
    int dropped = 0;
    int early_edges = 0;
    int early_reads = 0;
    int high_falls = 0;
    int resets = 0;

    function automatic logic bank_enable(input int b);
        return en & (a[5:4] == b) & ~sleep[b];
    endfunction

    // The gates latch their inputs during the low phase, so the gate of each
    // rising edge is the one that stood just before it.
    function automatic void model_rise();
        int bank = a[5:4];

        for (int b = 0; b < 4; b++)
            want_gate[b] = bank_enable(b) | (sleep[b] & ~parked[b]) | (~sleep[b] & ~ready[b]);
        risen = 4'b0000;
        if (rst_n !== 1'b1)
            return;

        // count the cases met
        for (int b = 0; b < 4; b++)
            if (want_gate[b] && !sleep[b] && !ready[b] && !in_ok[b]) begin
                early_edges++;
                if (en && !we && bank == b)
                    early_reads++;
            end
        if (en && !sleep[bank] && ready[bank]) begin
            if (we)
                writes++;
            else
                reads++;
        end
        if (en && !we && !sleep[bank] && !ready[bank] && in_ok[bank])
            wake_reads++;
        if (en && sleep[bank] && parked[bank]) begin
            if (we)
                sleeping_writes++;
            else
                sleeping_reads++;
        end
        if (en && sleep[bank] && !parked[bank])
            dropped++;

        // update the parked flags and the read bank
        for (int b = 0; b < 4; b++)
            if (want_gate[b])
                parked[b] = sleep[b];
        if (en && !we && !sleep[bank] && in_ok[bank])
            read_bank = bank;
    endfunction

    function automatic void model_reset();
        parked = 4'b0000;
        read_bank = 0;
    endfunction

    // compare every output with the model
    task automatic check(input string event_name);
        logic [3:0] want_en;
        string wrong = "";

        for (int b = 0; b < 4; b++)
            want_en[b] = bank_enable(b);
        checks++;
        phase_checks++;
        if (gclk !== (want_gate & {4{clk}}))
            wrong = {wrong, $sformatf(" gclk %b, expected %b;", gclk, want_gate & {4{clk}})};
        if (en_bank !== want_en)
            wrong = {wrong, $sformatf(" en_bank %b, expected %b;", en_bank, want_en)};
        if (we_bank !== ({4{we}} & want_en))
            wrong = {wrong, $sformatf(" we_bank %b, expected %b;", we_bank, {4{we}} & want_en)};
        for (int b = 0; b < 4; b++) begin
            if (a_bank[b] !== (a[3:0] & {4{want_en[b]}}))
                wrong = {wrong, $sformatf(" a_bank%0d %h;", b, a_bank[b])};
            if (be_bank[b] !== (be & {2{want_en[b]}}))
                wrong = {wrong, $sformatf(" be_bank%0d %b;", b, be_bank[b])};
            if (din_bank[b] !== (din & {16{want_en[b]}}))
                wrong = {wrong, $sformatf(" din_bank%0d %h;", b, din_bank[b])};
        end
        if (dout !== word[read_bank])
            wrong = {wrong, $sformatf(" dout %h, expected bank %0d's %h;", dout, read_bank, word[read_bank])};
        if (wrong != "")
            fail($sformatf("%s, read bank %0d, parked %b:%s", event_name, read_bank, parked, wrong));
    endtask

    // A gated clock may rise only with CLK, once, when the model gates the
    // edge, and fall only with CLK.
    for (genvar b = 0; b < 4; b++) begin : watch
        always @(gclk[b]) begin
            if (gclk[b] === 1'b1)
                gated_edges[b]++;
            if (gclk[b] === 1'b1 && clk === 1'b1 && want_gate[b] && !risen[b])
                risen[b] = 1'b1;
            else if (gclk[b] !== 1'b0 || clk !== 1'b0)
                fail($sformatf("gclk[%0d] went %b with CLK %b, gate %b, edges this phase %0d",
                               b, gclk[b], clk, want_gate[b], risen[b]));
        end
    end

    // apply single events, each checked once settled
    task automatic rise();
        busy = 1;
        #GUARD model_rise();
        clk = 1'b1;
        #SETTLE;
        for (int b = 0; b < 4; b++)
            if (want_gate[b] && !risen[b])
                fail($sformatf("missing edge on gclk[%0d]", b));
        check("rising edge");
        busy = 0;
    endtask

    task automatic fall();
        busy = 1;
        #GUARD clk = 1'b0;
        #SETTLE check("falling edge");
        busy = 0;
    endtask

    task automatic set_sleep(input logic [3:0] value);
        busy = 1;
        #GUARD sleep = value;
        #SETTLE check("SLEEP change");
        busy = 0;
    endtask

    task automatic wait_until(input int target);
        if (target < $time)
            $fatal(1, "bank_logic_tb: schedule overrun at %0t", $time);
        #(target - $time);
    endtask

    // random sources
    int seed = SEED;

    function automatic int roll(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // Give bank b a new word that differs from every other bank's.
    function automatic void new_word(input int b);
        logic [15:0] value;
        bit clash;

        do begin
            value = $random(seed);
            clash = 0;
            for (int other = 0; other < 4; other++)
                clash |= value == word[other];
        end while (clash);
        word[b] = value;
    endfunction

    // One clock period. The inputs change INPUT_DELAY after the falling edge,
    // and RST_N with them when reset_next is 0 or 1. SLEEP bits in high_fall
    // fall HIGH_CHANGE into the high phase, where one bank's word changes when
    // high_word is set and RST_N falls when high_reset is set.
    logic [3:0] high_fall = 4'b0000;
    bit high_word = 0;
    bit high_reset = 0;
    logic reset_next = 1'bz;

    function automatic void reset_model_on(input logic value);
        rst_n = value;
        if (!value) begin
            model_reset();
            resets++;
        end
    endfunction

    task automatic cycle(input logic en_next, input logic we_next, input logic [5:0] a_next,
                         input logic [3:0] sleep_next);
        int start = $time;

        wait_until(start + LEAD - GUARD);
        rise();

        // change in the high phase
        if (high_fall != 0 || high_word || high_reset) begin
            wait_until(start + LEAD + HIGH_CHANGE - GUARD);
            busy = 1;
            #GUARD;
            if (high_fall & sleep)
                high_falls++;
            sleep = sleep & ~high_fall;
            if (high_word)
                new_word(roll(4));
            if (high_reset)
                reset_model_on(1'b0);
            #SETTLE check("change in the high phase");
            busy = 0;
            high_fall = 4'b0000;
            high_word = 0;
            high_reset = 0;
        end

        wait_until(start + LEAD + HALF_PERIOD - GUARD);
        fall();

        // change the inputs
        wait_until(start + LEAD + HALF_PERIOD + INPUT_DELAY - GUARD);
        busy = 1;
        #GUARD;
        en = en_next;
        we = we_next;
        a = a_next;
        be = roll(4);
        din = $random(seed);
        sleep = sleep_next;
        if (roll(100) < 30)
            new_word(roll(4));
        if (reset_next !== 1'bz)
            reset_model_on(reset_next);
        reset_next = 1'bz;
        #SETTLE check("input change");
        busy = 0;

        wait_until(start + PERIOD);
    endtask

    task automatic idle(input int count, input logic [3:0] sleep_next);
        repeat (count) cycle(1'b0, 1'b0, 6'd0, sleep_next);
    endtask

    task automatic access(input logic we_next, input int bank, input logic [3:0] sleep_next);
        cycle(1'b1, we_next, {bank[1:0], 4'(roll(16))}, sleep_next);
    endtask

    // directed expectations on top of the model
    task automatic expect_read_bank(input int bank, input string what);
        if (read_bank != bank || dout !== word[bank])
            fail($sformatf("%s: DOUT %h from bank %0d, expected bank %0d's %h",
                           what, dout, read_bank, bank, word[bank]));
    endtask

    int first_edges [4];

    task automatic mark_edges();
        for (int b = 0; b < 4; b++)
            first_edges[b] = gated_edges[b];
    endtask

    // Compare the gated edges since mark_edges with the counts given, bank 0
    // first. A count of -1 is not checked.
    task automatic expect_edges(input int edges0, input int edges1, input int edges2, input int edges3,
                                input string what);
        int want [4];

        want = '{edges0, edges1, edges2, edges3};
        for (int b = 0; b < 4; b++)
            if (want[b] >= 0 && gated_edges[b] - first_edges[b] != want[b])
                fail($sformatf("%s: gclk[%0d] had %0d edges, expected %0d",
                               what, b, gated_edges[b] - first_edges[b], want[b]));
    endtask

    task automatic begin_phase(input string name);
        phase = name;
        phase_failures = 0;
        phase_checks = 0;
    endtask

    task automatic end_phase();
        $display("bank_logic_tb: %s, %0d checks, %0d failures", phase, phase_checks, phase_failures);
    endtask

    logic [3:0] sleep_next;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        for (int b = 0; b < 4; b++)
            new_word(b);

        // reset from power-up, then wake every bank
        begin_phase("reset");
        #10 busy = 1;
        #GUARD reset_model_on(1'b0);
        #SETTLE check("reset");
        busy = 0;
        idle(2, 4'b0000);
        reset_next = 1'b1;
        idle(4, 4'b0000);
        if (ready !== 4'b1111)
            fail($sformatf("banks not awake after reset: READY %b", ready));
        expect_read_bank(0, "after reset");
        end_phase();

        // read and write every awake bank
        begin_phase("awake banks");
        for (int b = 0; b < 4; b++) begin
            access(1'b1, b, 4'b0000);
            access(1'b0, b, 4'b0000);
            idle(1, 4'b0000);
            expect_read_bank(b, "read of an awake bank");
            access(1'b1, (b + 1) % 4, 4'b0000);
            idle(1, 4'b0000);
            expect_read_bank(b, "write to an awake bank");
        end
        end_phase();

        // an access in the cycle that samples SLEEP = 1, then a read and a write of the sleeping bank
        begin_phase("sleeping bank");
        access(1'b0, 1, 4'b0000);
        access(1'b0, 2, 4'b0100);
        idle(1, 4'b0100);
        expect_read_bank(1, "read in the cycle that samples SLEEP = 1");
        mark_edges();
        access(1'b0, 2, 4'b0100);
        access(1'b1, 2, 4'b0100);
        idle(2, 4'b0100);
        expect_edges(0, 0, 0, 0, "read and write of a sleeping bank");
        expect_read_bank(1, "read of a sleeping bank");
        access(1'b1, 3, 4'b1100);
        idle(2, 4'b1100);
        end_phase();

        // wake bank 2 with its rail late, and read it on the early edges
        begin_phase("early wake edge");
        rail_delay[2] = 260;
        access(1'b0, 2, 4'b1000);
        access(1'b0, 2, 4'b1000);
        idle(1, 4'b1000);
        if (in_ok[2] !== 1'b0 || ready[2] !== 1'b0)
            fail("bank 2 woke before its rail was good");
        expect_read_bank(1, "read on an early wake edge");
        access(1'b1, 2, 4'b1000);
        idle(2, 4'b1000);
        access(1'b0, 2, 4'b1000);
        idle(1, 4'b1000);
        expect_read_bank(2, "read once the rail is good");
        end_phase();

        // wake bank 3 from SLEEP falling in the high phase
        begin_phase("SLEEP falling in the high phase");
        rail_delay[3] = 10;
        mark_edges();
        high_fall = 4'b1000;
        idle(1, 4'b0000);
        expect_edges(0, 0, 0, 0, "high phase of the fall");
        idle(2, 4'b0000);
        expect_edges(0, 0, 0, 1, "wake after a fall in the high phase");
        access(1'b0, 3, 4'b0000);
        idle(1, 4'b0000);
        expect_read_bank(3, "read after a wake from the high phase");
        end_phase();

        // withdraw requests with the clock running and stopped
        begin_phase("withdrawn requests and a stopped clock");
        rail_delay[0] = 30;
        idle(1, 4'b0001);
        idle(1, 4'b0000);
        idle(3, 4'b0000);
        #300 set_sleep(4'b0110);
        #200 set_sleep(4'b0100);
        #150 set_sleep(4'b0000);
        #400;
        idle(3, 4'b0000);
        access(1'b0, 0, 4'b0000);
        idle(1, 4'b0000);
        expect_read_bank(0, "read after withdrawn requests");
        end_phase();

        // reset with banks 1 and 3 going to sleep, then one edge each to park
        begin_phase("reset into sleep");
        access(1'b0, 2, 4'b0000);
        high_reset = 1;
        idle(1, 4'b1010);
        idle(2, 4'b1010);
        expect_read_bank(0, "reset in the high phase");
        reset_next = 1'b1;
        idle(1, 4'b1010);
        mark_edges();
        idle(4, 4'b1010);
        expect_edges(-1, 1, -1, 1, "sleeping banks after reset");
        mark_edges();
        idle(4, 4'b1010);
        expect_edges(0, 0, 0, 0, "idle after reset");

        // again from the low phase, with banks 0 and 2 going to sleep
        idle(4, 4'b0000);
        access(1'b0, 3, 4'b0000);
        idle(1, 4'b0000);
        expect_read_bank(3, "read before reset");
        reset_next = 1'b0;
        idle(1, 4'b0101);
        idle(2, 4'b0101);
        expect_read_bank(0, "reset in the low phase");
        reset_next = 1'b1;
        idle(1, 4'b0101);
        mark_edges();
        idle(4, 4'b0101);
        expect_edges(1, -1, 1, -1, "sleeping banks after reset");
        idle(4, 4'b0000);
        end_phase();

        // run the random sequence
        begin_phase("random");
        reads = 0;
        writes = 0;
        wake_reads = 0;
        sleeping_reads = 0;
        sleeping_writes = 0;
        dropped = 0;
        early_edges = 0;
        early_reads = 0;
        high_falls = 0;
        resets = 0;
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            if (roll(100) < 4)
                high_fall = sleep & 4'(roll(16));
            high_word = roll(100) < 10;
            sleep_next = sleep & ~high_fall;
            for (int b = 0; b < 4; b++) begin
                if (roll(100) < 6)
                    sleep_next[b] = !sleep_next[b];
                rail_delay[b] = roll(2) ? 3 + roll(30) : 38 + roll(300);
            end
            cycle(roll(100) < 60, roll(100) < 40, 6'(roll(64)), sleep_next);

            // stop the clock low, toggling SLEEP
            if (roll(100) < 3) begin
                repeat (roll(4)) begin
                    #(roll(300));
                    set_sleep(sleep ^ 4'(roll(16)));
                end
                #(roll(300));
            end

            // pulse reset, from the high or the low phase
            if (roll(1000) < 3) begin
                if (roll(2))
                    high_reset = 1;
                else
                    reset_next = 1'b0;
                idle(1 + roll(2), sleep | 4'(roll(16)));
                reset_next = 1'b1;
                idle(1, sleep);
            end
        end
        $display("bank_logic_tb: random, %0d cycles from seed %0d: %0d reads, %0d writes, %0d reads on a wake edge, %0d reads and %0d writes of sleeping banks, %0d accesses dropped by SLEEP, %0d early wake edges with %0d reads, %0d SLEEP falls in the high phase, %0d resets, %0d in_ok rises",
                 RANDOM_CYCLES, SEED, reads, writes, wake_reads, sleeping_reads, sleeping_writes, dropped,
                 early_edges, early_reads, high_falls, resets, rail_rises);
        if (reads == 0 || writes == 0 || wake_reads == 0 || sleeping_reads == 0 || sleeping_writes == 0 ||
            dropped == 0 || early_edges == 0 || early_reads == 0 || high_falls == 0 || resets == 0) begin
            $display("bank_logic_tb: the random sequence missed a case");
            failures++;
            phase_failures++;
        end
        end_phase();

        $display("bank_logic.failures = %0d", failures);
        $display("bank_logic_tb: end, %0d checks", checks);
        $finish;
    end

endmodule
