// Calibration through the bus on the whole atc_ctrl, with a behavioural oscillator and divider.
`timescale 1ps/1fs

module ctrl_tb;

    localparam int  REF_PERIOD = 4000;
    // f = A speed(PV) / (C0 + 24 band + fine): PV 2 puts 6.0 GHz at band 4 and 4.0 GHz at
    // band 59, and KDCO = f^2 / (A speed) is 1.6 MHz at 5 GHz.
    localparam real A_UNITS    = 1.564e13;
    localparam real C0         = 2479.0;
    localparam int  BAND_STEP  = 24;
    localparam int  D_SEARCH   = 16;

    logic               clk_ref = 0, rst_n, div_clk = 0, div_ld = 0;
    logic        [18:0] therm = 19'h003ff;
    logic               sel, we;
    logic        [6:0]  addr;
    logic        [15:0] wdata, rdata;
    logic        [4:0]  base;
    logic        [3:0]  tail;
    logic               div_rst_n, pre, fdc_on, clamp, lock;
    logic        [5:0]  icp, cb;
    logic        [1:0]  pv;
    logic        [63:0] ft;

    int passed = 0;
    int failed = 0;

    // The reference stops low while ref_on is low.
    bit ref_on = 1;

    always #(REF_PERIOD / 2) clk_ref = ref_on ? ~clk_ref : 1'b0;

    atc_ctrl #(.BIAS_CYCLES(16), .HOLD_CYCLES(2), .D_SEARCH(D_SEARCH)) dut (.*);

    // A shorter count window than the chip's keeps the bench short.
    defparam dut.bandsearch.K = 12;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: state=%0d error=%0d", what, $time, dut.state, dut.error_code);
        end
    endtask

    // OSCILLATOR AND DIVIDER
    bit  dead = 0;       // no oscillation, for the failing calibration
    real cooled = 1.0;   // speed of every code against calibration

    function automatic real speed(input int pv_code);
        return 0.8 + 0.1 * pv_code;
    endfunction

    function automatic real frequency(input int pv_code, input int band_code, input int fine_code);
        return A_UNITS * speed(pv_code) * cooled / (C0 + BAND_STEP * band_code + fine_code);
    endfunction

    task automatic dco_cycles(input int cycles);
        repeat (cycles) begin
            if (dead) wait (!dead || !div_rst_n);
            #(1.0e12 / frequency(pv, cb, $countones(ft)));
        end
    endtask

    // base count, tail read and LD, tail count, DIV high for the first two cycles of the
    // next base; six cycles after release
    initial forever begin
        int tail_now;
        wait (div_rst_n);
        dco_cycles(6);
        while (div_rst_n) begin
            if (div_clk) begin
                dco_cycles(2);
                div_clk = 0;
                dco_cycles(base - 2);
            end else
                dco_cycles(base);
            tail_now = tail;
            div_ld = 1;
            dco_cycles(1);
            div_ld = 0;
            dco_cycles(tail_now - 1);
            div_clk = div_rst_n;
        end
        div_clk = 0;
        div_ld = 0;
    end

    // THE DIVIDER RUNS AT D_SEARCH WHILE THE SEARCH COUNTS
    int search_edges = 0;

    always @(posedge div_clk)
        if (dut.searching) begin
            search_edges++;
            check(base + tail == D_SEARCH, "search modulus");
            check(pre && !fdc_on, "loop open while searching");
        end

    // STATES SEEN AND THE CODES HELD BEFORE THE LOOP CLOSES
    bit  seen[32];
    int  held_band, held_fine;

    always @(posedge clk_ref) begin
        seen[dut.state] = 1;
        if (dut.state == 8) begin
            held_band = cb;
            held_fine = $countones(ft);
        end
    end

    // BUS
    `include "bus_tasks.svh"

    task automatic wait_state(input int wanted, input int cycles, input string what);
        logic [15:0] value;
        int n = 0;
        do begin
            read(7'h06, value);
            n++;
        end while ({value[10], value[3:0]} != wanted && ({value[10], value[3:0]} != 15 || wanted == 1) && n < cycles);
        check({value[10], value[3:0]} == wanted, what);
    endtask

    initial begin
        logic [15:0] value;
        real f_target, units, kdco_model;
        int  band_model;

        rst_n = 0; sel = 0; we = 0; addr = 0; wdata = 0;
        #10000 rst_n = 1;

        // CALIBRATE N = 20.125 AND CLOSE THE LOOP
        write(7'h01, 16'h1420);
        write(7'h00, 16'd1);
        wait_state(3, 100, "band search started");
        check(div_rst_n && pre && !fdc_on, "divider released for the search, loop open");
        wait_state(8, 200000, "preset after calibration");
        check(search_edges > 1000, "the search counted divider edges");
        read(7'h05, value);
        check(value == 2 && pv == 2, "PV 2 centres 4.0 to 6.0 GHz in the bands");

        f_target   = 20.125 * 250.0e6;
        units      = A_UNITS * speed(2) / f_target - C0;
        band_model = int'($floor((units - 32.0) / BAND_STEP + 0.5));
        kdco_model = f_target * f_target / (A_UNITS * speed(2)) / 1.0e3;
        read(7'h41, value);
        $display("calibrated band %0d (nearest %0d), fine %0d", value[13:8], band_model, value[6:0]);
        check(value[13:8] == band_model && value[6:0] == 32, "band nearest the target at fine 32");
        read(7'h42, value);
        $display("KDCO %0d kHz, oscillator %0.1f kHz", value, kdco_model);
        check(value > 0.9 * kdco_model && value < 1.1 * kdco_model, "KDCO within 10 % of the oscillator's");
        read(7'h43, value);
        $display("Kp %0d, Ki %0d", value[15:8], value[7:0]);
        check(value[15:8] != 0 && value[7:0] != 0, "gains loaded");
        read(7'h40, value);
        check(value == 16'h9420, "entry 0 valid at 20.125");

        wait_state(9, 20, "loop running");
        wait (fdc_on);
        check(!pre && div_rst_n && cb == band_model, "FDC on at the preset band");

        // A STALE ENTRY: STOPPED, 5 % FASTER, RUN
        // The count puts the preset within two counts (31.25 MHz) of the target, and the
        // drift term takes the offset.
        write(7'h00, 16'd4);
        wait_state(1, 100, "stopped");
        cooled = 1.05;
        seen[24] = 0; seen[25] = 0;
        write(7'h00, 16'd2);
        wait_state(9, 2000, "loop running after the count on RUN");
        begin
            logic [15:0] low, high;
            int drift_ppm;
            real preset_hz;
            read(7'h08, low);
            read(7'h09, high);
            drift_ppm = int'({{8{high[7]}}, high[7:0], low});
            preset_hz = frequency(pv, held_band, held_fine);
            $display("count on RUN: drift %0d ppm (oscillator 50000), preset band %0d fine %0d at %.4f GHz, band %0d before",
                     drift_ppm, held_band, held_fine, preset_hz / 1.0e9, band_model);
            check(seen[24] && seen[25], "count and verify");
            check(drift_ppm > 50000 - 6250 && drift_ppm < 50000 + 6250, "drift term within two counts of 5 %");
            check($abs(preset_hz - f_target) < 31.25e6, "preset within two counts of the target");
            check(held_band > band_model + 4, "band moved in one go");
        end

        // A REFERENCE GAP OF TEN PERIODS IN THE FINE-16 WINDOW OF BAND SEARCH
        write(7'h00, 16'd4);
        wait_state(1, 100, "stopped");
        cooled = 1.0;
        write(7'h00, 16'd1);
        wait (dut.bandsearch.state == 12 && dut.bandsearch.gate);
        repeat (300) @(posedge clk_ref);
        @(negedge clk_ref) ref_on = 0;
        #(10 * REF_PERIOD);
        check(dut.ref_lost_div && !div_rst_n, "the watchdog holds the divider within the gap");
        ref_on = 1;
        wait_state(15, 100, "error state after the gap");
        read(7'h07, value);
        check(value[3:0] == 13, "error 13, reference lost in band search");
        read(7'h40, value);
        check(!value[15], "no valid entry");
        read(7'h06, value);
        check(value[5] && {value[9], value[7:6]} == 3'd4, "lost with cause 4");

        // A CALIBRATION THAT CANNOT SUCCEED: NO DIVIDER EDGES
        write(7'h00, 16'd4);
        wait_state(1, 100, "stopped");
        dead = 1;
        write(7'h00, 16'd1);
        wait_state(15, 200000, "error state");
        read(7'h07, value);
        check(value[3:0] == 3, "error 3, no divider edges");
        repeat (50) begin
            @(posedge clk_ref) #500;
            check(!div_rst_n && pre && !fdc_on && !lock, "loop held open, no lock");
        end
        read(7'h06, value);
        check(value[3:0] == 15 && !value[4], "status: error, no lock");
        dead = 0;

        $display("ctrl_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "ctrl_tb failed");
        $finish;
    end

endmodule
