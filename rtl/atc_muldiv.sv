// Rounded signed quotient a * b / c, one quotient bit a reference cycle.
`timescale 1ps/1fs

module atc_muldiv #(
    parameter int AW = 25,  // a, signed
    parameter int BW = 26,  // b, unsigned
    parameter int CW = 26,  // c, unsigned, nonzero
    parameter int QW = 25   // quotient, signed, saturating
) (
    input  logic                 clk_ref,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic signed [AW-1:0] a,
    input  logic        [BW-1:0] b,
    input  logic        [CW-1:0] c,
    output logic                 busy,
    output logic                 done,  // one cycle, q valid from here until the next start
    output logic signed [QW-1:0] q
);

    localparam int PW = AW + BW;
    localparam int SW = $clog2(PW + 1);

    localparam logic [PW-1:0] Q_MAX = PW'({1'b0, {(QW-1){1'b1}}});

    logic [PW-1:0] dividend;
    logic [CW:0]   remainder;
    logic [CW-1:0] divisor;
    logic [SW-1:0] steps;
    logic          negative;

    // OPERANDS
    // The product is rounded half away from zero by adding c / 2 before the division.
    logic [AW-1:0] magnitude;
    logic [PW-1:0] product;

    assign magnitude = a < 0 ? AW'(-a) : AW'(a);
    assign product   = PW'(magnitude) * PW'(b) + PW'(c >> 1);

    // RESTORING DIVISION
    logic [CW:0] shifted;
    logic        fits;

    assign shifted = {remainder[CW-1:0], dividend[PW-1]};
    assign fits    = shifted >= {1'b0, divisor};

    // RESULT
    logic [PW-1:0] limited;

    assign limited = dividend > Q_MAX ? Q_MAX : dividend;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            dividend  <= '0;
            remainder <= '0;
            divisor   <= '0;
            steps     <= '0;
            negative  <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            q         <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                dividend  <= product;
                remainder <= '0;
                divisor   <= c;
                steps     <= SW'(PW);
                negative  <= a < 0;
                busy      <= 1'b1;
            end else if (busy) begin
                if (steps != 0) begin
                    dividend  <= {dividend[PW-2:0], fits};
                    remainder <= fits ? shifted - {1'b0, divisor} : shifted;
                    steps     <= steps - SW'(1);
                end else begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    q    <= negative ? -QW'(limited) : QW'(limited);
                end
            end
        end
    end

endmodule
