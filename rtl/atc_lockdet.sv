// Lock and loss-of-lock detection from the filter's phase, the ADC, the fine code and the watchdogs.
`timescale 1ps/1fs

module atc_lockdet #(
    parameter int LOCK_BOUND  = 64,     // 1/256 cycle, on the 16-period mean
    parameter int LOCK_CYCLES = 64,     // a whole number of 16-period windows
    parameter int LOSS_BOUND  = 1024,   // 1/256 cycle, on each period
    parameter int RAIL_CYCLES = 16      // periods running at a rail with no band left
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               run,
    input  logic signed [23:0] phase,       // 8 fraction bits
    input  logic               end_code,
    input  logic               fine_rail,
    input  logic               band_left,
    input  logic               ref_lost,    // reference watchdog, synchronised
    input  logic               div_stopped, // divider check in the reference domain
    input  logic               unpaired,    // pairing check: not one divider edge in this period
    input  logic               clear_lost,  // software or a command
    output logic               lock,
    output logic               loss,        // one cycle: lock lost by a cause judged in lock
    output logic               lost,        // sticky until clear_lost
    output logic        [2:0]  cause
);

    localparam int MEAN_CYCLES = 16;
    localparam int WINDOWS     = LOCK_CYCLES / MEAN_CYCLES;
    localparam int SUM_W       = 24 + $clog2(MEAN_CYCLES) + 1;
    localparam int WIN_W       = $clog2(WINDOWS + 1);

    localparam logic signed [SUM_W-1:0] SUM_LIMIT  = SUM_W'(LOCK_BOUND * MEAN_CYCLES);
    localparam logic signed [23:0]      LOSS_LIMIT = 24'(LOSS_BOUND);

    localparam logic [2:0] CAUSE_NONE      = 3'd0;
    localparam logic [2:0] CAUSE_END_CODE  = 3'd1;
    localparam logic [2:0] CAUSE_PHASE     = 3'd2;
    localparam logic [2:0] CAUSE_RAIL      = 3'd3;
    localparam logic [2:0] CAUSE_REFERENCE = 3'd4;
    localparam logic [2:0] CAUSE_DIVIDER   = 3'd5;
    localparam logic [2:0] CAUSE_PAIRING   = 3'd6;
    localparam int         RW              = $clog2(RAIL_CYCLES + 1);

    logic                    beyond_loss, end_code_last, window_end, window_inside;
    logic signed [SUM_W-1:0] sum, sum_next;
    logic [3:0]              periods;   // periods in the window so far
    logic [WIN_W-1:0]        windows;   // consecutive windows with the mean inside LOCK_BOUND
    logic [RW-1:0]           railed;    // periods in lock at a rail with no band left
    logic                    at_rail;

    assign beyond_loss   = phase > LOSS_LIMIT || phase < -LOSS_LIMIT;
    assign sum_next      = sum + SUM_W'(phase);
    assign window_end    = periods == 4'(MEAN_CYCLES - 1);
    assign window_inside = sum_next <= SUM_LIMIT && sum_next >= -SUM_LIMIT;
    assign at_rail       = fine_rail && !band_left;

    // Loss is judged only in lock, because the phase may exceed LOSS_BOUND and the
    // ADC may clip while the loop acquires. The watchdogs count at any time the loop
    // is closed. After a loss the detector looks for lock again from an empty window,
    // and lost stays set for software. End codes twice running empty the window count,
    // because the filter then holds its phase and a held phase is no settled one.
    // The rail counts as a loss only after RAIL_CYCLES periods in a row, because a settled
    // code a few LSBs from the rail of band 0 or 63 touches it with the proportional ripple.
    // An unpaired period is named before the end codes it brings.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lock          <= 1'b0;
            loss          <= 1'b0;
            lost          <= 1'b0;
            cause         <= CAUSE_NONE;
            sum           <= '0;
            periods       <= '0;
            windows       <= '0;
            railed        <= '0;
            end_code_last <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!lock || !at_rail)
                railed <= '0;
            else if (railed != RW'(RAIL_CYCLES))
                railed <= railed + 1'b1;

            if (clear_lost) begin
                lost  <= 1'b0;
                cause <= CAUSE_NONE;
            end

            if (ref_lost || div_stopped) begin
                lock          <= 1'b0;
                lost          <= 1'b1;
                cause         <= ref_lost ? CAUSE_REFERENCE : CAUSE_DIVIDER;
                sum           <= '0;
                periods       <= '0;
                windows       <= '0;
                end_code_last <= 1'b0;
            end else if (!run) begin
                lock          <= 1'b0;
                sum           <= '0;
                periods       <= '0;
                windows       <= '0;
                end_code_last <= 1'b0;
            end else begin
                end_code_last <= end_code;

                if (lock) begin
                    if (unpaired) begin
                        lock  <= 1'b0;
                        loss  <= 1'b1;
                        lost  <= 1'b1;
                        cause <= CAUSE_PAIRING;
                    end else if (end_code && end_code_last) begin
                        lock  <= 1'b0;
                        loss  <= 1'b1;
                        lost  <= 1'b1;
                        cause <= CAUSE_END_CODE;
                    end else if (beyond_loss) begin
                        lock  <= 1'b0;
                        loss  <= 1'b1;
                        lost  <= 1'b1;
                        cause <= CAUSE_PHASE;
                    end else if (at_rail && railed == RW'(RAIL_CYCLES - 1)) begin
                        lock  <= 1'b0;
                        loss  <= 1'b1;
                        lost  <= 1'b1;
                        cause <= CAUSE_RAIL;
                    end
                    sum     <= '0;
                    periods <= '0;
                    windows <= '0;
                end else if (end_code && end_code_last) begin
                    sum     <= '0;
                    periods <= '0;
                    windows <= '0;
                end else if (window_end) begin
                    sum     <= '0;
                    periods <= '0;
                    if (!window_inside)
                        windows <= '0;
                    else if (windows == WIN_W'(WINDOWS - 1)) begin
                        windows <= WIN_W'(WINDOWS);
                        lock    <= 1'b1;
                    end else
                        windows <= windows + 1'b1;
                end else begin
                    sum     <= sum_next;
                    periods <= periods + 4'd1;
                end
            end
        end
    end

endmodule
