// Loop gains kp and ki in inverse proportion to the measured KDCO.
`timescale 1ps/1fs

module atc_gainnorm #(
    parameter int KP_NUM = 142000,   // 4.2 MHz bandwidth at one temperature, kHz
    parameter int KI_NUM = 23000     // 1.8 dB peaking calibrated hot and run cold, kHz
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] kdco,       // kHz per fine LSB
    output logic        busy,
    output logic        done,
    output logic [7:0]  kp,         // 3 fraction bits
    output logic [7:0]  ki,         // 6 fraction bits
    output logic        error
);

    // Rounded quotients come from floor((NUM + floor(kdco / 2)) / kdco).
    localparam int NUM_MAX = KP_NUM > KI_NUM ? KP_NUM : KI_NUM;
    localparam int QW      = $clog2(NUM_MAX + 32768 + 1);
    localparam int BW      = $clog2(QW + 1);

    logic [15:0]   divisor;
    logic [QW-1:0] dividend_kp, dividend_ki;   // shifted out into the remainders
    logic [QW-1:0] quotient_kp, quotient_ki;
    logic [15:0]   remainder_kp, remainder_ki;   // below the divisor
    logic [BW-1:0] bits_left;

    // RESTORING DIVISION, ONE BIT A CYCLE
    logic [16:0] trial_kp, trial_ki;

    assign trial_kp = {remainder_kp, dividend_kp[QW-1]};
    assign trial_ki = {remainder_ki, dividend_ki[QW-1]};

    // SATURATION
    function automatic logic [7:0] gain(input logic [QW-1:0] quotient);
        return quotient > QW'(255) ? 8'd255 : quotient[7:0];
    endfunction

    function automatic logic gain_bad(input logic [QW-1:0] quotient);
        return quotient > QW'(255) || quotient == '0;
    endfunction

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            done         <= 1'b0;
            kp           <= '0;
            ki           <= '0;
            error        <= 1'b0;
            divisor      <= '0;
            dividend_kp  <= '0;
            dividend_ki  <= '0;
            quotient_kp  <= '0;
            quotient_ki  <= '0;
            remainder_kp <= '0;
            remainder_ki <= '0;
            bits_left    <= '0;
        end else begin
            done <= 1'b0;

            if (!busy) begin
                if (start && kdco == '0) begin
                    kp    <= 8'd255;
                    ki    <= 8'd255;
                    error <= 1'b1;
                    done  <= 1'b1;
                end else if (start) begin
                    busy         <= 1'b1;
                    divisor      <= kdco;
                    dividend_kp  <= QW'(KP_NUM) + QW'(kdco[15:1]);
                    dividend_ki  <= QW'(KI_NUM) + QW'(kdco[15:1]);
                    remainder_kp <= '0;
                    remainder_ki <= '0;
                    bits_left    <= BW'(QW);
                end
            end else if (bits_left != '0) begin
                dividend_kp <= dividend_kp << 1;
                dividend_ki <= dividend_ki << 1;
                if (trial_kp >= {1'b0, divisor}) begin
                    remainder_kp <= 16'(trial_kp - {1'b0, divisor});
                    quotient_kp  <= {quotient_kp[QW-2:0], 1'b1};
                end else begin
                    remainder_kp <= trial_kp[15:0];
                    quotient_kp  <= {quotient_kp[QW-2:0], 1'b0};
                end
                if (trial_ki >= {1'b0, divisor}) begin
                    remainder_ki <= 16'(trial_ki - {1'b0, divisor});
                    quotient_ki  <= {quotient_ki[QW-2:0], 1'b1};
                end else begin
                    remainder_ki <= trial_ki[15:0];
                    quotient_ki  <= {quotient_ki[QW-2:0], 1'b0};
                end
                bits_left <= bits_left - 1'b1;
            end else begin
                busy  <= 1'b0;
                done  <= 1'b1;
                kp    <= gain(quotient_kp);
                ki    <= gain(quotient_ki);
                error <= gain_bad(quotient_kp) || gain_bad(quotient_ki);
            end
        end
    end

endmodule
