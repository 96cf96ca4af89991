// Calibration sequencer testbench
`timescale 1ns/1ps

module tb_sesquad_cal;

    localparam real CLOCK_PERIOD = 250.0;
    localparam real DONE_LIMIT   = 40000.0;
    localparam real DONE_EARLY   = 36250.0;
    localparam real DONE_LATE    = 37750.0;
    localparam real SETTLE_TIME  = 2000.0;
    localparam real TRIM_SETTLE  = 1000.0;
    localparam real TRIM_TIME    = 9500.0;
    localparam real RESOLVE_TIME = 20.0;
    localparam real QUIET_TIME   = 10000.0;
    localparam int  PERIODS      = 27;
    localparam int  TRIM_STEPS   = 6;

    typedef enum {CLEAN, ONE_FIRST, ZERO_FIRST, NOISY} vote_mode_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'bx;
    logic       zero = 1'b0;
    logic [5:0] code;
    logic [5:0] trim;
    logic       inj_en, inj_pol, s1, s3, sref, strobe, steer, cal, cal_done;
    wire [20:0] outputs = {cal_done, cal, steer, strobe, sref, s3, s1, inj_pol, inj_en,
                           trim, code};
    wire [20:0] reset_state = {1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 2'b00, 6'b000000, 6'd32};

    int         targets[11] = '{0, 1, 2, 25, 31, 32, 33, 42, 61, 62, 63};
    real        offsets[11] = '{0.0, 0.5, -0.5, 14.6, -14.6, 29.2, -29.2, 40.0, -40.0, 7.8, -24.4};
    int         target;
    real        offset;
    vote_mode_t mode;
    bit         tie_state;
    bit         decision;
    bit         checking = 1'b0;
    bit         done_seen = 1'b0;
    int         failures = 0;
    int         unknown_outputs = 0;
    int         cases = 0;
    int         strobes;
    int         late_toggles;
    int         late_clocks;
    int unsigned seed = 32'd1968;
    real        release_time;
    real        done_time;
    real        code_time;
    real        trim_time;
    real        pol_rise, pol_fall, s1_rise, s3_rise, strobe_rise;

    sesquad_cal dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Model the filter, latch and SR stage
    // The decision is unknown until the filter has settled for two periods after
    // a code change, and while the latch resolves, so a vote taken at the wrong
    // time shows up as an unknown code.
    // The trim model takes the offset in trim steps; trim[4] pulls the
    // residual down, and the rload node sits above vref for a positive one.
    always @(code) code_time = $realtime;
    always @(trim) trim_time = $realtime;

    always @(posedge strobe) begin
        cmp = 1'bx;
        #(RESOLVE_TIME);
        if (!inj_en) begin
            if ($realtime - trim_time < TRIM_SETTLE)
                cmp = 1'bx;
            else
                cmp = offset - (trim[5] ? 1.0 : -1.0) * trim[4:0] > 0.0;
        end else if ($realtime - code_time < SETTLE_TIME) begin
            cmp = 1'bx;
        end else begin
            case (mode)
                CLEAN: decision = code > target;
                ONE_FIRST, ZERO_FIRST: begin
                    tie_state = !tie_state;
                    decision  = tie_state;
                end
                NOISY:
                    if (code == target + 1)
                        decision = $urandom(seed) % 2;
                    else
                        decision = code > target;
            endcase
            cmp = decision;
        end
    end

    // Flag unknown outputs
    always @(clk or outputs)
        if (checking && ^outputs === 1'bx) begin
            unknown_outputs++;
            $display("  unknown output %b at %0.3f us", outputs, $realtime / 1000.0);
        end

    // Check the two-flop reset synchroniser and the trim's length
    always @(posedge inj_en)
        if ($realtime - release_time <= 2 * CLOCK_PERIOD + TRIM_TIME
            || $realtime - release_time > 3 * CLOCK_PERIOD + TRIM_TIME) begin
            failures++;
            $display("  FAIL: inj_en rose %0.3f ns after reset release",
                     $realtime - release_time);
        end

    // Record pulse edges
    always @(posedge inj_pol) pol_rise = $realtime;
    always @(negedge inj_pol) if (rst_n) check_width("inj_pol", pol_rise, 500.0);
    always @(negedge inj_pol) pol_fall = $realtime;
    always @(posedge s1) s1_rise = $realtime;
    always @(posedge s3) s3_rise = $realtime;

    // Check the trim's sampling
    // sref follows s1 through the trim and stays low in the f0 search.
    always @(negedge clk)
        if (checking && rst_n && !cal_done && sref !== (inj_en ? 1'b0 : s1)) begin
            failures++;
            $display("  FAIL: sref=%b with s1=%b inj_en=%b", sref, s1, inj_en);
        end

    always @(negedge s1)
        if (rst_n && !inj_en && $realtime - release_time > 4000.0)
            check_width("s1 in a trim step", s1_rise, 1000.0);

    always @(negedge s1)
        if (rst_n && inj_en) begin
            check_width("s1", s1_rise, 250.0);
            check_width("s1 after inj_pol rise", pol_rise, 250.0);
        end

    always @(negedge s3)
        if (rst_n) begin
            check_width("s3", s3_rise, 250.0);
            check_width("s3 after inj_pol fall", pol_fall, 250.0);
        end

    always @(posedge strobe) begin
        strobe_rise = $realtime;
        strobes++;
        if (clk !== 1'b0) begin
            failures++;
            $display("  FAIL: strobe rose with clk=%b", clk);
        end
        if (!inj_en) begin
            if (!steer || !cal || s1 || s3 || sref) begin
                failures++;
                $display("  FAIL: trim strobe with steer=%b cal=%b s1=%b s3=%b sref=%b",
                         steer, cal, s1, s3, sref);
            end
            if ($realtime - trim_time < 1125.0 - 0.01) begin
                failures++;
                $display("  FAIL: trim changed %0.3f ns before the strobe",
                         $realtime - trim_time);
            end
        end else begin
        check_width("strobe after inj_pol fall", pol_fall, 375.0);
        if (!steer || !cal || !inj_en || inj_pol || s1 || s3 || sref) begin
            failures++;
            $display("  FAIL: strobe with steer=%b inj_en=%b inj_pol=%b s1=%b s3=%b",
                     steer, inj_en, inj_pol, s1, s3);
        end
        if ($realtime - code_time < 875.0 - 0.01) begin
            failures++;
            $display("  FAIL: code changed %0.3f ns before the strobe",
                     $realtime - code_time);
        end
        end
    end

    always @(negedge strobe)
        if (rst_n) check_width("strobe", strobe_rise, 125.0);

    // Count activity after calibration
    always @(posedge cal_done) begin
        done_time = $realtime;
        #1 done_seen = 1'b1;
    end

    always @(outputs) if (done_seen) late_toggles++;
    always @(posedge dut.gated_clk) if (done_seen) late_clocks++;

    task automatic check_width(input string what, input real start, input real expected);
        real width = $realtime - start;
        if (width < expected - 0.01 || width > expected + 0.01) begin
            failures++;
            $display("  FAIL: %s lasted %0.3f ns, expected %0.3f ns", what, width, expected);
        end
    endtask

    // Assert reset and check the reset state
    task automatic assert_reset(input real at);
        #(at - $realtime);
        rst_n     = 1'b0;
        done_seen = 1'b0;
        #1;
        checking = 1'b1;
        if (^outputs === 1'bx) begin
            unknown_outputs++;
            $display("  unknown output %b right after reset", outputs);
        end else if (outputs !== reset_state) begin
            failures++;
            $display("  FAIL: reset state %b", outputs);
        end
    endtask

    task automatic release_reset(input real at);
        #(at - $realtime);
        rst_n        = 1'b1;
        release_time = $realtime;
        code_time    = $realtime;
        tie_state    = mode == ZERO_FIRST;
        trim_time    = $realtime;
        strobes      = 0;
        late_toggles = 0;
        late_clocks  = 0;
    endtask

    // Wait for cal_done and check the frozen state
    task automatic finish_case(input int lowest, input int highest);
        real limit = release_time + DONE_LIMIT + 5000.0;
        real elapsed;
        logic [5:0] expected_trim;
        logic [20:0] frozen;

        int magnitude;

        if (offset > 0.0)
            magnitude = $rtoi($ceil(offset)) - 1;
        else
            magnitude = $rtoi($floor(-offset));
        expected_trim = {offset > 0.0, magnitude > 31 ? 5'd31 : 5'(magnitude)};
        while (!cal_done && $realtime < limit) #50;

        if (!cal_done) begin
            failures++;
            $display("  FAIL: cal_done never rose");
            return;
        end

        // Toggle the latch output, which must no longer reach the code
        repeat (10) begin
            #(QUIET_TIME / 10);
            cmp = !cmp;
        end

        elapsed = done_time - release_time;
        if (elapsed >= DONE_LIMIT || elapsed < DONE_EARLY || elapsed > DONE_LATE) begin
            failures++;
            $display("  FAIL: cal_done at %0.3f us", elapsed / 1000.0);
        end
        if (^code === 1'bx || code < lowest || code > highest) begin
            failures++;
            $display("  FAIL: code %0d, expected %0d to %0d", code, lowest, highest);
        end
        if (trim !== expected_trim) begin
            failures++;
            $display("  FAIL: trim %b for an offset of %0.1f steps, expected %b",
                     trim, offset, expected_trim);
        end
        if ({inj_en, s1, s3, sref, strobe, steer, cal, cal_done} !== 8'b00000001) begin
            failures++;
            $display("  FAIL: frozen state %b", outputs);
        end
        if (strobes != PERIODS + TRIM_STEPS) begin
            failures++;
            $display("  FAIL: %0d strobes, expected %0d", strobes, PERIODS + TRIM_STEPS);
        end
        if (late_toggles != 0 || late_clocks != 0) begin
            failures++;
            $display("  FAIL: %0d output changes and %0d clocks after cal_done",
                     late_toggles, late_clocks);
        end

        // Read zero with the clock stopped
        // Only steer may move, and it must follow zero both ways.
        frozen = outputs;
        zero = 1'b1;
        #(100.0);
        if (outputs !== (frozen | 21'h40000)) begin
            failures++;
            $display("  FAIL: zero read gave %b from %b", outputs, frozen);
        end
        zero = 1'b0;
        #(100.0);
        if (outputs !== frozen) begin
            failures++;
            $display("  FAIL: zero released to %b from %b", outputs, frozen);
        end

        $display("case %0d: target %0d, %0s votes, offset %0.1f, code %0d, trim %b, done %0.3f us after release",
                 cases, target, mode.name(), offset, code, trim, elapsed / 1000.0);
        cases++;
    endtask

    task automatic run_case(input int new_target, input vote_mode_t new_mode,
                            input real new_offset, input int lowest, input int highest);
        target = new_target;
        mode   = new_mode;
        offset = new_offset;
        assert_reset($realtime + 613.0);
        release_reset($realtime + 1137.3);
        finish_case(lowest, highest);
    endtask

    initial begin
        rst_n = 1'bx;
        target = 0;
        mode = CLEAN;
        #3;

        // Search for each target
        foreach (targets[i])
            run_case(targets[i], CLEAN, offsets[i], targets[i], targets[i]);

        // Keep every bit when the two votes disagree
        // Alternate from both starting values, so that a sequencer heeding
        // only one of the two votes misses its code in one of these runs.
        run_case(0, ONE_FIRST, 2.2, 63, 63);
        run_case(0, ZERO_FIRST, -2.2, 63, 63);

        // Land on either side of a noisy decision
        run_case(0, NOISY, 1.5, 0, 1);
        run_case(25, NOISY, -1.5, 25, 26);
        run_case(62, NOISY, 9.9, 62, 63);

        // Restart from a reset asserted halfway
        target = 17;
        mode   = CLEAN;
        offset = -5.6;
        assert_reset($realtime + 500.0);
        release_reset($realtime + 800.0);
        assert_reset($realtime + 12345.6);
        release_reset($realtime + 431.0);
        finish_case(17, 17);

        // Restart from a reset asserted during a zero read and during the trim
        // Reset must take the steering back and clear the trim.
        zero = 1'b1;
        #(500.0);
        assert_reset($realtime + 100.0);
        zero = 1'b0;
        target = 40;
        offset = 6.6;
        release_reset($realtime + 900.0);
        assert_reset($realtime + 4321.0);
        release_reset($realtime + 777.0);
        finish_case(40, 40);

        // Hold reset for a while with the clock running
        assert_reset($realtime + 700.0);
        #(5000.0);
        if (outputs !== reset_state) begin
            failures++;
            $display("  FAIL: state %b after a long reset", outputs);
        end

        $display("SUMMARY cases=%0d failures=%0d unknown_outputs=%0d",
                 cases, failures, unknown_outputs);
        $finish;
    end

endmodule
