// Hoiram sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    // times in ns
    localparam HALF_PERIOD = 50;
    localparam LEAD = 20;
    localparam SETTLE = 5;
    localparam int RANDOM_CYCLES = 20000;
    localparam int SEED = 2611;
    localparam int REPORT_LIMIT = 20;

    // SLEEP changes t_WS (40 ns) before the next rising edge, 10 ns into the low
    // phase, so its pin path is checked apart from the falling-edge flop. The
    // macro's own timing, SLEEP at the falling edge, is a case of its own.
    localparam SLEEP_DELAY = 10;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic sleep = 1'b0;
    logic rail_good = 1'b0;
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

    // reference model
    typedef enum {ACTIVE, ISOLATE, OFF} state_t;

    state_t state = ISOLATE;
    logic request = 1'b0;
    int failures = 0;
    int checks = 0;
    int phase_failures = 0;
    int phase_checks = 0;
    string phase = "";

    int sleeps = 0;
    int wakes = 0;
    int held = 0;
    int withdrawn = 0;
    int pin_wakes = 0;
    int resets = 0;
    bit entered = 0;

    function automatic string state_name(state_t value);
        case (value)
            ACTIVE:  return "ACTIVE";
            ISOLATE: return "ISOLATE";
            default: return "OFF";
        endcase
    endfunction

    // An edge that samples SLEEP = 0 without rail-good leaves OFF for ISOLATE,
    // the state whose row the held case matches (iso 1, READY 0, header on).
    function automatic void model_rise();
        state_t previous = state;

        if (rst_n !== 1'b1)
            return;
        case (state)
            ACTIVE:  if (sleep) state = ISOLATE;
            ISOLATE: if (!sleep && rail_good) state = ACTIVE;
            OFF:     if (!sleep && rail_good) state = ACTIVE;
                     else if (!sleep) state = ISOLATE;
        endcase
        request = sleep;

        if (previous == ACTIVE && state == ISOLATE)
            sleeps++;
        if (previous != ACTIVE && state == ACTIVE)
            wakes++;
        if (previous != ACTIVE && !sleep && !rail_good)
            held++;
        if (entered && !sleep)
            withdrawn++;
        entered = previous == ACTIVE && state == ISOLATE;
    endfunction

    function automatic void model_fall();
        if (rst_n === 1'b1 && state == ISOLATE && request)
            state = OFF;
    endfunction

    function automatic void model_reset();
        state = ISOLATE;
        request = 1'b0;
        entered = 0;
    endfunction

    // compare with the model
    task automatic check(input string event_name);
        logic want_iso;
        logic want_hdr_off;
        logic want_ready;

        want_iso = state != ACTIVE;
        want_ready = state == ACTIVE;
        want_hdr_off = state == OFF && sleep === 1'b1;
        checks++;
        phase_checks++;
        if (iso !== want_iso || hdr_off !== want_hdr_off || ready !== want_ready) begin
            failures++;
            phase_failures++;
            if (failures <= REPORT_LIMIT)
                $display("sequencer_tb: mismatch at %0t, %s, %s, model %s: iso %b hdr_off %b ready %b, expected %b %b %b",
                         $time, phase, event_name, state_name(state), iso, hdr_off, ready,
                         want_iso, want_hdr_off, want_ready);
        end
    endtask

    // apply single events, each checked once settled
    task automatic rise();
        clk = 1'b1;
        model_rise();
        #SETTLE check("rising edge");
    endtask

    task automatic fall();
        clk = 1'b0;
        model_fall();
        #SETTLE check("falling edge");
    endtask

    task automatic set_sleep(input logic value);
        if (state == OFF && sleep && !value)
            pin_wakes++;
        sleep = value;
        #SETTLE check(value ? "SLEEP rise" : "SLEEP fall");
    endtask

    task automatic set_rail_good(input logic value);
        rail_good = value;
        #SETTLE check(value ? "rail-good rise" : "rail-good fall");
    endtask

    task automatic set_reset(input logic value);
        rst_n = value;
        if (!value) begin
            model_reset();
            resets++;
        end
        #SETTLE check(value ? "reset release" : "reset");
    endtask

    // One clock period: rail-good changes at the falling edge, and SLEEP
    // SLEEP_DELAY later, or with the edge when sleep_at_fall is set.
    task automatic cycle(input logic sleep_next, input logic good_next, input bit sleep_at_fall = 0);
        #LEAD rise();
        #(HALF_PERIOD - SETTLE);
        rail_good = good_next;
        if (sleep_at_fall)
            sleep = sleep_next;
        fall();
        #(SLEEP_DELAY - SETTLE);
        set_sleep(sleep_next);
        #(HALF_PERIOD - LEAD - SLEEP_DELAY - SETTLE);
    endtask

    task automatic cycles(input int count, input logic sleep_next, input logic good_next);
        repeat (count) cycle(sleep_next, good_next);
    endtask

    task automatic begin_phase(input string name);
        phase = name;
        phase_failures = 0;
        phase_checks = 0;
    endtask

    task automatic end_phase();
        $display("sequencer_tb: %s, %0d checks, %0d failures", phase, phase_checks, phase_failures);
    endtask

    // random sequence
    logic sleep_next;
    logic good_next;
    bit at_fall;
    int seed = SEED;
    int toggles;

    function automatic int roll(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // enter reset from power-up, with the clock running and stopped
        begin_phase("reset");
        #10 set_reset(1'b0);
        cycles(2, 1'b1, 1'b1);
        cycles(2, 1'b0, 1'b0);
        #200 check("clock stopped in reset");
        set_sleep(1'b1);
        set_sleep(1'b0);
        #20 set_reset(1'b1);
        end_phase();

        // hold ISOLATE without rail-good, then wake
        begin_phase("wake from reset");
        cycles(3, 1'b0, 1'b0);
        set_rail_good(1'b1);
        cycles(3, 1'b0, 1'b1);
        set_rail_good(1'b0);
        cycles(2, 1'b0, 1'b0);
        cycle(1'b0, 1'b1);
        end_phase();

        // sleep in one cycle, then hold OFF with the clock running
        begin_phase("sleep");
        cycle(1'b1, 1'b1);
        cycles(4, 1'b1, 1'b0);
        end_phase();

        // toggle SLEEP in OFF with the clock stopped low
        begin_phase("clock stopped in OFF");
        #500 set_sleep(1'b0);
        #300 set_sleep(1'b1);
        #300 set_sleep(1'b0);
        #100 set_rail_good(1'b1);
        end_phase();

        // wake on the first edge after SLEEP falls
        begin_phase("wake from OFF");
        cycles(3, 1'b0, 1'b1);
        end_phase();

        // hold early edges on rail-good low, then withdraw a wake after a held edge
        begin_phase("early edge");
        cycle(1'b1, 1'b1);
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b0);
        cycle(1'b0, 1'b0);
        cycle(1'b0, 1'b1);
        cycle(1'b1, 1'b1);
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b0);
        cycle(1'b1, 1'b0);
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b0);
        cycle(1'b0, 1'b1);
        cycle(1'b0, 1'b1);
        end_phase();

        // withdraw one sampled SLEEP after the falling edge, then at it
        begin_phase("withdrawn request");
        cycle(1'b1, 1'b1);
        cycle(1'b0, 1'b1);
        cycles(2, 1'b0, 1'b1);
        cycle(1'b1, 1'b1);
        cycle(1'b0, 1'b1, 1);
        cycles(2, 1'b0, 1'b1);
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b0, 1);
        cycle(1'b0, 1'b1);
        cycles(2, 1'b0, 1'b1);
        end_phase();

        // stop the clock high after a sampled SLEEP
        begin_phase("clock stopped high");
        #LEAD set_sleep(1'b1);
        #LEAD rise();
        #300 check("clock stopped high");
        fall();
        #300 set_sleep(1'b0);
        cycles(2, 1'b0, 1'b1);
        end_phase();

        // reset from ACTIVE and from OFF
        begin_phase("reset in operation");
        #LEAD set_reset(1'b0);
        cycles(2, 1'b0, 1'b1);
        set_reset(1'b1);
        cycles(2, 1'b0, 1'b1);
        cycle(1'b1, 1'b1);
        cycle(1'b1, 1'b1);
        #300 set_reset(1'b0);
        #100 set_reset(1'b1);
        cycles(2, 1'b1, 1'b1);
        cycles(2, 1'b0, 1'b1);

        // release reset with the clock high, so a falling edge comes before any sampled SLEEP
        #LEAD set_reset(1'b0);
        set_sleep(1'b1);
        #LEAD rise();
        #LEAD set_reset(1'b1);
        #LEAD fall();
        #200 check("clock stopped low");
        cycles(2, 1'b1, 1'b1);
        cycles(2, 1'b0, 1'b1);
        end_phase();

        // run the random sequence
        begin_phase("random");
        sleeps = 0;
        wakes = 0;
        held = 0;
        withdrawn = 0;
        pin_wakes = 0;
        resets = 0;
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            sleep_next = roll(100) < 30 ? !sleep : sleep;
            good_next = roll(100) < 25 ? !rail_good : rail_good;
            at_fall = roll(100) < 10;
            cycle(sleep_next, good_next, at_fall);

            // stop the clock low, toggling SLEEP
            if (roll(100) < 5) begin
                toggles = roll(4);
                #(roll(400));
                repeat (toggles) begin
                    set_sleep(!sleep);
                    #(10 + roll(400));
                end
                if (roll(2))
                    set_rail_good(!rail_good);
            end

            // pulse reset
            if (roll(1000) < 3) begin
                set_reset(1'b0);
                #(10 + roll(200));
                set_reset(1'b1);
            end
        end
        $display("sequencer_tb: random, %0d cycles from seed %0d: %0d sleeps, %0d wakes, %0d edges held by rail-good, %0d withdrawn requests, %0d pin wakes, %0d resets",
                 RANDOM_CYCLES, SEED, sleeps, wakes, held, withdrawn, pin_wakes, resets);
        if (sleeps == 0 || wakes == 0 || held == 0 || withdrawn == 0 || pin_wakes == 0 || resets == 0) begin
            $display("sequencer_tb: the random sequence missed a transition");
            failures++;
            phase_failures++;
        end
        end_phase();

        $display("sequencer.failures = %0d", failures);
        $display("sequencer_tb: end, %0d checks", checks);
        $finish;
    end

endmodule
