// Unit bench of atc_seq with atc_regs: every state, each error path, no lock in an error state, the FDC restart and its recovery.
`timescale 1ps/1fs

module seq_tb;

    localparam int REF_PERIOD  = 4000;
    localparam int TRAIL       = 300;
    localparam int BIAS_CYCLES = 8;
    localparam int HOLD_CYCLES = 2;
    localparam int ACQUIRE_CYCLES = 200;
    localparam int RECOVER_CYCLES = 50;
    localparam int RESTART_LIMIT  = 2;

    logic               clk_ref = 0, rst_n, div_clk = 0;
    logic               sel, we;
    logic        [6:0]  addr;
    logic        [15:0] wdata, rdata;

    // register block to sequencer
    logic        [4:0]  n_nint;
    logic signed [7:0]  n_alpha;
    logic               n_open, n_write, point_we;
    logic        [4:0]  point_nint;
    logic signed [7:0]  point_alpha;
    logic               mode_hop, qnc_en;
    logic        [2:0]  active, cmd, cmd_entry, tbl_index, wr_index, entry, error_entry;
    logic        [7:0]  cal_mask;
    logic        [6:0]  band_step;
    logic               cmd_valid, cmd_take;
    logic               tbl_valid, tbl_settled, tbl_clear, tbl_we_n, tbl_we_codes, tbl_we_cal;
    logic        [4:0]  tbl_nint, wr_nint;
    logic signed [7:0]  tbl_alpha, wr_alpha;
    logic        [5:0]  tbl_band, wr_band;
    logic        [6:0]  tbl_fine, wr_fine;
    logic        [15:0] tbl_kdco, wr_kdco;
    logic        [7:0]  tbl_kp, tbl_ki, wr_kp, wr_ki;
    logic signed [23:0] tbl_stamp, wr_stamp, drift;
    logic               pv_we;
    logic        [1:0]  pv_value, pv;
    logic        [4:0]  state;
    logic        [3:0]  error_code;
    logic               refused;

    // sequencer to the blocks the bench stands in for
    logic               bs_start, bs_find_pv, bs_done;
    logic        [2:0]  bs_error;
    logic        [1:0]  bs_pv;
    logic        [5:0]  bs_band;
    logic        [6:0]  bs_fine;
    logic        [15:0] bs_kdco;
    logic        [6:0]  bs_band_step;
    logic               band_step_we;
    logic               gn_start, gn_done, gn_error;
    logic        [15:0] gn_kdco;
    logic        [7:0]  gn_kp, gn_ki;
    logic               lock;
    logic        [5:0]  band;
    logic        [6:0]  fine;
    logic        [7:0]  kp, ki;
    logic               load, recentre_enable, reload_enable, recentre;
    logic signed [8:0]  recentre_code, integ_code;
    logic        [4:0]  nint, nint_hop;
    logic signed [7:0]  alpha, alpha_hop;
    logic               hop_toggle, div_rst_n, pre, fdc_on, search;
    logic               end_code = 0, ref_lost = 0, div_stopped = 0, loss = 0, clamp = 0;
    logic               hold, armed, clear_lost;
    logic               bs_abort, cnt_start, cnt_done, cnt_fail, counting;
    logic        [16:0] cnt_value;

    int passed = 0;
    int failed = 0;
    bit seen[32];

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    atc_regs regs (
        .clk_ref, .rst_n, .sel, .we, .addr, .wdata, .rdata, .n_nint, .n_alpha, .n_open, .n_write,
        .point_we, .point_nint, .point_alpha, .mode_hop, .qnc_en,
        .active, .cal_mask, .band_step, .band_step_we, .band_step_measured(bs_band_step), .cmd, .cmd_entry, .cmd_valid, .cmd_take, .tbl_index,
        .tbl_valid, .tbl_settled, .tbl_nint, .tbl_alpha, .tbl_band, .tbl_fine, .tbl_kdco, .tbl_kp, .tbl_ki,
        .tbl_stamp, .wr_index, .tbl_clear, .tbl_we_n, .tbl_we_codes, .tbl_we_cal, .wr_nint,
        .wr_alpha, .wr_band, .wr_fine, .wr_kdco, .wr_kp, .wr_ki, .wr_stamp, .pv_we, .pv_value, .pv,
        .state, .lock, .lost(1'b0), .cause(3'd0), .lost_clear(), .refused, .error_code, .error_entry, .drift,
        .band_now(band), .fine_now(fine), .entry_now(entry)
    );

    atc_seq #(.BIAS_CYCLES(BIAS_CYCLES), .HOLD_CYCLES(HOLD_CYCLES), .ACQUIRE_CYCLES(ACQUIRE_CYCLES),
              .RECOVER_CYCLES(RECOVER_CYCLES), .RESTART_LIMIT(RESTART_LIMIT)) dut (
        .clk_ref, .rst_n, .div_clk, .cmd, .cmd_entry, .cmd_valid, .cmd_take, .mode_hop, .active,
        .cal_mask, .band_step, .n_nint, .n_alpha, .n_write, .n_open, .point_we, .point_nint, .point_alpha,
        .tbl_index, .tbl_valid, .tbl_settled, .tbl_nint, .tbl_alpha,
        .tbl_band, .tbl_fine, .tbl_kdco, .tbl_kp, .tbl_ki, .tbl_stamp, .wr_index, .tbl_clear,
        .tbl_we_n, .tbl_we_codes, .tbl_we_cal, .wr_nint, .wr_alpha, .wr_band, .wr_fine, .wr_kdco,
        .wr_kp, .wr_ki, .wr_stamp, .pv_we, .pv_value, .pv, .bs_start, .bs_find_pv, .bs_done,
        .bs_error, .bs_pv, .bs_band, .bs_fine, .bs_kdco, .bs_band_step, .band_step_we, .bs_abort, .cnt_start, .cnt_done, .cnt_fail, .cnt_value, .gn_start, .gn_kdco, .gn_done, .gn_error,
        .gn_kp, .gn_ki, .lock, .end_code, .ref_lost, .div_stopped, .loss, .hold, .armed, .clear_lost,
        .band, .fine, .kp, .ki, .load, .recentre_enable, .reload_enable, .recentre, .clamp,
        .recentre_code, .integ_code, .band_now(band), .fine_base(fine), .nint, .alpha,
        .hop_toggle, .nint_hop, .alpha_hop, .div_rst_n, .pre, .fdc_on, .search, .counting, .state,
        .error_code, .error_entry, .refused, .drift, .entry
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: state=%0d error=%0d div_rst_n=%b pre=%b fdc_on=%b",
                     what, $time, state, error_code, div_rst_n, pre, fdc_on);
        end
    endtask

    always @(posedge clk_ref) seen[state] = 1;

    // DIVIDER: one edge a trail after every reference edge while released
    always @(posedge clk_ref)
        if (div_rst_n) begin
            #(TRAIL) div_clk = 1;
            #(REF_PERIOD / 2) div_clk = 0;
        end

    // BAND SEARCH STAND-IN
    int      search_cycles = 20;
    logic [2:0] next_error = 0;
    int      searches = 0;
    bit      find_pv_first[$];
    bit      aborted = 0;   // the sequencer ended the search

    always @(posedge clk_ref) begin
        if (bs_abort)
            aborted = 1;
        if (bs_start || cnt_start)
            aborted = 0;
        if (bs_start) begin
            searches++;
            find_pv_first.push_back(bs_find_pv);
            fork begin
                repeat (search_cycles) begin
                    @(posedge clk_ref) #1;
                    if (!aborted && !bs_abort)
                        check(search && div_rst_n && pre && !fdc_on, "search: divider runs, loop open");
                end
                if (!aborted) begin
                    @(negedge clk_ref);
                    bs_done = 1; bs_error = next_error;
                    bs_band = 6'(tbl_nint + 10); bs_fine = 32; bs_kdco = 16'(1200 + 40 * tbl_nint); bs_pv = 2;
                    bs_band_step = 7'(40 + tbl_nint);
                    @(negedge clk_ref) bs_done = 0;
                end
            end join_none
        end
    end

    // COUNT ON RUN STAND-IN
    // 2^8 reference cycles at D = 16, counted in 20 cycles, of an oscillator that runs at
    // count_speed times the target at the codes of the first count after a RUN, with
    // 400 ppm a fine code and 54 codes a band.
    real count_speed = 1.0;
    bit  count_fails = 0;
    int  counts = 0;
    int  count_band, count_fine;
    real count_target;

    function automatic real model_hz(input int band_code, input int fine_code);
        return count_target * count_speed / (1.0 + 400.0e-6 * (54 * (band_code - count_band) + fine_code - count_fine));
    endfunction

    always @(posedge clk_ref)
        if (cnt_start) begin
            counts++;
            if (state == 5'd24) begin
                count_band = band;
                count_fine = fine;
                count_target = (dut.t_nint + dut.t_alpha / 256.0) * 250.0e6;
            end
            fork begin
                repeat (20) begin
                    @(posedge clk_ref);
                    #(TRAIL + 100);
                    if (!aborted)
                        check(counting && div_rst_n && pre && !fdc_on, "count: divider runs at the preset, loop open");
                end
                if (!aborted) begin
                    @(negedge clk_ref);
                    cnt_done = 1; cnt_fail = count_fails;
                    cnt_value = count_fails ? 17'd0 : 17'($rtoi($floor(model_hz(band, fine) * 256.0 * 4.0e-9 / 16.0)));
                    @(negedge clk_ref) cnt_done = 0;
                end
            end join_none
        end

    // GAIN STAND-IN
    bit next_gain_error = 0;

    always @(posedge clk_ref)
        if (gn_start)
            fork begin
                repeat (3) @(posedge clk_ref);
                @(negedge clk_ref);
                gn_done = 1; gn_error = next_gain_error;
                gn_kp = 8'((201062 + gn_kdco / 2) / gn_kdco); gn_ki = 8'((64341 + gn_kdco / 2) / gn_kdco);
                @(negedge clk_ref) gn_done = 0;
            end join_none

    // LOCK STAND-IN: asserted by the bench, and only while the FDC runs
    bit lock_wanted = 0;

    assign lock = lock_wanted && fdc_on;

    // BUS
    `include "bus_tasks.svh"

    // returns once the sequencer has taken the command
    task automatic command(input int code, input int entry_index = 0);
        write(7'h00, 16'((entry_index << 4) | code));
        while (cmd_valid) @(posedge clk_ref);
        #1;
    endtask

    task automatic wait_state(input logic [4:0] wanted, input int cycles, input string what);
        int n = 0;
        while (state != wanted && n < cycles) begin
            @(posedge clk_ref) #1;
            n++;
        end
        check(state == wanted, what);
    endtask

    // An error state holds the loop open, so no lock can follow.
    task automatic hold_open(input logic [3:0] code, input string what);
        logic [15:0] value;
        wait_state(4'd15, 400, {what, ": error state"});
        check(error_code == code, {what, ": error code"});
        lock_wanted = 1;
        repeat (20) begin
            @(posedge clk_ref);
            #(TRAIL + 100);
            check(!div_rst_n && pre && !fdc_on && !lock && !search, {what, ": loop held open, no lock"});
        end
        read(7'h06, value); check(value[3:0] == 4'd15 && !value[4], {what, ": status reads error, no lock"});
        read(7'h07, value); check(value[3:0] == code, {what, ": error code on the bus"});
        lock_wanted = 0;
    endtask

    function automatic logic [6:0] word(input int entry_index, input int index);
        return 7'(64 + 8 * entry_index + index);
    endfunction

    // entry 0 at 5.0 GHz, stamped with the drift term now
    task automatic write_entry_5ghz();
        write(word(0, 0), 16'hc000 | 16'h1400);
        write(word(0, 1), 16'h1e20);
        write(word(0, 2), 16'd2000);
        write(word(0, 3), 16'h6420);
        write(word(0, 4), drift[15:0]);
        write(word(0, 5), {8'h00, drift[23:16]});
    endtask

    initial begin
        logic [15:0] value;
        int hops;
        bit count_states;

        rst_n = 0; sel = 0; we = 0; addr = 0; wdata = 0;
        cnt_done = 0; cnt_fail = 0; cnt_value = 0;
        bs_done = 0; bs_error = 0; bs_pv = 0; bs_band = 0; bs_fine = 0; bs_kdco = 0; bs_band_step = 0;
        gn_done = 0; gn_error = 0; gn_kp = 0; gn_ki = 0;
        recentre = 0; recentre_code = 0; integ_code = 0;
        #10000 rst_n = 1;

        // BIAS SETTLE, THEN IDLE
        @(posedge clk_ref) #1;
        check(state == 4'd0 && !div_rst_n && pre && !fdc_on, "bias settle after reset, loop held");
        write(7'h00, 16'd1);   // taken once the bias has settled
        repeat (BIAS_CYCLES - 3) @(posedge clk_ref);
        #1 check(state == 4'd0 && searches == 0, "no calibration while the bias settles");

        // NORMAL CALIBRATION OF N = 20.125
        wait_state(4'd3, 20, "band search after the bias count");
        @(posedge clk_ref) #1;
        check(find_pv_first.size() == 1 && find_pv_first[0], "first search chooses PV");
        wait_state(4'd8, 200, "preset held after search and gains");
        check(band == 30 && fine == 32 && kp == 8'd101 && ki == 8'd32, "preset from search and gains");
        check(nint == 20 && alpha == 0 && !div_rst_n && pre, "divider held at the preset");
        repeat (HOLD_CYCLES) begin
            @(posedge clk_ref) #1;
            check(!div_rst_n, "held for the hold count");
        end
        @(posedge clk_ref) #1;
        check(div_rst_n && pre && !fdc_on, "released on a reference edge, PRE still high");
        read(7'h05, value); check(value == 2, "PV written by calibration");
        read(word(0, 0), value); check(value == 16'h9400, "entry 0 calibrated");
        read(word(0, 2), value); check(value == 16'd2000, "entry 0 KDCO");
        read(7'h04, value); check(value == 16'd60 && band_step == 60, "BANDSTEP takes the band step the search measured");
        if (!fdc_on) @(posedge div_clk) #1;
        check(!pre && fdc_on, "FDC on at the first divider edge");
        check(state == 4'd9, "loop running");

        // LOCK, WRITE-BACK OF THE SETTLED CODES
        // A band step at the edge where lock first holds needs no conversion for an entry
        // that has not settled, so the state goes to LOCK on that edge all the same.
        integ_code = 9'sd3;
        lock_wanted = 1;
        @(negedge clk_ref);
        while (!dut.lock_ok) @(negedge clk_ref);
        recentre = 1; recentre_code = 9'sd4;
        @(posedge clk_ref) #1;
        check(state == 4'd10, "a band step at the first lock edge leaves the state in LOCK");
        @(negedge clk_ref) recentre = 0; recentre_code = 0;
        wait_state(4'd11, 4, "write-back on the edge after the band step");
        wait_state(4'd10, 200, "locked after the write-back");
        @(posedge clk_ref);   // the write lands one edge after the state changes
        read(word(0, 1), value); check(value == 16'h1e23, "settled fine code 35 written back");
        read(word(0, 4), value); check(value == 16'd0, "first lock of a calibrated entry keeps the drift term as its stamp");
        read(word(0, 0), value); check(value[14], "entry 0 settled");
        check(drift == 0, "drift term unchanged by a write-back");

        // RE-CENTRING ADDS TO THE DRIFT TERM
        @(negedge clk_ref);
        recentre = 1; recentre_code = -9'sd25;
        @(negedge clk_ref) recentre = 0;
        wait_state(4'd10, 100, "back in lock after re-centring");
        check(drift == -24'sd11200, "drift (-25 - 3) LSB * 2000 kHz * 1024 / 5120, less the residual at lock");

        // N WRITTEN IN LOCK: REFUSED, THE LOOP RUNS ON
        read(7'h01, value); check(value == 16'h1400, "N reads the point in use");
        read(7'h07, value); check(value == 16'h0000, "no error in lock");
        write(7'h01, 16'h1500);
        read(7'h01, value); check(value == 16'h1400 && n_nint == 20 && n_alpha == 0, "N written in lock keeps the running value");
        read(7'h06, value); check(value[8] && value[3:0] == 4'd10, "refused bit, still in lock");
        read(7'h07, value); check(value == 16'h000f, "error 15 on entry 0");
        check(nint == 20 && alpha == 0 && div_rst_n && fdc_on && !pre, "loop runs on at 20.0");
        write(7'h01, 16'h1440);   // alpha alone
        read(7'h01, value); check(value == 16'h1400, "alpha written in lock keeps the running value");
        read(7'h07, value); check(value == 16'h000f && state == 4'd10 && refused, "alpha refused: error 15, still in lock");

        // COMMANDS REFUSED
        command(3, 1);
        repeat (3) @(posedge clk_ref);
        read(7'h06, value); check(value[8] && state == 4'd10, "hop refused in normal mode");
        command(2);
        repeat (3) @(posedge clk_ref);
        read(7'h06, value); check(value[8] && state == 4'd10, "run refused while running");

        // BAND SEARCH ERROR: TARGET ABOVE EVERY BAND
        next_error = 3'd1;
        command(1);
        check(error_code == 0 && error_entry == 0 && !refused, "CAL from lock clears error 15 and the refused bit");
        wait_state(4'd3, 200, "calibration from lock");
        check(find_pv_first[find_pv_first.size() - 1] == 1, "a new calibration chooses PV again");
        hold_open(4'd1, "band search error");
        next_error = 3'd0;
        read(word(0, 0), value); check(!value[15], "entry invalid after the failed calibration");
        command(4);
        wait_state(4'd1, 10, "stop clears the error");
        check(error_code == 0, "error code cleared");

        // A WRITE OF N AT THE EDGE THAT WOULD TAKE A COMMAND
        // The command waits an edge, so CAL takes the N below 16.0 and fails on it.
        @(negedge clk_ref);
        sel = 1; we = 1; addr = 7'h00; wdata = 16'd1;
        @(negedge clk_ref);
        addr = 7'h01; wdata = 16'h10e6;
        #1 check(cmd_valid && !cmd_take && state == 4'd1, "CAL pending in IDLE as N is written");
        @(negedge clk_ref);
        sel = 0; we = 0;
        hold_open(4'd5, "CAL after a write of N at its edge");
        read(7'h06, value); check(!value[8], "N taken in IDLE, not refused");
        write(7'h01, 16'h1400);
        read(7'h01, value); check(value == 16'h1400 && !refused, "N written in the error state");
        command(4);

        // N OUT OF RANGE
        write(7'h01, 16'h10e6);   // 16 - 26/256
        command(1);
        hold_open(4'd5, "N below 16.0");
        check(searches == 2, "no search for an N out of range");
        write(7'h01, 16'h180a);   // 24 + 10/256
        command(1);
        hold_open(4'd5, "N above 24.0");
        write(7'h01, 16'h1980);   // Nint 25 - 0.5 is 24.5
        command(1);
        hold_open(4'd5, "Nint 25 - 0.5");

        // GAIN ERROR
        write(7'h01, 16'h1400);
        next_gain_error = 1;
        command(1);
        hold_open(4'd6, "gain normalisation error");
        next_gain_error = 0;

        // RUN FROM AN ENTRY THAT IS NOT CALIBRATED
        command(2);
        hold_open(4'd7, "run from an invalid entry");

        // PRESET THAT NEEDS A BAND BEYOND 63
        write(7'h04, 16'd0);
        write(word(0, 0), 16'h9400);
        write(word(0, 1), 16'h3f3e);   // band 63, fine 62
        write(word(0, 2), 16'd2000);
        write(word(0, 3), 16'h6420);
        command(2);
        hold_open(4'd8, "preset beyond the bands");
        write(7'h04, 16'd54);

        // RUN FROM AN ENTRY WITH A ZERO GAIN WORD, EITHER GAIN
        write(word(0, 1), 16'h1e20);
        write(word(0, 3), 16'h0020);
        command(2);
        hold_open(4'd9, "run with Kp zero");
        write(word(0, 3), 16'h6400);
        command(2);
        hold_open(4'd9, "run with Ki zero");

        // HOP MODE: CALIBRATE ENTRIES 1 AND 2, RUN AT 1, HOP TO 2 AND BACK
        write(word(1, 0), 16'h1800);   // 24.0
        write(word(2, 0), 16'h1000);   // 16.0
        write(7'h03, 16'h0006);
        write(7'h02, 16'h0013);        // hop mode, QNC, entry 1
        command(1);
        wait_state(4'd8, 400, "hop mode: preset of entry 1");
        check(searches == 5 && find_pv_first[find_pv_first.size() - 2] && !find_pv_first[find_pv_first.size() - 1], "PV chosen once for two entries");
        check(band == 34 && nint == 24 && entry == 1, "entry 1 preset");
        @(posedge clk_ref) #1;
        read(7'h01, value); check(value == 16'h1800, "hop mode: N reads entry 1's point");
        read(word(2, 0), value); check(value == 16'h9000, "entry 2 calibrated");
        read(word(0, 0), value); check(!value[15], "entry 0 outside the mask is invalid");
        wait_state(4'd9, 10, "hop mode running");
        @(posedge div_clk) #1;
        hops = 0;
        for (int n = 0; n < 2; n++) begin
            logic toggle_before;
            toggle_before = hop_toggle;
            command(3, n == 0 ? 2 : 1);
            wait_state(4'd13, 200, "hop applies");
            check(load && hop_toggle == toggle_before, "filter loads at the edge that flips the toggle");
            @(posedge clk_ref) #1;
            check(hop_toggle != toggle_before && !load, "toggle flipped");
            read(7'h01, value); check(value == (n == 0 ? 16'h1000 : 16'h1800), "N reads the point hopped to");
            check(nint_hop == (n == 0 ? 16 : 24) && band == (n == 0 ? 26 : 34), "new point's Nint and band");
            check(div_rst_n && fdc_on, "loop stays closed through a hop");
            hops++;
        end
        check(entry == 1, "back at entry 1");

        // ACQUISITION TIME-OUT: A STATUS CODE, THE LOOP STAYS CLOSED
        lock_wanted = 0;
        wait_state(4'd9, 100, "running without lock");
        write(7'h01, 16'h1400);
        read(7'h01, value); check(value == 16'h1800, "hop mode: N written in RUN keeps the running value");
        read(7'h07, value); check(value == 16'h001f && refused && state == 4'd9, "hop mode: error 15 on entry 1, loop running");
        repeat (ACQUIRE_CYCLES - 80) @(posedge clk_ref);
        #1 check(error_code == 4'd15, "no time-out before ACQUIRE_CYCLES");
        repeat (80) @(posedge clk_ref);
        #1 check(error_code == 4'd10 && error_entry == 3'd1, "time-out code 10 on entry 1, over code 15");
        check(state == 4'd9 && div_rst_n && fdc_on && !pre, "loop left closed after the time-out");
        write(7'h01, 16'h1400);
        check(error_code == 4'd10 && refused, "a refused write leaves code 10");

        // TIME-OUT, CAL, TIME-OUT
        // CAL from RUN clears the code; a write of N during the search is refused with
        // code 15, which the second time-out replaces.
        command(1);
        check(error_code == 0 && error_entry == 0 && !refused, "CAL from RUN clears code 10");
        wait_state(4'd3, 20, "search after CAL from RUN");
        write(7'h01, 16'h1400);
        check(error_code == 4'd15 && refused, "N refused during the search");
        wait_state(4'd9, 400, "running again after CAL");
        repeat (ACQUIRE_CYCLES - 10) @(posedge clk_ref);
        #1 check(error_code == 4'd15, "no second time-out before ACQUIRE_CYCLES");
        repeat (20) @(posedge clk_ref);
        #1 check(error_code == 4'd10 && error_entry == 3'd1 && state == 4'd9, "second time-out raised, loop closed");

        // a time-out after a hop names the entry hopped to
        command(3, 2);
        wait_state(4'd9, 200, "hop to entry 2 without lock");
        repeat (ACQUIRE_CYCLES + 10) @(posedge clk_ref);
        #1 check(error_code == 4'd10 && error_entry == 3'd2, "time-out after the hop on entry 2");

        // REFERENCE WATCHDOG IN LOCK
        // The report holds the divider, raises PRE and keeps the codes and gains; the
        // divider is released RERUN_CYCLES later and the filter holds until the FDC is on.
        lock_wanted = 1;
        wait_state(4'd10, 200, "lock before the reference watchdog");
        begin
            logic [5:0] band_before;
            logic [6:0] fine_before;
            logic [7:0] kp_before;
            logic [4:0] nint_before;
            int released_after;
            band_before = band; fine_before = fine; kp_before = kp; nint_before = nint_hop;
            @(negedge clk_ref) ref_lost = 1;
            #1 check(hold, "filter holds at the edge that sees the report");
            @(posedge clk_ref) #1;
            check(state == 4'd14 && !div_rst_n && pre && !fdc_on && hold && !armed, "restart: divider held, PRE high");
            check(nint == nint_before && hop_toggle == 0, "restart: divider on the point's own Nint");
            repeat (2) @(negedge clk_ref);
            ref_lost = 0;
            released_after = 1;
            while (!div_rst_n && released_after < 20) begin
                @(posedge clk_ref) #1;
                released_after++;
            end
            check(released_after == 4, $sformatf("released on the fourth reference edge (%0d)", released_after));
            check(state == 4'd9 && hold && pre, "released, filter still holding until the FDC is on");
            check(band == band_before && fine == fine_before && kp == kp_before, "codes and gains kept");
            @(posedge div_clk) #1;
            check(fdc_on && !pre, "FDC on at the first divider edge");
            @(posedge clk_ref) #1;
            check(!hold && armed, "filter runs again, divider check armed");
            wait_state(4'd10, 200, "lock again after the restart");
        end

        // DIVIDER CHECK: ONE PULSE IN LOCK
        @(negedge clk_ref) div_stopped = 1;
        @(negedge clk_ref) div_stopped = 0;
        check(state == 4'd14 && !div_rst_n, "divider check: restart");
        wait_state(4'd10, 200, "lock again after the divider check");
        while (hold) @(posedge clk_ref);

        // RAIL COUNTER: ONLY PERIODS WITH THE ADC INSIDE ITS WINDOW COUNT
        // clamp follows the sample one edge later than end_code, as from the filter.
        lock_wanted = 0;
        wait_state(4'd9, 200, "out of lock for the rail counter");
        begin
            int periods;
            periods = 0;
            @(negedge clk_ref) clamp = 1;
            while (!reload_enable && periods < 64) begin
                end_code = periods >= 5 && periods < 11;
                @(negedge clk_ref);
                periods++;
            end
            end_code = 0;
            check(periods == 16 + 6, $sformatf("restart enabled after 16 clean periods at the rail (%0d)", periods));
            clamp = 0;
        end
        lock_wanted = 1;
        wait_state(4'd10, 200, "lock after the rail counter");

        // STOP FROM RUN
        check(error_code == 4'd10, "time-out code held through lock");
        command(4);
        check(error_code == 0 && error_entry == 0, "STOP from lock clears code 10");
        wait_state(4'd1, 200, "stop opens the loop");
        #(TRAIL + 100) check(!div_rst_n && pre && !fdc_on, "held after stop");
        check(error_code == 0, "no time-out raised on the way out");

        // STOP FROM RUN AS THE ACQUISITION COUNT NEARS ITS LIMIT
        // The write-back keeps the loop closed for the conversion's cycles after STOP.
        lock_wanted = 0;
        command(2);
        wait_state(4'd9, 200, "run without lock");
        while (dut.acquire < ACQUIRE_CYCLES - 3) @(posedge clk_ref);
        command(4);
        wait_state(4'd1, 200, "stopped near the time-out");
        check(error_code == 0, "no time-out raised after a STOP taken near the limit");

        // LOSS IN LOCK: THE FDC RESTART, FAILED RESTARTS AND BAND SEARCH OF THE ENTRY IN USE
        // Entry 2 is in use after a hop while MODE names entry 1, so the search must take the
        // entry in use. A restart that has not locked RECOVER_CYCLES later restarts again, and
        // after RESTART_LIMIT of them the entry is searched at the PV in use.
        lock_wanted = 1;
        command(2);
        wait_state(4'd10, 600, "run at entry 1 and lock, hop mode");
        command(3, 2);
        wait_state(4'd10, 300, "hop to entry 2 and lock");
        begin
            logic [15:0] codes_before;
            int restarts_seen, searches_before, first_restart, second_restart, edge_count;
            wait_state(4'd10, 100, "written back after the hop");
            repeat (4) @(posedge clk_ref);
            write(word(2, 1), 16'h1b30);   // codes the search must replace
            read(word(2, 1), codes_before);
            searches_before = searches;
            @(negedge clk_ref) loss = 1;
            #1 check(hold, "filter holds at the edge that takes the loss");
            @(posedge clk_ref) #1;
            check(state == 4'd14 && !div_rst_n && pre && hold, "loss: the FDC restarts");
            @(negedge clk_ref) loss = 0;
            wait_state(4'd10, 200, "lock again after the restart");
            check(!dut.recovering && dut.restarts == 0, "a restart that locks is forgotten");

            // a second loss with no lock after it
            @(negedge clk_ref) loss = 1;
            lock_wanted = 0;
            @(negedge clk_ref) loss = 0;
            restarts_seen = 0;
            edge_count = 0;
            first_restart = 0;
            second_restart = 0;
            while (state != 4'd3 && edge_count < 4 * RECOVER_CYCLES) begin
                @(posedge clk_ref) #1;
                edge_count++;
                if (state == 4'd14 && dut.held == 0) begin
                    restarts_seen++;
                    if (restarts_seen == 1) first_restart = edge_count;
                    if (restarts_seen == 2) second_restart = edge_count;
                end
            end
            check(restarts_seen == RESTART_LIMIT, $sformatf("%0d restarts before band search (%0d)", RESTART_LIMIT, restarts_seen));
            check(second_restart - first_restart == RECOVER_CYCLES + 1,
                  $sformatf("failed restarts %0d reference cycles apart (%0d)", RECOVER_CYCLES + 1, second_restart - first_restart));
            @(posedge clk_ref) #1;
            check(state == 4'd3 && searches == searches_before + 1 && !find_pv_first[find_pv_first.size() - 1],
                  $sformatf("band search after the failed restarts, at the PV in use (%0d searches)", searches - searches_before));
            check(tbl_index == 3'd2 && entry == 3'd2 && !fdc_on, "band search of the entry in use, loop open");
            wait_state(4'd8, 200, "preset of the searched entry");
            check(band == 26 && fine == 32 && entry == 3'd2 && nint == 16, "entry 2 preset from its search");
            read(word(2, 1), value);
            check(value == 16'h1a20 && codes_before == 16'h1b30, $sformatf("entry 2 rewritten by the search (%h from %h)", value, codes_before));
            check(error_code == 0, "no error code while the band search succeeds");

            // no lock after the search either: RESTART_LIMIT more restarts, then error 12
            hold_open(4'd12, "no lock after band search and its restarts");
            check(error_entry == 3'd2, "error 12 names the entry in use");
        end

        // A FAILED BAND SEARCH AFTER THE RESTARTS IS ERROR 11
        command(2);
        lock_wanted = 1;
        wait_state(4'd10, 300, "run at entry 1 and lock");
        next_error = 3'd2;
        @(negedge clk_ref) loss = 1;
        lock_wanted = 0;
        @(negedge clk_ref) loss = 0;
        hold_open(4'd11, "band search after failed restarts fails");
        next_error = 3'd0;
        check(error_entry == 3'd1, "error 11 names the entry in use");

        // A WATCHDOG RESTART DOES NOT RESET THE COUNT
        command(2);
        lock_wanted = 1;
        wait_state(4'd10, 300, "run at entry 1 and lock again");
        @(negedge clk_ref) loss = 1;
        lock_wanted = 0;
        @(negedge clk_ref) loss = 0;
        repeat (RECOVER_CYCLES - 10) @(negedge clk_ref);
        div_stopped = 1;
        @(negedge clk_ref) div_stopped = 0;
        repeat (12) @(negedge clk_ref);
        check(dut.restarts == 1, "the watchdog's restart leaves the count of failed restarts running");
        lock_wanted = 1;
        wait_state(4'd10, 300, "lock ends the recovery");
        check(!dut.recovering && dut.restarts == 0, "recovery forgotten in lock");
        command(4);
        wait_state(4'd1, 200, "stopped after the recovery cases");

        // COUNT ON RUN
        // Entry 0 at 5.0 GHz with its stamp at the drift term, so its preset is band 30, fine 32.
        begin
            logic signed [23:0] drift_before;
            int counts_before;
            write(7'h02, 16'h0002);
            write(7'h04, 16'd54);
            write_entry_5ghz();
            drift_before = drift;

            // on frequency: one count, no move, the loop closes at the entry's codes
            seen[8] = 0; seen[25] = 0;
            counts_before = counts;
            command(2);
            wait_state(5'd24, 120, "count on RUN");
            check(div_rst_n && pre && !fdc_on && counting && band == 30 && fine == 32, "count at the entry's preset, loop open");
            wait_state(5'd9, 400, "loop closed after a count on frequency");
            check(counts == counts_before + 1 && !seen[25] && seen[8], "one count, no verify, then the hold");
            check(band == 30 && fine == 32 && drift == drift_before, "codes and drift term kept");
            command(4);
            wait_state(5'd1, 200, "stopped");

            // 5 % fast: +50000 ppm, the band moves by two, fine 32 + 125 - 108 = 49, verified
            count_speed = 1.05;
            counts_before = counts;
            command(2);
            wait_state(5'd24, 120, "count on RUN, 5 % fast");
            wait_state(5'd5, 100, "preset again from the counted drift");
            check(!div_rst_n && !counting, "divider held between the counts");
            wait_state(5'd25, 200, "verify count");
            check(div_rst_n && pre && !fdc_on && counting, "verify: divider runs, loop open");
            check(band == 32 && fine == 49, $sformatf("moved preset band %0d fine %0d (32, 49)", band, fine));
            wait_state(5'd9, 100, "loop closed after the verify");
            check(counts == counts_before + 2, "two counts");
            check(drift == drift_before + 24'sd50000, $sformatf("drift term %0d, the count's 50000 ppm added", drift - drift_before));
            read(7'h06, value); check(value[3:0] == 4'd9 && !value[10], "status: run");
            command(4);
            wait_state(5'd1, 200, "stopped");

            // a wrong BANDSTEP: the move lands off by more than the verify's 63 cycles
            write(word(0, 4), drift[15:0]);
            write(word(0, 5), {8'h00, drift[23:16]});
            drift_before = drift;
            write(7'h04, 16'd30);
            command(2);
            wait_state(5'd25, 400, "verify after a wrong band step");
            read(7'h06, value); check(value[3:0] == 4'd9 && value[10], "status: state 25 reads 9 with bit 10");
            hold_open(4'd14, "verify count misses");
            read(7'h07, value); check(value[6:4] == 0, "error on entry 0");
            write(7'h04, 16'd54);

            // a band beyond 63
            write(word(0, 1), 16'h3e20);
            write(word(0, 4), drift[15:0]);
            write(word(0, 5), {8'h00, drift[23:16]});
            command(2);
            hold_open(4'd14, "count asks a band beyond 63");
            write(word(0, 1), 16'h1e20);

            // no divider edges in the count
            count_fails = 1;
            command(2);
            hold_open(4'd3, "no divider edges in the count");
            count_fails = 0;

            // the reference lost in the count, then in band search
            command(2);
            wait_state(5'd24, 120, "count before a lost reference");
            @(negedge clk_ref) ref_lost = 1;
            @(posedge clk_ref) #1;
            check(state == 5'd15 && bs_abort && !div_rst_n, "lost reference ends the count, the counter aborted");
            @(negedge clk_ref) ref_lost = 0;
            hold_open(4'd13, "reference lost in the count");
            command(1);
            wait_state(5'd3, 40, "band search before a lost reference");
            repeat (5) @(posedge clk_ref);
            @(negedge clk_ref) ref_lost = 1;
            @(posedge clk_ref) #1;
            check(state == 5'd15 && bs_abort && !div_rst_n && !search, "lost reference ends the search, the search aborted");
            @(negedge clk_ref) ref_lost = 0;
            hold_open(4'd13, "reference lost in band search");
            read(word(0, 0), value); check(!value[15], "no valid entry after a lost reference in search");

            // BANDSTEP 0 turns the count off
            write_entry_5ghz();
            write(7'h04, 16'd0);
            counts_before = counts;
            count_states = seen[24] && seen[25];
            seen[24] = 0;
            command(2);
            wait_state(5'd9, 200, "loop closed with BANDSTEP 0");
            check(counts == counts_before && !seen[24], "no count with BANDSTEP 0");
            command(4);
            wait_state(5'd1, 200, "stopped");
            count_speed = 1.0;
        end

        // EVERY STATE VISITED
        for (int s = 0; s < 16; s++)
            check(seen[s], $sformatf("state %0d visited", s));
        check(count_states, "states 24 and 25 visited");

        $display("seq_tb: integ_code stands for the filter's integrator mean and clamp for its PI output beyond 0..64");
        $display("seq_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "seq_tb failed");
        $finish;
    end

endmodule
