`timescale 1ns/1ps

// Reset test of trim_search: no output may be unknown once en has fallen
module trim_search_reset_tb;

    localparam int PERIOD = 1000;
    localparam int SAMPLE_PHASE = 750;
    localparam int FALLS = 60;
    localparam int WATCHDOG_CYCLES = 100000;

    // Every flop starts unknown. The inputs left unassigned below stay x
    // until the test drives them.
    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic search_clock_running = 1'b0;
    logic search_clk = 1'b0;
    logic still_low_clk = 1'b0;
    logic still_high_clk = 1'b1;
    logic en_still_low;
    logic en_still_high;
    logic en_running;
    wire  en_tied = 1'b0;
    logic en_search;
    logic cmp = 1'b0;
    logic bias_ok = 1'b0;

    logic [9:0] still_low_outputs;
    logic [9:0] still_high_outputs;
    logic [9:0] running_outputs;
    logic [9:0] tied_outputs;
    logic [9:0] search_outputs;

    int unknown_outputs = 0;
    int checks = 0;
    int seed = 7;

    // {cal, rst, ready, code} of each instance
    trim_search still_low (
        .clk (still_low_clk), .en (en_still_low), .cmp (cmp), .bias_ok (bias_ok),
        .cal (still_low_outputs[9]), .rst (still_low_outputs[8]), .ready (still_low_outputs[7]),
        .code (still_low_outputs[6:0])
    );

    trim_search still_high (
        .clk (still_high_clk), .en (en_still_high), .cmp (cmp), .bias_ok (bias_ok),
        .cal (still_high_outputs[9]), .rst (still_high_outputs[8]), .ready (still_high_outputs[7]),
        .code (still_high_outputs[6:0])
    );

    trim_search running (
        .clk (clk), .en (en_running), .cmp (cmp), .bias_ok (bias_ok),
        .cal (running_outputs[9]), .rst (running_outputs[8]), .ready (running_outputs[7]),
        .code (running_outputs[6:0])
    );

    trim_search tied (
        .clk (clk), .en (en_tied), .cmp (cmp), .bias_ok (bias_ok),
        .cal (tied_outputs[9]), .rst (tied_outputs[8]), .ready (tied_outputs[7]),
        .code (tied_outputs[6:0])
    );

    trim_search search (
        .clk (search_clk), .en (en_search), .cmp (cmp), .bias_ok (bias_ok),
        .cal (search_outputs[9]), .rst (search_outputs[8]), .ready (search_outputs[7]),
        .code (search_outputs[6:0])
    );

    // Clocks
    always begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
        if (search_clock_running)
            search_clk = ~search_clk;
    end

    // Watchdog
    initial begin
        #(longint'(WATCHDOG_CYCLES) * PERIOD);
        $display("watchdog: no end after %0d cycles", WATCHDOG_CYCLES);
        $finish;
    end

    task automatic check_known(input string name, input logic [9:0] outputs);
        int unknown;

        unknown = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        checks++;
        if (unknown != 0) begin
            unknown_outputs += unknown;
            $display("UNKNOWN %s at %0d ns: cal rst ready code %b %b %b %b", name, $time,
                     outputs[9], outputs[8], outputs[7], outputs[6:0]);
        end
    endtask

    task automatic next_phase(input int phase);
        int now;

        now = int'($time % PERIOD);
        #((phase - now + PERIOD - 1) % PERIOD + 1);
    endtask

    function automatic int random_below(input int limit);
        return int'($unsigned($random(seed)) % limit);
    endfunction

    // Drop phases keep clear of the rising edge at 500
    function automatic int random_phase();
        int phase;

        phase = 50 + random_below(900);
        return phase >= 480 && phase <= 520 ? phase + 50 : phase;
    endfunction

    initial begin
        int high_cycles;
        int bias_delay;
        int phase;
        logic stopped;

        // en falls from x with the clocks stopped low and high
        next_phase(300);
        en_still_low = 1'b0;
        en_still_high = 1'b0;
        #1;
        check_known("clock stopped low, en fell", still_low_outputs);
        check_known("clock stopped high, en fell", still_high_outputs);
        next_phase(SAMPLE_PHASE);
        check_known("clock stopped low, en low", still_low_outputs);
        check_known("clock stopped high, en low", still_high_outputs);

        // en falls from x with the clock running, and en tied low
        next_phase(0);
        clock_running = 1'b1;
        repeat (2)
            next_phase(SAMPLE_PHASE);
        next_phase(200);
        en_running = 1'b0;
        #1;
        check_known("clock running, en fell", running_outputs);
        repeat (3) begin
            next_phase(SAMPLE_PHASE);
            check_known("clock running, en low", running_outputs);
            check_known("clock running, en tied low", tied_outputs);
        end

        // search instance: en high from power-up, so its outputs start unknown
        next_phase(0);
        en_search = 1'b1;
        search_clock_running = 1'b1;
        repeat (20)
            next_phase(SAMPLE_PHASE);

        // en falls at random points of partial searches, some with the clock stopped
        for (int fall = 0; fall < FALLS; fall++) begin
            high_cycles = fall == 0 ? 0 : 1 + random_below(150);
            bias_delay = random_below(24);
            stopped = fall % 4 == 3;
            if (fall != 0) begin
                next_phase(0);
                en_search = 1'b1;
            end
            for (int n = 0; n < high_cycles; n++) begin
                next_phase(0);
                cmp = random_below(2) == 1;
                if (n == bias_delay)
                    bias_ok = 1'b1;
                next_phase(SAMPLE_PHASE);
                check_known($sformatf("search, fall %0d, cycle %0d", fall, n), search_outputs);
            end

            phase = random_phase();
            if (stopped) begin
                next_phase(phase);
                search_clock_running = 1'b0;
            end
            next_phase(random_phase());
            en_search = 1'b0;
            bias_ok = 1'b0;
            #1;
            check_known($sformatf("search, fall %0d, en fell", fall), search_outputs);

            repeat (2) begin
                next_phase(SAMPLE_PHASE);
                check_known($sformatf("search, fall %0d, en low", fall), search_outputs);
            end
            if (stopped) begin
                next_phase(phase);
                search_clock_running = 1'b1;
            end
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
