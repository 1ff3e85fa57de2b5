// Thermometer decode of the 20-level FDC ADC.
`timescale 1ps/1fs

module atc_decode (
    input  logic        [18:0] therm,  // therm[0] on the lowest tap
    output logic        [4:0]  count,  // ones in therm, 0..19
    output logic signed [2:0]  y,      // floor((count - 8) / 4), -2..2
    output logic signed [2:0]  e_hat   // y - (count - 10) / 4, quarters
);

    // COUNT ONES
    // A bubble moves the count by one level at most, where a first-zero search
    // could jump by several.
    always_comb begin
        count = '0;
        for (int i = 0; i < 19; i++)
            count = count + 5'(therm[i]);
    end

    // Y AND ERROR ESTIMATE
    // With s = (count - 8) / 4, floor(s) = count[4:2] - 2 and
    // y - (s - 1/2) = 2 - count[1:0] in quarters of a level.
    logic signed [3:0] y_wide;

    assign y_wide = $signed({1'b0, count[4:2]}) - 4'sd2;
    assign y      = y_wide[2:0];
    assign e_hat  = 3'sd2 - $signed({1'b0, count[1:0]});

endmodule
