// QNC differentiator, -(e_hat[n] - e_hat[n-1]), on the reference clock.
`timescale 1ps/1fs

module atc_qnc (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               run,        // FDC on, same enable as the accumulator
    input  logic               hold,       // FDC restarting
    input  logic               qnc_en,
    input  logic signed [2:0]  e_hat,      // live, quarters of a level
    output logic signed [3:0]  correction  // quarters, -3..3, for this edge
);

    logic signed [2:0] e_prev;

    // e_hat[0] is taken as zero. It only offsets the phase by a constant, which
    // the integrator removes. While the FDC restarts, each estimate is kept as the last
    // one, so the first period after it differences two samples of the new start and not
    // one from before the loss, which would kick the fine code by up to 3/4 cycle.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            e_prev <= '0;
        else if (run || hold)
            e_prev <= e_hat;
    end

    assign correction = qnc_en ? 4'(e_prev) - 4'(e_hat) : 4'sd0;

endmodule
