// Calibration sequencer testbench
`timescale 1ns/1ps

module tb_sesquad_cal;

    localparam real CLOCK_PERIOD = 250.0;
    localparam real DONE_LIMIT   = 40000.0;
    localparam real QUIET_TIME   = 10000.0;
    localparam int  PERIODS      = 27;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       inj_en, inj_pol, s1, s3, strobe, steer, cal_done;
    wire [12:0] outputs = {cal_done, steer, strobe, s3, s1, inj_pol, inj_en, code};

    int  targets[11] = '{0, 1, 2, 25, 31, 32, 33, 42, 61, 62, 63};
    int  target;
    bit  tie_mode;
    bit  running = 1'b0;
    bit  done_seen = 1'b0;
    int  failures = 0;
    int  unknown_outputs = 0;
    int  cases = 0;
    int  strobes;
    int  late_toggles;
    int  late_clocks;
    real release_time;
    real done_time;
    real pol_rise, pol_fall, s1_rise, s3_rise, strobe_rise;

    sesquad_cal dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Model the latch and its SR stage
    always @(posedge strobe)
        cmp <= tie_mode ? !cmp : code > target;

    // Flag unknown outputs
    always @(posedge clk or negedge clk)
        if (running && ^outputs === 1'bx) begin
            unknown_outputs++;
            $display("  unknown output %b at %0.3f us", outputs, $realtime / 1000.0);
        end

    // Record pulse edges
    always @(posedge inj_pol) pol_rise = $realtime;
    always @(negedge inj_pol) if (rst_n) check_width("inj_pol", pol_rise, 500.0);
    always @(negedge inj_pol) pol_fall = $realtime;
    always @(posedge s1) s1_rise = $realtime;
    always @(posedge s3) s3_rise = $realtime;

    always @(negedge s1)
        if (rst_n) begin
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
        check_width("strobe after inj_pol fall", pol_fall, 375.0);
        if (!steer || !inj_en || inj_pol || s1 || s3) begin
            failures++;
            $display("  FAIL: strobe with steer=%b inj_en=%b inj_pol=%b s1=%b s3=%b",
                     steer, inj_en, inj_pol, s1, s3);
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
        running   = 1'b0;
        rst_n     = 1'b0;
        done_seen = 1'b0;
        #1;
        if (^outputs === 1'bx) begin
            unknown_outputs++;
            $display("  unknown output %b right after reset", outputs);
        end else if (outputs !== {1'b0, 1'b1, 5'b00000, 6'd32}) begin
            failures++;
            $display("  FAIL: reset state %b", outputs);
        end
    endtask

    task automatic release_reset(input real at);
        #(at - $realtime);
        rst_n        = 1'b1;
        release_time = $realtime;
        running      = 1'b1;
        strobes      = 0;
        late_toggles = 0;
        late_clocks  = 0;
    endtask

    // Wait for cal_done and check the frozen state
    task automatic finish_case(input int expected);
        real limit = release_time + DONE_LIMIT + 5000.0;
        while (!cal_done && $realtime < limit) #50;

        if (!cal_done) begin
            failures++;
            $display("  FAIL: cal_done never rose");
            return;
        end

        #(QUIET_TIME);
        if (done_time - release_time >= DONE_LIMIT) begin
            failures++;
            $display("  FAIL: cal_done at %0.3f us", (done_time - release_time) / 1000.0);
        end
        if (code !== expected) begin
            failures++;
            $display("  FAIL: code %0d, expected %0d", code, expected);
        end
        if ({inj_en, s1, s3, strobe, steer} !== 5'b0) begin
            failures++;
            $display("  FAIL: frozen state %b", outputs);
        end
        if (strobes != PERIODS) begin
            failures++;
            $display("  FAIL: %0d strobes, expected %0d", strobes, PERIODS);
        end
        if (late_toggles != 0 || late_clocks != 0) begin
            failures++;
            $display("  FAIL: %0d output changes and %0d clocks after cal_done",
                     late_toggles, late_clocks);
        end
        $display("case %0d: target %0d, %0s, code %0d, done %0.3f us after release",
                 cases, target, tie_mode ? "tied votes" : "clean votes", code,
                 (done_time - release_time) / 1000.0);
        cases++;
    endtask

    task automatic run_case(input int new_target, input int expected, input bit ties);
        target   = new_target;
        tie_mode = ties;
        assert_reset($realtime + 613.0);
        release_reset($realtime + 1137.3);
        finish_case(expected);
    endtask

    initial begin
        rst_n = 1'bx;
        #3;

        // Run the search against each target
        foreach (targets[i])
            run_case(targets[i], targets[i], 1'b0);

        // Keep every bit on tied votes
        run_case(0, 63, 1'b1);

        // Restart from a reset asserted halfway
        target   = 17;
        tie_mode = 1'b0;
        assert_reset($realtime + 500.0);
        release_reset($realtime + 800.0);
        assert_reset($realtime + 12345.6);
        release_reset($realtime + 431.0);
        finish_case(17);

        $display("SUMMARY cases=%0d failures=%0d unknown_outputs=%0d",
                 cases, failures, unknown_outputs);
        $finish;
    end

endmodule
