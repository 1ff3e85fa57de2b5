// Unit bench of atc_decode against the ADC equations (13), (17), (18) and (20).
`timescale 1ps/1fs

module decode_tb;

    logic        [18:0] therm;
    logic        [4:0]  count;
    logic signed [2:0]  y;
    logic signed [2:0]  e_hat;

    int passed = 0;
    int failed = 0;

    atc_decode dut (.therm(therm), .count(count), .y(y), .e_hat(e_hat));

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s: therm=%b count=%0d y=%0d e_hat=%0d/4", what, therm, count, y, e_hat);
        end
    endtask

    // Level c as the ADC sees it: the number of thresholds -2.25 + 0.25 j below v.
    function automatic logic [18:0] therm_of(input real v);
        for (int j = 0; j < 19; j++)
            therm_of[j] = v > -2.25 + 0.25 * j;
    endfunction

    initial begin
        real v, s, y_expected, e_expected;
        int  c;
        logic [18:0] clean;

        // EVERY LEVEL, FROM THE THRESHOLDS
        // v in units of Delta, midway between thresholds; s = floor(4 v) / 4 + 1/2.
        for (int level = 0; level < 20; level++) begin
            v = -2.375 + 0.25 * level;
            therm = therm_of(v);
            #1;
            s = $floor(4.0 * v) / 4.0 + 0.5;
            y_expected = $floor(s);
            e_expected = y_expected - (s - 0.5);
            check(count == level, $sformatf("count at level %0d", level));
            check(real'(y) == y_expected, $sformatf("y at level %0d", level));
            check(real'(e_hat) / 4.0 == e_expected, $sformatf("e_hat at level %0d", level));
            // eq. (20) inside the full-scale range
            if (v > -2.5 && v < 2.5)
                check(real'(y) == $floor(v + 0.5), $sformatf("y = round(v) at level %0d", level));
        end

        // BUBBLES: SAME COUNT, SAME OUTPUT
        for (c = 1; c < 19; c++) begin
            clean = 19'((1 << c) - 1);
            therm = clean;
            #1;
            y_expected = real'(y);
            e_expected = real'(e_hat) / 4.0;
            // one zero below the top, one extra one above it
            therm = clean & ~(19'(1) << (c / 2)) | (19'(1) << c);
            #1;
            check(count == c && real'(y) == y_expected && real'(e_hat) / 4.0 == e_expected,
                  $sformatf("single bubble at count %0d", c));
            if (c >= 3 && c <= 16) begin
                therm = clean & ~(19'(3) << (c - 3)) | (19'(3) << c);
                #1;
                check(count == c && real'(y) == y_expected,
                      $sformatf("double bubble at count %0d", c));
            end
        end

        // ALL ONES, ALL ZEROS
        therm = '1;
        #1;
        check(count == 19 && y == 2 && e_hat == -1, "all ones");
        therm = '0;
        #1;
        check(count == 0 && y == -2 && e_hat == 2, "all zeros");

        $display("decode_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "decode_tb failed");
        $finish;
    end

endmodule
