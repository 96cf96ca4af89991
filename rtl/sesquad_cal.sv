// SESQUAD calibration sequencer
`timescale 1ns/1ps

module sesquad_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       inj_en,
    output logic       inj_pol,
    output logic       s1,
    output logic       s3,
    output logic       strobe,
    output logic       steer,
    output logic       cal_done
);

    logic       gate_open;
    logic       gated_clk;
    logic [1:0] reset_sync;
    logic       run_rst_n;
    logic [1:0] phase;
    logic [1:0] next_phase;
    logic       first_settle;
    logic [1:0] period_count;
    logic [5:0] trial_bit;
    logic       first_vote;
    logic       period_end;
    logic       finishing;
    logic       keep_bit;
    logic       strobe_arm;
    logic       strobe_seen;

    // Gate the clock after calibration
    // The latch is transparent only while clk is low, so the gate can open or
    // close only between pulses and the gated clock never carries a runt.
    always_latch
        if (!clk)
            gate_open = !cal_done;

    assign gated_clk = clk & gate_open;

    // Synchronise reset release
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run_rst_n = reset_sync[1];

    // Decode period boundary and vote
    assign next_phase = phase + 2'd1;
    assign period_end = inj_en && phase == 2'd3;
    assign keep_bit   = !(first_vote && cmp);
    assign finishing  = period_end && !first_settle && period_count == 2'd3
                        && trial_bit[0];

    // Step phases, samples and the search
    // The phase resets to 3, so the first clock after release starts a period
    // with the injector high and s1 tracking.
    always_ff @(posedge gated_clk or negedge run_rst_n)
        if (!run_rst_n) begin
            phase        <= 2'd3;
            code         <= 6'd32;
            trial_bit    <= 6'b100000;
            first_settle <= 1'b1;
            period_count <= 2'd0;
            first_vote   <= 1'b0;
            inj_en       <= 1'b0;
            inj_pol      <= 1'b0;
            s1           <= 1'b0;
            s3           <= 1'b0;
            steer        <= 1'b1;
            cal_done     <= 1'b0;
        end else if (finishing) begin
            code     <= keep_bit ? code : code & ~trial_bit;
            inj_en   <= 1'b0;
            s1       <= 1'b0;
            s3       <= 1'b0;
            steer    <= 1'b0;
            cal_done <= 1'b1;
        end else if (!cal_done) begin
            phase   <= next_phase;
            inj_en  <= 1'b1;
            inj_pol <= !next_phase[1];
            s1      <= next_phase == 2'd0;
            s3      <= next_phase == 2'd2;

            if (period_end) begin
                period_count <= period_count + 2'd1;

                if (first_settle && period_count == 2'd2) begin
                    first_settle <= 1'b0;
                    period_count <= 2'd0;
                end

                if (!first_settle && period_count == 2'd2)
                    first_vote <= cmp;

                if (!first_settle && period_count == 2'd3) begin
                    code      <= (keep_bit ? code : code & ~trial_bit)
                                 | (trial_bit >> 1);
                    trial_bit <= trial_bit >> 1;
                end
            end
        end

    // Strobe the latch for the second half of phase 3
    // strobe_arm and strobe_seen change on opposite clock edges, so their AND
    // has a single changing input at every edge and stays free of glitches.
    always_ff @(negedge gated_clk or negedge run_rst_n)
        if (!run_rst_n)
            strobe_arm <= 1'b0;
        else
            strobe_arm <= period_end && !cal_done;

    always_ff @(posedge gated_clk or negedge run_rst_n)
        if (!run_rst_n)
            strobe_seen <= 1'b0;
        else
            strobe_seen <= strobe_arm;

    assign strobe = strobe_arm && !strobe_seen;

endmodule
