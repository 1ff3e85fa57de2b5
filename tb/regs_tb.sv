// Unit bench of atc_regs: reset values, read-back, N with the loop closed, the calibration-only PV, the table and status.
`timescale 1ps/1fs

module regs_tb;

    logic               clk_ref = 0, rst_n;
    logic               sel, we;
    logic        [6:0]  addr;
    logic        [15:0] wdata, rdata;
    logic        [4:0]  n_nint;
    logic signed [7:0]  n_alpha;
    logic               n_open, n_write, point_we;
    logic        [4:0]  point_nint;
    logic signed [7:0]  point_alpha;
    logic               mode_hop, qnc_en;
    logic        [2:0]  active;
    logic        [7:0]  cal_mask;
    logic        [6:0]  band_step;
    logic        [2:0]  cmd, cmd_entry;
    logic               cmd_valid, cmd_take;
    logic        [2:0]  tbl_index, wr_index;
    logic               tbl_valid, tbl_settled;
    logic        [4:0]  tbl_nint, wr_nint;
    logic signed [7:0]  tbl_alpha, wr_alpha;
    logic        [5:0]  tbl_band, wr_band;
    logic        [6:0]  tbl_fine, wr_fine;
    logic        [15:0] tbl_kdco, wr_kdco;
    logic        [7:0]  tbl_kp, tbl_ki, wr_kp, wr_ki;
    logic signed [23:0] tbl_stamp, wr_stamp;
    logic               tbl_clear, tbl_we_n, tbl_we_codes, tbl_we_cal;
    logic               pv_we;
    logic        [1:0]  pv_value, pv;
    logic        [4:0]  state;
    logic        [3:0]  error_code;
    logic               lock, lost, refused, lost_clear;
    logic               band_step_we = 0;
    logic        [6:0]  band_step_measured = '0;
    logic        [2:0]  cause;
    logic        [2:0]  error_entry, entry_now;
    logic signed [23:0] drift;
    logic        [5:0]  band_now;
    logic        [6:0]  fine_now;

    int passed = 0;
    int failed = 0;

    always #2000 clk_ref = ~clk_ref;

    atc_regs dut (.*);

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: rdata=%h", what, $time, rdata);
        end
    endtask

    // BUS CYCLES
    `include "bus_tasks.svh"

    function automatic logic [6:0] word(input int entry, input int index);
        return 7'(64 + 8 * entry + index);
    endfunction

    initial begin
        logic [15:0] value;

        rst_n = 0; sel = 0; we = 0; addr = 0; wdata = 0; cmd_take = 0;
        tbl_index = 0; wr_index = 0; tbl_clear = 0; tbl_we_n = 0; tbl_we_codes = 0; tbl_we_cal = 0;
        wr_nint = 0; wr_alpha = 0; wr_band = 0; wr_fine = 0; wr_kdco = 0; wr_kp = 0; wr_ki = 0; wr_stamp = 0;
        pv_we = 0; pv_value = 0;
        n_open = 1; point_we = 0; point_nint = 0; point_alpha = 0;
        state = 4'd1; error_code = 0; error_entry = 0; lock = 0; lost = 0; cause = 0; refused = 0;
        drift = 0; band_now = 0; fine_now = 0; entry_now = 0;
        #5000 rst_n = 1;

        // RESET VALUES
        read(7'h01, value); check(value == 16'h1400, "N resets to 20.0");
        read(7'h02, value); check(value == 16'h0002, "normal mode, QNC on, entry 0");
        read(7'h03, value); check(value == 16'h0001, "calibration mask");
        read(7'h04, value); check(value == 16'd54, "band step");
        read(7'h05, value); check(value == 16'd0, "PV");
        read(word(3, 0), value); check(value == 16'h1400, "entry 3 invalid at 20.0");
        read(word(3, 1), value); check(value == 16'h0020, "entry 3 codes");

        // CONFIGURATION READ-BACK
        write(7'h01, 16'h17c0);
        check(n_nint == 23 && n_alpha == -8'sd64, "N = 23 - 0.25 at the ports");
        read(7'h01, value); check(value == 16'h17c0, "N read back");
        write(7'h02, 16'h0051);
        check(mode_hop && !qnc_en && active == 5, "hop mode, QNC off, entry 5");
        read(7'h02, value); check(value == 16'h0051, "mode read back");
        write(7'h03, 16'h00a5); check(cal_mask == 8'ha5, "mask at the port");
        write(7'h04, 16'd37); check(band_step == 37, "band step at the port");
        read(7'h04, value); check(value == 16'd37, "band step read back");
        @(negedge clk_ref) band_step_we = 1; band_step_measured = 7'd55;
        @(negedge clk_ref) band_step_we = 0;
        read(7'h04, value); check(value == 16'd55 && band_step == 55, "calibration's band step written and read back");
        write(7'h04, 16'd37); check(band_step == 37, "software may overwrite the measured band step");
        read(7'h0f, value); check(value == 0, "unused address reads zero");

        // N WITH THE LOOP CLOSED
        n_open = 0;
        @(negedge clk_ref);
        sel = 1; we = 1; addr = 7'h01; wdata = 16'h1500;
        #1 check(n_write, "a write to N shows on n_write");
        @(negedge clk_ref);
        sel = 0; we = 0;
        #1 check(!n_write, "no n_write without a write");
        read(7'h01, value); check(value == 16'h17c0 && n_nint == 23 && n_alpha == -8'sd64, "N keeps its value with the loop closed");
        @(negedge clk_ref);
        sel = 1; we = 1; addr = 7'h41; wdata = 16'h1500;
        #1 check(!n_write, "a table word is not N");
        addr = 7'h02; wdata = 16'h0051;
        #1 check(!n_write, "MODE is not N");
        @(negedge clk_ref);
        sel = 0; we = 0;
        write(7'h41, 16'h0020);
        read(7'h01, value); check(value == 16'h17c0, "N still kept");
        @(negedge clk_ref) point_we = 1; point_nint = 16; point_alpha = 8'sd16;
        @(negedge clk_ref) point_we = 0;
        read(7'h01, value); check(value == 16'h1010 && n_nint == 16 && n_alpha == 8'sd16, "N takes the point of a preset");
        n_open = 1;
        write(7'h01, 16'h17c0);
        read(7'h01, value); check(value == 16'h17c0, "N written with the loop open");

        // PV: CALIBRATION ONLY
        write(7'h05, 16'h0003);
        read(7'h05, value); check(value == 0 && pv == 0, "bus write to PV ignored");
        @(negedge clk_ref) pv_we = 1; pv_value = 2;
        @(negedge clk_ref) pv_we = 0;
        read(7'h05, value); check(value == 2 && pv == 2, "calibration writes PV");
        write(7'h05, 16'h0001);
        read(7'h05, value); check(value == 2 && pv == 2, "bus write leaves the calibrated PV");

        // TABLE THROUGH THE BUS
        write(word(6, 0), 16'h9010);   // valid, Nint 16, alpha 16
        write(word(6, 1), 16'h2b2d);   // band 43, fine 45
        write(word(6, 2), 16'd1890);
        write(word(6, 3), 16'h6415);   // kp 100, ki 21
        write(word(6, 4), 16'hfc18);   // stamp -1000
        write(word(6, 5), 16'h00ff);
        read(word(6, 0), value); check(value == 16'h9010, "entry 6 N and valid");
        read(word(6, 1), value); check(value == 16'h2b2d, "entry 6 codes");
        read(word(6, 2), value); check(value == 16'd1890, "entry 6 KDCO");
        read(word(6, 3), value); check(value == 16'h6415, "entry 6 gains");
        read(word(6, 4), value); check(value == 16'hfc18, "entry 6 stamp, low word");
        read(word(6, 5), value); check(value == 16'hffff, "entry 6 stamp, high word sign-extended");
        read(word(6, 6), value); check(value == 0, "spare word reads zero");
        read(word(5, 0), value); check(value == 16'h1400, "entry 5 untouched");
        tbl_index = 6;
        #10 check(tbl_valid && tbl_nint == 16 && tbl_alpha == 16 && tbl_band == 43 && tbl_fine == 45 &&
                  tbl_kdco == 1890 && tbl_kp == 100 && tbl_ki == 21 && tbl_stamp == -24'sd1000,
                  "sequencer port reads entry 6");

        // TABLE THROUGH THE SEQUENCER'S PORT
        @(negedge clk_ref);
        wr_index = 2; tbl_we_codes = 1; tbl_we_cal = 1; tbl_we_n = 1;
        wr_nint = 24; wr_alpha = -8'sd3; wr_band = 5; wr_fine = 31; wr_stamp = 24'sd70000;
        wr_kdco = 2031; wr_kp = 99; wr_ki = 32;
        @(negedge clk_ref);
        tbl_we_codes = 0; tbl_we_cal = 0; tbl_we_n = 0;
        read(word(2, 0), value); check(value == 16'h98fd, "calibration sets entry 2 valid at 24 - 3/256, not settled");
        read(word(2, 1), value); check(value == 16'h051f, "entry 2 codes");
        read(word(2, 2), value); check(value == 16'd2031, "entry 2 KDCO");
        read(word(2, 4), value); check(value == 16'h1170, "entry 2 stamp, low word");
        read(word(2, 5), value); check(value == 16'h0001, "entry 2 stamp, high word");

        // a write-back without the calibration strobe marks the entry settled
        @(negedge clk_ref);
        wr_index = 2; tbl_we_codes = 1; wr_band = 5; wr_fine = 30; wr_stamp = 24'sd70000;
        @(negedge clk_ref) tbl_we_codes = 0;
        read(word(2, 0), value); check(value == 16'hd8fd, "write-back sets settled");
        tbl_index = 2;
        #10 check(tbl_settled, "settled at the sequencer's port");
        write(word(2, 0), 16'h98fd);
        read(word(2, 0), value); check(value == 16'h98fd && !tbl_settled, "bus clears settled");

        // the sequencer wins over a bus write in the same cycle
        @(negedge clk_ref);
        sel = 1; we = 1; addr = word(2, 1); wdata = 16'h3f3f;
        wr_index = 2; wr_band = 6; wr_fine = 33; wr_stamp = 0; tbl_we_codes = 1;
        @(negedge clk_ref);
        sel = 0; we = 0; tbl_we_codes = 0;
        read(word(2, 1), value); check(value == 16'h0621, "write-back wins over the bus");

        // calibration start clears every valid bit
        @(negedge clk_ref) tbl_clear = 1;
        @(negedge clk_ref) tbl_clear = 0;
        read(word(2, 0), value); check(value[15] == 0, "entry 2 invalid after clear");
        read(word(6, 0), value); check(value == 16'h1010, "entry 6 invalid after clear, N kept");

        // COMMANDS
        write(7'h00, 16'h0000);
        check(!cmd_valid, "command 0 is no command");
        write(7'h00, 16'h0053);
        check(cmd_valid && cmd == 3 && cmd_entry == 5, "hop to entry 5 pending");
        read(7'h00, value); check(value == 16'h8053, "pending command reads back");
        @(negedge clk_ref) cmd_take = 1;
        @(negedge clk_ref) cmd_take = 0;
        check(!cmd_valid, "taken command cleared");

        // STATUS AND ERROR CODES
        state = 4'd15; lock = 0; lost = 1; cause = 2; refused = 1; error_code = 4'd5; error_entry = 3'd4;
        read(7'h06, value); check(value == 16'h01af, "status: error state, lost by phase, refused");
        read(7'h07, value); check(value == 16'h0045, "error 5 on entry 4");
        state = 4'd10; lock = 1; lost = 0; cause = 0; refused = 0;
        read(7'h06, value); check(value == 16'h001a, "status: locked");
        state = 4'd14; lock = 0; lost = 1; cause = 5;
        read(7'h06, value); check(value == 16'h026e, "status: FDC restart, lost by the divider check (cause 5)");
        state = 4'd9; cause = 4;
        read(7'h06, value); check(value == 16'h0229, "status: run, lost by the reference watchdog (cause 4)");
        state = 5'd25; lock = 0; lost = 0; cause = 0; error_code = 4'd14;
        read(7'h06, value); check(value == 16'h0409, "status: state 25 (verify count), bit 4 of the state in bit 10");
        read(7'h07, value); check(value == 16'h004e, "error 14 on entry 4");
        state = 4'd9; lost = 1; cause = 4; error_code = 4'd5;

        // WRITING STATUS WITH BIT 5 SET CLEARS LOST, OTHER WRITES DO NOT
        @(negedge clk_ref);
        sel = 1; we = 1; addr = 7'h06; wdata = 16'h0020;
        #1 check(lost_clear, "STATUS bit 5 written: lost_clear");
        wdata = 16'hffdf;
        #1 check(!lost_clear, "STATUS written without bit 5: no lost_clear");
        @(negedge clk_ref);
        sel = 0; we = 0;
        #1 check(!lost_clear, "no lost_clear without a write");
        read(7'h06, value); check(value == 16'h0229, "STATUS is read-only otherwise");
        drift = -24'sd40000;
        read(7'h08, value); check(value == 16'h63c0, "drift, low word");
        read(7'h09, value); check(value == 16'hffff, "drift, high word");
        band_now = 33; fine_now = 64; entry_now = 6;
        read(7'h0a, value); check(value == 16'h2140, "codes in use");
        read(7'h0b, value); check(value == 16'd6, "entry in use");
        sel = 0; addr = 7'h06;
        #10 check(rdata == 0, "rdata low without sel");

        // RESET CLEARS THE TABLE
        rst_n = 0;
        #10 rst_n = 1;
        read(word(6, 0), value); check(value == 16'h1400, "reset clears entry 6");
        read(7'h05, value); check(value == 0, "reset clears PV");

        $display("regs_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "regs_tb failed");
        $finish;
    end

endmodule
