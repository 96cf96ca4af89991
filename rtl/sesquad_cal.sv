// SESQUAD calibration sequencer
`timescale 1ns/1ps

module sesquad_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       zero,
    output logic [5:0] code,
    output logic [5:0] trim,
    output logic       inj_en,
    output logic       inj_pol,
    output logic       s1,
    output logic       s3,
    output logic       sref,
    output logic       strobe,
    output logic       steer,
    output logic       cal,
    output logic       cal_done
);

    localparam logic [3:0] TRIM_FIRST_CLOCKS = 4'd13;
    localparam logic [3:0] TRIM_STEP_CLOCKS  = 4'd5;

    logic       gate_open;
    logic       gated_clk;
    logic [1:0] reset_sync;
    logic       run_rst_n;
    logic       trimming;
    logic [3:0] trim_count;
    logic [5:0] trim_bit;
    logic       trim_end;
    logic [5:0] trim_kept;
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

    // Steer the photodiode away while calibrating or zeroing
    // zero needs no clock, because the clock is stopped after calibration and
    // the steering switches are static.
    assign steer = !cal_done || zero;

    // Decide each trim step
    // The first step reads the sign of the offset with the trim at zero and
    // points the trim against it. Each magnitude bit is then kept while the
    // residual keeps that sign.
    assign trim_end  = trimming && trim_count == 4'd1;
    assign trim_kept = trim_bit[5] ? {cmp, 5'b00000}
                     : (cmp == trim[5]) ? trim : trim & ~trim_bit;

    // Decode period boundary and vote
    assign next_phase = phase + 2'd1;
    assign period_end = inj_en && phase == 2'd3;
    assign keep_bit   = !(first_vote && cmp);
    assign finishing  = period_end && !first_settle && period_count == 2'd3
                        && trial_bit[0];

    // Trim the offset, then step phases, samples and the f0 search
    // The phase rests at 3 through the trim, so the first clock after it starts
    // a period with the injector high and s1 tracking.
    always_ff @(posedge gated_clk or negedge run_rst_n)
        if (!run_rst_n) begin
            trimming     <= 1'b1;
            trim_count   <= TRIM_FIRST_CLOCKS;
            trim_bit     <= 6'b100000;
            trim         <= 6'b000000;
            phase        <= 2'd3;
            code         <= 6'd32;
            trial_bit    <= 6'b100000;
            first_settle <= 1'b1;
            period_count <= 2'd0;
            first_vote   <= 1'b0;
            inj_en       <= 1'b0;
            inj_pol      <= 1'b0;
            s1           <= 1'b1;
            s3           <= 1'b0;
            sref         <= 1'b1;
            cal          <= 1'b1;
            cal_done     <= 1'b0;
        end else if (trimming) begin
            trim_count <= trim_end ? TRIM_STEP_CLOCKS : trim_count - 4'd1;
            s1         <= trim_end ? !trim_bit[0] : trim_count != 4'd2;
            sref       <= trim_end ? !trim_bit[0] : trim_count != 4'd2;

            if (trim_end) begin
                trim     <= trim_kept | (trim_bit >> 1);
                trim_bit <= trim_bit >> 1;
                trimming <= !trim_bit[0];
            end
        end else if (finishing) begin
            code     <= keep_bit ? code : code & ~trial_bit;
            inj_en   <= 1'b0;
            s1       <= 1'b0;
            s3       <= 1'b0;
            cal      <= 1'b0;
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

    // Strobe the latch for the second half of a decision clock
    // strobe_arm and strobe_seen change on opposite clock edges, so their AND
    // has a single changing input at every edge and stays free of glitches.
    always_ff @(negedge gated_clk or negedge run_rst_n)
        if (!run_rst_n)
            strobe_arm <= 1'b0;
        else
            strobe_arm <= (period_end || trim_end) && !cal_done;

    always_ff @(posedge gated_clk or negedge run_rst_n)
        if (!run_rst_n)
            strobe_seen <= 1'b0;
        else
            strobe_seen <= strobe_arm;

    assign strobe = strobe_arm && !strobe_seen;

endmodule
