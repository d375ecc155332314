// ============================================================================
// logic_tb.sv  self-checking bench of the trim controller
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD       = 1953.125;
    localparam real PERIOD            = 1.0 / 256.0e3;
    localparam int  BITS              = 10;
    localparam int  TRIM_CLOCKS       = 72;
    localparam int  TRIM_LIMIT        = 128;
    localparam int  CONVERSION_CLOCKS = 40;
    localparam int  DECISION_WAIT     = 5;

    // controller edges after the release: synchroniser 2, settle 8, a decision every 6, release 2
    localparam int  SETTLE_END        = 10;
    localparam int  FIRST_DECISION    = 16;
    localparam int  DECISION_CLOCKS   = 6;
    localparam int  LAST_DECISION     = FIRST_DECISION + (BITS - 1) * DECISION_CLOCKS;

    // ------------------------------------------------------------------------
    // typical block figures
    // ------------------------------------------------------------------------
    // smallest DAC step and radix, input-referred; OTA1 open loop in the trim
    localparam real LSB      = 42.7e-6;
    localparam real RADIX    = 1.86;
    localparam real CAL_GAIN = 1000.0;
    localparam real CAL_TAU  = 9.0e-6;
    localparam real GAIN     = 3000.0;
    localparam real SWING    = 0.45;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bs, done;
    logic [9:0] code;
    real        u = 0.0;

    brelta_model dut (.clk(clk), .rst_n(rst_n), .u(u), .bs(bs), .done(done), .code(code));

    always #(HALF_PERIOD) clk = ~clk;

    int failures = 0;
    int checks   = 0;
    int cases    = 0;
    int seed     = 11;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 40) $display("FAIL case %0d at %0t: %s", cases, $time, what);
        end
    endtask

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // ------------------------------------------------------------------------
    // model set-up for one case
    // ------------------------------------------------------------------------
    task automatic set_model(input real offset, input real trip, input real mismatch);
        dut.noise_on          = 1'b0;
        dut.replay_code       = -1;
        dut.int1.vref         = 0.6;
        dut.int1.b1           = 0.125;
        dut.int1.c1           = 0.125;
        dut.int1.swing        = SWING;
        dut.int1.ota_offset   = offset;
        dut.int1.injection    = 0.0;
        dut.int1.cal_gain     = CAL_GAIN;
        dut.int1.cal_tau      = CAL_TAU;
        dut.int1.ktc_sigma    = 0.0;
        dut.int2.vref         = 0.6;
        dut.int2.a2           = 1.0;
        dut.int2.c2           = 0.25;
        dut.int2.swing        = SWING;
        dut.int2.injection    = 0.0;
        dut.int2.ktc_sigma    = 0.0;
        for (int k = 1; k <= 5; k++) begin
            dut.int1.inverse[k] = k == 1 ? 1.0 / GAIN : 0.0;
            dut.int2.inverse[k] = k == 1 ? 1.0 / GAIN : 0.0;
        end
        dut.cmp.offset        = trip;
        for (int i = 0; i < BITS; i++) dut.dac.weight[i] = LSB * RADIX ** i * (1.0 + mismatch * gauss());
        #1;
    endtask

    // ------------------------------------------------------------------------
    // expected codes
    // ------------------------------------------------------------------------
    function automatic real correction(input int word);
        real sum = 0.0;
        for (int i = 0; i < BITS; i++) sum += dut.dac.weight[i] * (word[i] ? 0.5 : -0.5);
        return sum;
    endfunction

    // offset that the comparator sees at a code, referred to OTA1's input
    function automatic real seen(input int word);
        return dut.int1.ota_offset + correction(word)
               - dut.cmp.offset / (CAL_GAIN * (1.0 - $exp(-(DECISION_WAIT - 0.5) * PERIOD / CAL_TAU)));
    endfunction

    // the search as specified: keep a bit unless its trial overshoots
    function automatic int search_code();
        int word = 0;
        for (int k = BITS - 1; k >= 0; k--) if (seen(word | (1 << k)) <= 0.0) word |= 1 << k;
        return word;
    endfunction

    // the code with the smallest residual of the sign that the search ends on
    function automatic int best_code();
        int best = -1;
        for (int word = 0; word < 2 ** BITS; word++)
            if (seen(word) <= 0.0 && (best < 0 || seen(word) > seen(best))) best = word;
        return best;
    endfunction

    function automatic real smallest_weight();
        real smallest = dut.dac.weight[0];
        for (int i = 1; i < BITS; i++) if (dut.dac.weight[i] < smallest) smallest = dut.dac.weight[i];
        return smallest;
    endfunction

    // ------------------------------------------------------------------------
    // reference sequence, edge by edge
    // ------------------------------------------------------------------------
    // Each controller edge after the release is checked against the sequence that the trim must follow,
    // with the comparator's output at that edge deciding the bit under trial.
    int         edge_count;
    logic [9:0] expected_code;
    logic       expected_cal, expected_eq, expected_reset, expected_done, watching = 1'b0;
    int         decisions_seen;

    task automatic expect_edge(input logic decision);
        int bit_index;
        edge_count++;
        if (edge_count == SETTLE_END) begin
            expected_code  = 10'h200;
            expected_reset = 1'b0;
        end
        if (edge_count == SETTLE_END + 1) expected_eq = 1'b0;
        if (edge_count >= FIRST_DECISION && edge_count <= LAST_DECISION
            && (edge_count - FIRST_DECISION) % DECISION_CLOCKS == 0) begin
            bit_index = BITS - 1 - (edge_count - FIRST_DECISION) / DECISION_CLOCKS;
            if (decision) expected_code[bit_index] = 1'b0;
            if (bit_index > 0) begin
                expected_code[bit_index - 1] = 1'b1;
                expected_eq                  = 1'b1;
            end else begin
                expected_cal   = 1'b0;
                expected_reset = 1'b1;
            end
            decisions_seen++;
        end else if (edge_count > FIRST_DECISION) begin
            expected_eq = 1'b0;
        end
        if (edge_count == TRIM_CLOCKS) begin
            expected_reset = 1'b0;
            expected_done  = 1'b1;
        end
    endtask

    always @(negedge clk) begin
        logic decision;
        if (watching && rst_n && !expected_done) begin
            decision = dut.d;
            expect_edge(decision);
            #10;
            check(code === expected_code, $sformatf("edge %0d: code %b, expected %b", edge_count, code, expected_code));
            check(dut.cal === expected_cal && dut.eq === expected_eq && dut.int_rst === expected_reset
                  && done === expected_done,
                  $sformatf("edge %0d: cal eq int_rst done %b%b%b%b, expected %b%b%b%b", edge_count, dut.cal,
                            dut.eq, dut.int_rst, done, expected_cal, expected_eq, expected_reset, expected_done));
            check(bs === 1'b0, $sformatf("edge %0d: BS is not held low during the trim", edge_count));
        end
    end

    task automatic start_reference();
        edge_count     = 0;
        decisions_seen = 0;
        expected_code  = 10'd0;
        expected_cal   = 1'b1;
        expected_eq    = 1'b1;
        expected_reset = 1'b1;
        expected_done  = 1'b0;
        watching       = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // reset
    // ------------------------------------------------------------------------
    // RST_N acts at once, wherever it falls in the clock.
    task automatic assert_reset(input real delay);
        #(delay) rst_n = 1'b0;
        watching = 1'b0;
        #10;
        check(code === 10'd0 && dut.cal === 1'b1 && dut.eq === 1'b1 && dut.int_rst === 1'b1
              && done === 1'b0 && bs === 1'b0, "outputs not at their reset values");
    endtask

    // ------------------------------------------------------------------------
    // one case
    // ------------------------------------------------------------------------
    task automatic run_case(input real offset, input real trip, input real mismatch, input real level,
                            input real release_delay = 100.0);
        int   expected, best, final_code, trim_clocks;
        logic expected_bs;
        real  lsb;

        cases++;
        set_model(offset, trip, mismatch);
        u = level * 0.6;

        @(negedge clk);
        assert_reset(1000.0);
        repeat (3) @(posedge clk);
        #(release_delay) rst_n = 1'b1;
        start_reference();

        // trim
        trim_clocks = 0;
        while (!done) begin
            @(negedge clk);
            trim_clocks++;
            #20;
            if (trim_clocks > TRIM_LIMIT) begin
                check(1'b0, "CAL_DONE not within 128 clocks");
                watching = 1'b0;
                return;
            end
        end
        watching = 1'b0;
        check(trim_clocks == TRIM_CLOCKS && decisions_seen == BITS,
              $sformatf("CAL_DONE after %0d clocks and %0d decisions", trim_clocks, decisions_seen));

        // final code
        final_code = code;
        expected   = search_code();
        best       = best_code();
        lsb        = smallest_weight();
        check(final_code == expected, $sformatf("code %0d, the search gives %0d", final_code, expected));
        if (seen(0) > 0.0) begin
            check(final_code == 0, $sformatf("code %0d for an offset below the range", final_code));
        end else if (seen(2 ** BITS - 1) <= 0.0) begin
            check(final_code == 2 ** BITS - 1, $sformatf("code %0d for an offset above the range", final_code));
        end else begin
            check(seen(final_code) <= 0.0 && seen(best) - seen(final_code) < lsb,
                  $sformatf("code %0d leaves %.3g uV, best code %0d %.3g uV", final_code,
                            1e6 * seen(final_code), best, 1e6 * seen(best)));
            if (best > 0 && best < 2 ** BITS - 1)
                check(final_code > 0 && final_code < 2 ** BITS - 1, $sformatf("code %0d at an end", final_code));
        end

        // conversion: BS is the comparator's decision read at the same falling edge
        repeat (CONVERSION_CLOCKS) begin
            @(negedge clk);
            expected_bs = dut.d;
            #10;
            check(bs === expected_bs, "BS is not the comparator's last decision");
            check(code == final_code && done === 1'b1 && dut.cal === 1'b0 && dut.eq === 1'b0
                  && dut.int_rst === 1'b0, "controller outputs moved in conversion");
        end
    endtask

    // A reset that falls inside the trim or the conversion must restart the whole sequence.
    task automatic interrupted_case(input int clocks_before, input real offset);
        cases++;
        set_model(offset, 0.0, 0.0);
        @(negedge clk);
        assert_reset(1000.0);
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (clocks_before) @(negedge clk);
        assert_reset(700.0);
        @(posedge clk);
        #300 rst_n = 1'b1;
        start_reference();
        repeat (TRIM_CLOCKS) @(negedge clk);
        #20;
        watching = 1'b0;
        check(done === 1'b1 && code == search_code(),
              $sformatf("after a reset at clock %0d: CAL_DONE %b, code %0d, expected %0d", clocks_before, done, code,
                        search_code()));
    endtask

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------
    real offsets [11] = '{0.0, 40e-6, -40e-6, 1e-3, -1e-3, 5e-3, -5e-3, 8e-3, -8e-3, 11e-3, -11e-3};
    real trips   [3]  = '{0.0, 10e-3, -30e-3};
    real target;

    initial begin
        for (int i = 0; i < $size(offsets); i++)
            for (int j = 0; j < $size(trips); j++)
                run_case(offsets[i], trips[j], 0.0, 0.25);

        // each bit kept as the only one, and each bit cleared below a run of kept ones
        for (int k = 0; k < BITS; k++) begin
            set_model(0.0, 0.0, 0.0);
            target = -correction(1 << k) - 0.3 * LSB;
            run_case(target, 0.0, 0.0, 0.1);
            check(code == (1 << k), $sformatf("bit %0d kept alone: code %0d", k, code));
            set_model(0.0, 0.0, 0.0);
            target = -correction((2 ** BITS - 1) >> k << k) + 0.3 * LSB;
            run_case(target, 0.0, 0.0, -0.1);
            check(code >> k == (1 << (BITS - k)) - 2, $sformatf("bit %0d cleared under kept bits: code %0d", k, code));
        end

        // mismatch draws with fixed seeds
        repeat (20) run_case(1.6e-3 * gauss(), 10e-3 * gauss(), 0.015, 0.3 * gauss());
        repeat (6)  run_case(3.2e-3 * gauss(), 20e-3 * gauss(), 0.03, 0.5);

        // beyond the DAC's range at either end
        run_case(14e-3, 0.0, 0.0, 0.0);
        run_case(-14e-3, 0.0, 0.0, 0.0);
        run_case(20e-3, 10e-3, 0.015, -0.5);
        run_case(-20e-3, -10e-3, 0.015, 0.5);

        // release close to either clock edge, and resets inside the trim and the conversion
        run_case(2e-3, 0.0, 0.0, 0.2, 1952.0);
        run_case(-2e-3, 0.0, 0.0, 0.2, 3905.0);
        interrupted_case(1, 3e-3);
        interrupted_case(9, -3e-3);
        interrupted_case(33, 6e-3);
        interrupted_case(71, -6e-3);
        interrupted_case(90, 1e-3);

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
