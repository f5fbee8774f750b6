// -----------------------------------------------------------------------------
// golif_ctrl_tb.sv: self-checking testbench of the Golif control logic
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// One logic instance, its reference model and the output checks
// -----------------------------------------------------------------------------
module golif_ctrl_check #(
    parameter string NAME         = "logic",
    parameter int    SETTLE_MS    = 400,
    parameter int    CLOCK_MAX_HZ = 40_000,
    parameter int    GAP          = 4,
    parameter int    CHECK_NS     = 24_500
) (
    input logic clk,
    input logic rst_n,
    input logic mode_i,
    input logic test_i,
    input logic counting
);

    localparam int SETTLE = SETTLE_MS * CLOCK_MAX_HZ / 1000;
    localparam int REPORT_LIMIT = 20;

    logic sel_g, sel_m, tm, valid;
    logic model_sel_g, model_sel_m, model_tm, model_valid;

    golif_ctrl #(
        .SETTLE_MS   (SETTLE_MS),
        .CLOCK_MAX_HZ(CLOCK_MAX_HZ)
    ) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .mode_i (mode_i),
        .test_i (test_i),
        .sel_g_o(sel_g),
        .sel_m_o(sel_m),
        .tm_o   (tm),
        .valid_o(valid)
    );

    golif_ctrl_model #(
        .GAP   (GAP),
        .SETTLE(SETTLE)
    ) model (
        .clk   (clk),
        .rst_n (rst_n),
        .mode_i(mode_i),
        .test_i(test_i),
        .sel_g (model_sel_g),
        .sel_m (model_sel_m),
        .tm    (model_tm),
        .valid (model_valid)
    );

    int failures        = 0;
    int unknown_outputs = 0;
    int checks          = 0;
    int gap_checks      = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %s at %0t ns: %s (dut %b%b%b%b, model %b%b%b%b)", NAME, $time, what,
                     sel_g, sel_m, tm, valid, model_sel_g, model_sel_m, model_tm, model_valid);
    endtask

    // ---------------------------------------------------------------- every cycle, before the next edge
    logic previous_g = 1'b0;
    logic previous_m = 1'b0;
    int   low_cycles = 0;

    logic [3:0] outputs;
    assign outputs = {sel_g, sel_m, tm, valid};

    always @(posedge clk) begin
        #(CHECK_NS);
        if (counting) begin
            checks = checks + 1;
            foreach (outputs[index]) if ($isunknown(outputs[index])) unknown_outputs = unknown_outputs + 1;

            if (sel_g !== model_sel_g) fail("sel_g_o");
            if (sel_m !== model_sel_m) fail("sel_m_o");
            if (tm    !== model_tm)    fail("tm_o");
            if (valid !== model_valid) fail("valid_o");

            // Break-before-make, from the outputs alone
            if (sel_g === 1'b1 && sel_m === 1'b1) begin
                fail("both selects high");
            end else if (sel_g === 1'b0 && sel_m === 1'b0) begin
                low_cycles = low_cycles + 1;
            end else begin
                if ((sel_g && previous_m) || (sel_m && previous_g)) begin
                    fail("tap changed with no gap");
                end else if (!previous_g && !previous_m) begin
                    gap_checks = gap_checks + 1;
                    if (low_cycles < GAP) fail($sformatf("gap of %0d cycles", low_cycles));
                end
                low_cycles = 0;
            end
            previous_g = sel_g;
            previous_m = sel_m;
        end
    end

    // Between edges only rst_n may move an output
    always @(sel_g or sel_m)
        if (sel_g === 1'b1 && sel_m === 1'b1) fail("both selects high between checks");

    // Asynchronous reset
    always @(negedge rst_n)
        if (counting) begin
            #1;
            if ({sel_g, sel_m, tm, valid} !== 4'b0000) fail("outputs not cleared by rst_n");
        end

endmodule

// -----------------------------------------------------------------------------
// Stimulus: directed then random, fixed seed and cycle count
// -----------------------------------------------------------------------------
module golif_ctrl_tb;

    localparam int PERIOD_NS     = 25_000;  // 40 kHz, the fastest clock
    localparam int GUARD_NS      = 1_000;   // no input moves this close to a rising edge
    localparam int RANDOM_CYCLES = 30_000;
    localparam int SEED          = 1;
    localparam int CLOCK_MAX_HZ  = 40_000;
    localparam int SETTLE_MS     = 400;

    // The short instance counts 1 ms (40 cycles) in place of 400 ms for speed
    localparam int SHORT_SETTLE_MS = 1;
    localparam int SHORT_SETTLE    = SHORT_SETTLE_MS * CLOCK_MAX_HZ / 1000;
    localparam int REAL_SETTLE     = SETTLE_MS * CLOCK_MAX_HZ / 1000;

    logic clk      = 1'b0;
    logic rst_n    = 1'b0;
    logic mode_i   = 1'bx;
    logic test_i   = 1'bx;
    logic counting = 1'b0;
    int   seed     = SEED;
    int   cycles   = 0;

    int glitches_inside = 0;
    int glitches_across = 0;

    always #(PERIOD_NS / 2) clk = !clk;
    always @(posedge clk) cycles = cycles + 1;

    golif_ctrl_check #(.NAME("short"), .SETTLE_MS(SHORT_SETTLE_MS), .CHECK_NS(PERIOD_NS - GUARD_NS / 2))
        short_count (.clk(clk), .rst_n(rst_n), .mode_i(mode_i), .test_i(test_i), .counting(counting));

    golif_ctrl_check #(.NAME("real"), .SETTLE_MS(SETTLE_MS), .CHECK_NS(PERIOD_NS - GUARD_NS / 2))
        real_count (.clk(clk), .rst_n(rst_n), .mode_i(mode_i), .test_i(test_i), .counting(counting));

    // ---------------------------------------------------------------- stimulus helpers
    function automatic int pick(input int low, input int high);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return low + value % (high - low + 1);
    endfunction

    function automatic int offset();
        return pick(GUARD_NS, PERIOD_NS - GUARD_NS);
    endfunction

    task automatic idle(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic toggle_mode();
        @(posedge clk);
        #(offset()) mode_i = !mode_i;
    endtask

    task automatic toggle_test();
        @(posedge clk);
        #(offset()) test_i = !test_i;
    endtask

    // A pulse between two edges, which the synchroniser never sees
    task automatic glitch_inside(input bit on_test);
        int start, width;
        start = pick(GUARD_NS, PERIOD_NS / 2);
        width = pick(10, PERIOD_NS - GUARD_NS - start);
        @(posedge clk);
        #(start);
        if (on_test) test_i = !test_i; else mode_i = !mode_i;
        #(width);
        if (on_test) test_i = !test_i; else mode_i = !mode_i;
        glitches_inside = glitches_inside + 1;
    endtask

    // A pulse shorter than a period across one edge, seen as one cycle
    task automatic glitch_across(input bit on_test);
        int start, stop;
        start = pick(PERIOD_NS / 2, PERIOD_NS - GUARD_NS);
        stop  = pick(GUARD_NS, start - GUARD_NS);
        @(posedge clk);
        #(start);
        if (on_test) test_i = !test_i; else mode_i = !mode_i;
        @(posedge clk);
        #(stop);
        if (on_test) test_i = !test_i; else mode_i = !mode_i;
        glitches_across = glitches_across + 1;
    endtask

    task automatic reset_pulse(input int whole_cycles);
        int start, stop;
        start = pick(GUARD_NS, PERIOD_NS / 2);
        stop  = whole_cycles == 0 ? pick(start + 10, PERIOD_NS - GUARD_NS) : offset();
        @(posedge clk);
        #(start) rst_n = 1'b0;
        if (whole_cycles == 0) begin
            #(stop - start);
        end else begin
            repeat (whole_cycles) @(posedge clk);
            #(stop);
        end
        rst_n = 1'b1;
    endtask

    // ---------------------------------------------------------------- directed
    // Each step waits long enough for the short instance's count to finish.
    task automatic directed();
        idle(60);

        // back-to-back tap changes, then one during the gap
        repeat (6) toggle_mode();
        idle(60);
        toggle_mode();
        idle(5);
        toggle_mode();
        idle(60);

        // change during the count
        toggle_mode();
        idle(20);
        toggle_mode();
        idle(60);

        // test mode entry and exit, then exit during the count
        toggle_test();
        idle(20);
        toggle_test();
        idle(20);
        toggle_test();
        idle(3);
        toggle_test();
        idle(60);

        // test mode across a tap change
        toggle_test();
        idle(2);
        toggle_mode();
        idle(10);
        toggle_test();
        idle(60);

        // glitches on both inputs
        glitch_inside(0);
        glitch_inside(1);
        idle(60);
        glitch_across(0);
        idle(60);
        glitch_across(1);
        idle(60);

        // resets during the gap, during the count and within one period
        toggle_mode();
        idle(1);
        reset_pulse(2);
        idle(60);
        toggle_mode();
        idle(20);
        reset_pulse(0);
        idle(60);
    endtask

    // ---------------------------------------------------------------- random
    // Bursts alternate between quiet stretches, busy ones and back-to-back
    // changes so that every count both finishes and restarts.
    task automatic random_stretch(input int total);
        int start_cycle, burst, action;
        start_cycle = cycles;
        while (cycles - start_cycle < total) begin
            burst = pick(0, 2);
            if (burst == 0) begin
                idle(pick(1, 120));
            end else if (burst == 1) begin
                repeat (pick(5, 60)) begin
                    action = pick(0, 99);
                    if      (action < 40) idle(pick(1, 8));
                    else if (action < 65) toggle_mode();
                    else if (action < 77) toggle_test();
                    else if (action < 85) glitch_inside(pick(0, 1));
                    else if (action < 93) glitch_across(pick(0, 1));
                    else if (action < 96) reset_pulse(pick(0, 3));
                    else                  idle(pick(20, 60));
                end
            end else begin
                repeat (pick(2, 10)) toggle_mode();
            end
        end
    endtask

    // ---------------------------------------------------------------- real count
    task automatic real_count_stretch();
        int wait_cycles;
        wait_cycles = REAL_SETTLE + 100;

        reset_pulse(3);
        idle(wait_cycles);

        toggle_mode();
        idle(REAL_SETTLE / 2);
        toggle_mode();
        idle(wait_cycles);

        toggle_test();
        idle(50);
        toggle_test();
        idle(REAL_SETTLE / 2);
        glitch_across(1);
        idle(wait_cycles);

        toggle_mode();
        idle(REAL_SETTLE / 5);
        reset_pulse(1);
        idle(wait_cycles);
    endtask

    // ---------------------------------------------------------------- coverage
    int coverage_misses = 0;

    task automatic require(input string what, input int seen, input int least);
        if (seen < least) begin
            coverage_misses = coverage_misses + 1;
            $display("FAIL coverage: %s %0d, at least %0d expected", what, seen, least);
        end
    endtask

    // ---------------------------------------------------------------- run
    initial begin
        // Reset with unknown inputs, released with known ones
        idle(3);
        #(offset());
        mode_i = 1'b0;
        test_i = 1'b0;
        @(posedge clk);
        #(offset());
        rst_n    = 1'b1;
        counting = 1'b1;

        directed();
        random_stretch(RANDOM_CYCLES);
        real_count_stretch();
        @(posedge clk);
        @(posedge clk);

        require("short valid rises",  short_count.model.valid_rises,  50);
        require("short tap changes",  short_count.model.tap_changes,  500);
        require("short test entries", short_count.model.test_entries, 100);
        require("short resets",       short_count.model.resets,       20);
        require("short gap checks",   short_count.gap_checks,         200);
        require("real valid rises",   real_count.model.valid_rises,   4);
        require("real resets",        real_count.model.resets,        2);
        require("glitches inside",    glitches_inside,                20);
        require("glitches across",    glitches_across,                20);

        $display("cycles = %0d", cycles);
        $display("checks = %0d", short_count.checks + real_count.checks);
        $display("short_settle_cycles = %0d", SHORT_SETTLE);
        $display("real_settle_cycles = %0d", REAL_SETTLE);
        $display("valid_rises = %0d", short_count.model.valid_rises + real_count.model.valid_rises);
        $display("failures = %0d", short_count.failures + real_count.failures + coverage_misses);
        $display("unknown_outputs = %0d", short_count.unknown_outputs + real_count.unknown_outputs);
        $finish;
    end

endmodule
