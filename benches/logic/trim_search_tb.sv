`timescale 1ns/1ps

// Self-checking testbench of trim_search around the model's comparator
module trim_search_tb;

    // Rising edges of clk come 500 ns into each period. Inputs change away
    // from them, and the outputs are sampled 250 ns after.
    localparam int PERIOD = 1000;
    localparam int SAMPLE_PHASE = 750;
    localparam int ENABLE_STAGES = 2;
    localparam int BIAS_STAGES = 2;
    localparam int SETTLE_CYCLES = 16;
    localparam int SLOT_CYCLES = 16;
    localparam int BITS = 7;
    localparam int HOLD_CYCLES = 5000;
    localparam int WATCHDOG_CYCLES = 1000000;
    localparam logic [6:0] MID = 7'b1000000;
    localparam int SEARCH_EDGES = ENABLE_STAGES + BIAS_STAGES + SETTLE_CYCLES + BITS * SLOT_CYCLES;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic en;
    logic bias_ok;
    logic cmp;
    logic cal;
    logic rst;
    logic ready;
    logic [6:0] code;

    real offset = 0.0;
    real threshold = 0.0;
    logic [6:0] final_code = MID;

    int edges = 0;
    int bias_edge = -1;
    int ready_edge = -1;
    int failures = 0;
    int checks = 0;
    int searches = 0;
    string scenario = "start";

    trim_search dut (
        .clk     (clk),
        .en      (en),
        .cmp     (cmp),
        .bias_ok (bias_ok),
        .cal     (cal),
        .rst     (rst),
        .ready   (ready),
        .code    (code)
    );

    // Model comparator, in DAC steps
    // The half-step cell that cal switches on adds 0.5, so the search rounds
    // to the nearest code.
    assign cmp = offset - ($itor(code) - 64.0) + 0.5 > threshold;

    // Clock
    // The generator keeps its phase while stopped, so a restart made at the
    // phase of the stop gives the next edge of the same kind.
    always begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    // Edges since en rose
    // bias_ok is first sampled on the edge after the enable synchroniser
    // releases the logic.
    always @(posedge clk) begin
        edges = edges + 1;
        if (en === 1'b1 && bias_edge < 0 && edges > ENABLE_STAGES && bias_ok === 1'b1)
            bias_edge = edges;
    end

    // Watchdog
    initial begin
        #(longint'(WATCHDOG_CYCLES) * PERIOD);
        $display("watchdog: no end after %0d cycles", WATCHDOG_CYCLES);
        $finish;
    end

    // Expected values
    function automatic logic [6:0] expected_code(real value, real limit);
        logic [6:0] result = 7'd0;
        for (int trial = 0; trial < 128; trial++)
            if (value - (trial - 64) + 0.5 > limit)
                result = 7'(trial);
        return result;
    endfunction

    function automatic int seen_edge();
        return bias_edge < 0 ? -1 : bias_edge + BIAS_STAGES - 1;
    endfunction

    function automatic int ready_expected();
        return seen_edge() < 0 ? -1 : seen_edge() + SETTLE_CYCLES + BITS * SLOT_CYCLES;
    endfunction

    // {cal, rst, ready, code}
    function automatic logic [9:0] expected_outputs();
        int seen;
        int elapsed;
        int slot;
        int bit_index;
        logic [6:0] trial;

        seen = seen_edge();
        if (en !== 1'b1 || edges <= ENABLE_STAGES)
            return {3'b000, MID};
        if (seen < 0 || edges < seen + SETTLE_CYCLES)
            return {3'b110, MID};

        elapsed = edges - seen - SETTLE_CYCLES;
        slot = elapsed / SLOT_CYCLES;
        if (slot >= BITS)
            return {3'b001, final_code};

        bit_index = BITS - 1 - slot;
        trial = (final_code >> (bit_index + 1)) << (bit_index + 1);
        trial[bit_index] = 1'b1;
        return {1'b1, elapsed % SLOT_CYCLES == 0, 1'b0, trial};
    endfunction

    function automatic string state_name();
        int seen;
        int elapsed;

        seen = seen_edge();
        if (en !== 1'b1)
            return "en low";
        if (edges <= ENABLE_STAGES)
            return $sformatf("enable synchroniser, edge %0d", edges);
        if (seen < 0 || edges < seen + SETTLE_CYCLES)
            return $sformatf("settle, edge %0d", edges);
        elapsed = edges - seen - SETTLE_CYCLES;
        if (elapsed >= BITS * SLOT_CYCLES)
            return $sformatf("run, edge %0d", edges);
        return $sformatf("bit %0d cycle %0d, edge %0d", BITS - 1 - elapsed / SLOT_CYCLES,
                         elapsed % SLOT_CYCLES, edges);
    endfunction

    // Checks
    task automatic check(input logic passed, input string message);
        checks++;
        if (passed !== 1'b1) begin
            failures++;
            $display("FAIL %s, offset %.4f, threshold %.4f: %s", scenario, offset, threshold, message);
        end
    endtask

    task automatic check_outputs();
        logic [9:0] expected;

        expected = expected_outputs();
        check({cal, rst, ready, code} === expected,
              $sformatf("%s: cal rst ready code %b %b %b %b, expected %b %b %b %b", state_name(),
                        cal, rst, ready, code, expected[9], expected[8], expected[7], expected[6:0]));
        if (en === 1'b1 && ready === 1'b1 && ready_edge < 0)
            ready_edge = edges;
    endtask

    // Timing
    task automatic next_phase(input int phase);
        int now;

        now = int'($time % PERIOD);
        #((phase - now + PERIOD - 1) % PERIOD + 1);
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            next_phase(SAMPLE_PHASE);
            check_outputs();
        end
    endtask

    // Stimulus
    task automatic set_offset(input real value);
        offset = value;
        final_code = expected_code(offset, threshold);
    endtask

    task automatic raise_enable();
        next_phase(0);
        en = 1'b1;
        edges = 0;
        bias_edge = -1;
        ready_edge = -1;
    endtask

    task automatic drop_enable(input int phase);
        next_phase(phase);
        en = 1'b0;
        #1;
        check_outputs();
    endtask

    task automatic stop_clock(input int phase);
        next_phase(phase);
        clock_running = 1'b0;
    endtask

    task automatic start_clock(input int phase);
        next_phase(phase);
        clock_running = 1'b1;
    endtask

    // Search to its end, then its result
    task automatic finish_search();
        for (int i = 0; i < SEARCH_EDGES + 8 && (seen_edge() < 0 || edges < ready_expected() + 4); i++)
            cycles(1);
        check(ready_edge == ready_expected(),
              $sformatf("ready rose after edge %0d, expected %0d", ready_edge, ready_expected()));
        check(code === final_code, $sformatf("final code %0d, expected %0d", code, final_code));
        searches++;
    endtask

    task automatic full_search(input real value);
        set_offset(value);
        raise_enable();
        finish_search();
        drop_enable(300);
        cycles(2);
    endtask

    function automatic real spread_offset(input int index);
        return $itor((index * 37) % 131) - 65.0 + 0.3125;
    endfunction

    initial begin
        real first_offsets[$];
        real end_offsets[$];
        real thresholds[$];
        int bias_delays[$];
        int slot_cycles[$];
        int stop_edges[$];
        int drop_edges[$];
        int count;
        int phase;

        first_offsets = '{0.3125, -0.4375, 1.0625, -20.8125, 63.4375, -63.5625, 70.0625, -70.0625};
        end_offsets = '{-64.4375, -63.5625, 62.5625, 63.4375};
        thresholds = '{0.25, -0.25};
        bias_delays = '{0, 1, 2, 3, 4, 5, 17, 300, 3000};
        slot_cycles = '{0, 1, 9, 15};
        stop_edges = '{2, 10, 20, 21, 41, 83, 115, 124, 135, 140};

        en = 1'b0;
        bias_ok = 1'b0;
        set_offset(0.0);
        next_phase(100);
        clock_running = 1'b1;

        // reset with a running clock
        scenario = "en low from the start";
        cycles(4);

        // first searches, bias_ok up before en
        scenario = "first searches";
        next_phase(100);
        bias_ok = 1'b1;
        foreach (first_offsets[i])
            full_search(first_offsets[i]);

        // offset sweep, 1/8 step apart and 1/16 step off every boundary
        scenario = "offset sweep";
        for (int i = 0; i < 136 * 8; i++)
            full_search(-68.0 + (i + 0.5) / 8.0);

        // small comparator thresholds of either sign
        foreach (thresholds[j]) begin
            threshold = thresholds[j];
            scenario = $sformatf("threshold %.2f", threshold);
            for (int i = 0; i < 8 * 8; i++)
                full_search(-4.0 + (i + 0.5) / 8.0);
            foreach (end_offsets[i])
                full_search(end_offsets[i]);
        end
        threshold = 0.0;

        // late bias_ok, around the release of the synchronisers and long after
        count = 0;
        foreach (bias_delays[k]) begin
            scenario = $sformatf("bias_ok raised %0d cycles after en", bias_delays[k]);
            next_phase(100);
            bias_ok = 1'b0;
            set_offset(spread_offset(count++));
            raise_enable();
            cycles(bias_delays[k]);
            next_phase(100);
            bias_ok = 1'b1;
            finish_search();
            drop_enable(300);
            cycles(2);
        end

        // en falls in every slot
        for (int n = 0; n <= 5; n++)
            drop_edges.push_back(n);
        drop_edges.push_back(12);
        drop_edges.push_back(19);
        for (int slot = 0; slot < BITS; slot++)
            foreach (slot_cycles[c])
                drop_edges.push_back(20 + slot * SLOT_CYCLES + slot_cycles[c]);
        drop_edges.push_back(SEARCH_EDGES);
        drop_edges.push_back(SEARCH_EDGES + 1);
        drop_edges.push_back(SEARCH_EDGES + 40);

        foreach (drop_edges[i]) begin
            scenario = $sformatf("en falls after edge %0d", drop_edges[i]);
            set_offset(spread_offset(count++));
            raise_enable();
            cycles(drop_edges[i]);
            drop_enable(i % 2 == 0 ? 200 : 900);

            // Every fifth fall is only 100 ns long, with no clock edge while
            // en is low, and must reset all the same.
            if (i % 5 == 4)
                scenario = $sformatf("search after a 100 ns fall after edge %0d", drop_edges[i]);
            else begin
                cycles(3);
                scenario = $sformatf("search after en fell after edge %0d", drop_edges[i]);
            end
            set_offset(spread_offset(count++));
            raise_enable();
            finish_search();
            drop_enable(300);
            cycles(2);
        end

        // clock stopped for a long time, high and low, in several slots
        foreach (stop_edges[i]) begin
            phase = i % 2 == 0 ? 900 : 200;
            scenario = $sformatf("clock stopped %s after edge %0d", phase == 900 ? "high" : "low",
                                 stop_edges[i]);
            set_offset(spread_offset(count++));
            raise_enable();
            cycles(stop_edges[i]);
            stop_clock(phase);
            cycles(HOLD_CYCLES);
            start_clock(phase);
            finish_search();
            drop_enable(300);
            cycles(2);
        end

        // bias_ok raised while the clock is stopped
        scenario = "bias_ok raised with the clock stopped";
        next_phase(100);
        bias_ok = 1'b0;
        set_offset(spread_offset(count++));
        raise_enable();
        cycles(10);
        stop_clock(200);
        cycles(HOLD_CYCLES / 2);
        next_phase(100);
        bias_ok = 1'b1;
        cycles(HOLD_CYCLES / 2);
        start_clock(200);
        finish_search();
        drop_enable(300);
        cycles(2);

        $display("searches = %0d", searches);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
