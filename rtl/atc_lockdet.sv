// Lock and loss-of-lock detection from the filter's phase, the ADC and the fine code.
`timescale 1ps/1fs

module atc_lockdet #(
    parameter int LOCK_BOUND  = 64,     // 1/256 cycle
    parameter int LOCK_CYCLES = 64,
    parameter int LOSS_BOUND  = 1024    // 1/256 cycle
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               run,
    input  logic signed [23:0] phase,       // 8 fraction bits
    input  logic               end_code,
    input  logic               fine_rail,
    input  logic               band_left,
    output logic               lock,
    output logic               lost,
    output logic        [1:0]  cause
);

    localparam int CNT_W = $clog2(LOCK_CYCLES + 1);

    localparam logic signed [23:0] LOCK_LIMIT = 24'(LOCK_BOUND);
    localparam logic signed [23:0] LOSS_LIMIT = 24'(LOSS_BOUND);

    localparam logic [1:0] CAUSE_NONE     = 2'd0;
    localparam logic [1:0] CAUSE_END_CODE = 2'd1;
    localparam logic [1:0] CAUSE_PHASE    = 2'd2;
    localparam logic [1:0] CAUSE_RAIL     = 2'd3;

    logic             inside_lock, beyond_loss, end_code_last;
    logic [CNT_W-1:0] settled;   // consecutive periods inside LOCK_BOUND

    assign inside_lock = phase <= LOCK_LIMIT && phase >= -LOCK_LIMIT;
    assign beyond_loss = phase > LOSS_LIMIT || phase < -LOSS_LIMIT;

    // Loss is judged only once lock has been reached, because the phase may
    // exceed LOSS_BOUND and the ADC may clip while the loop acquires. Lock then
    // holds while the phase stays within LOSS_BOUND.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lock          <= 1'b0;
            lost          <= 1'b0;
            cause         <= CAUSE_NONE;
            settled       <= '0;
            end_code_last <= 1'b0;
        end else if (!run) begin
            lock          <= 1'b0;
            lost          <= 1'b0;
            cause         <= CAUSE_NONE;
            settled       <= '0;
            end_code_last <= 1'b0;
        end else begin
            end_code_last <= end_code;

            if (lock) begin
                if (end_code && end_code_last) begin
                    lock  <= 1'b0;
                    lost  <= 1'b1;
                    cause <= CAUSE_END_CODE;
                end else if (beyond_loss) begin
                    lock  <= 1'b0;
                    lost  <= 1'b1;
                    cause <= CAUSE_PHASE;
                end else if (fine_rail && !band_left) begin
                    lock  <= 1'b0;
                    lost  <= 1'b1;
                    cause <= CAUSE_RAIL;
                end
            end else if (!lost) begin
                if (!inside_lock)
                    settled <= '0;
                else if (settled == CNT_W'(LOCK_CYCLES - 1)) begin
                    settled <= CNT_W'(LOCK_CYCLES);
                    lock    <= 1'b1;
                end else
                    settled <= settled + 1'b1;
            end
        end
    end

endmodule
