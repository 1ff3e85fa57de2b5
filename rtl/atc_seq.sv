// Sequencer: bias settle, calibration, preset, divider release, FDC on, hops and errors.
`timescale 1ps/1fs

module atc_seq #(
    parameter int BIAS_CYCLES = 1024,  // reference cycles for the bias to settle after reset
    parameter int HOLD_CYCLES = 2,     // reference cycles at the preset codes before release
    parameter int RAIL_MARGIN = 4,     // a preset keeps its fine code this far from a rail
    parameter int LOCK_CYCLES = 64,    // lock counts only this long after a preset
    parameter int RAIL_CYCLES = 16,    // fine code at a rail this long out of lock steps the band
    parameter int RERUN_CYCLES = 4,    // reference edges the divider is held when the FDC restarts
    parameter int ACQUIRE_CYCLES = 2048, // reference cycles without lock before the time-out code (8.2 us)
    parameter int D_COUNT     = 16,    // divider modulus of the count on RUN, band search's
    parameter int K_COUNT     = 8,     // count window of 2^K_COUNT reference cycles, 8 or more
    parameter int FREF_KHZ    = 250000,
    parameter int VERIFY_KHZ  = 62000, // verify count's limit, the hop row's preset allowance
    parameter int RECOVER_CYCLES = 512,  // reference cycles a restart has to lock again
    parameter int RESTART_LIMIT  = 2     // failed restarts before band search of the entry in use
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               div_clk,

    // REGISTERS
    input  logic        [2:0]  cmd,
    input  logic        [2:0]  cmd_entry,
    input  logic               cmd_valid,
    output logic               cmd_take,
    input  logic               mode_hop,
    input  logic        [2:0]  active,
    input  logic        [7:0]  cal_mask,
    input  logic        [6:0]  band_step,
    input  logic        [4:0]  n_nint,
    input  logic signed [7:0]  n_alpha,
    input  logic               n_write,    // a bus write to N at this edge
    output logic               n_open,     // N takes bus writes only with the loop open
    output logic               point_we,   // N takes the point of the preset
    output logic        [4:0]  point_nint,
    output logic signed [7:0]  point_alpha,

    // TABLE
    output logic        [2:0]  tbl_index,
    input  logic               tbl_valid,
    input  logic               tbl_settled,
    input  logic        [4:0]  tbl_nint,
    input  logic signed [7:0]  tbl_alpha,
    input  logic        [5:0]  tbl_band,
    input  logic        [6:0]  tbl_fine,
    input  logic        [15:0] tbl_kdco,
    input  logic        [7:0]  tbl_kp,
    input  logic        [7:0]  tbl_ki,
    input  logic signed [23:0] tbl_stamp,
    output logic        [2:0]  wr_index,
    output logic               tbl_clear,
    output logic               tbl_we_n,
    output logic               tbl_we_codes,
    output logic               tbl_we_cal,
    output logic        [4:0]  wr_nint,
    output logic signed [7:0]  wr_alpha,
    output logic        [5:0]  wr_band,
    output logic        [6:0]  wr_fine,
    output logic        [15:0] wr_kdco,
    output logic        [7:0]  wr_kp,
    output logic        [7:0]  wr_ki,
    output logic signed [23:0] wr_stamp,
    output logic               pv_we,
    output logic        [1:0]  pv_value,
    input  logic        [1:0]  pv,

    // BAND SEARCH
    output logic               bs_start,
    output logic               bs_find_pv,
    input  logic               bs_done,
    input  logic        [2:0]  bs_error,
    input  logic        [1:0]  bs_pv,
    input  logic        [5:0]  bs_band,
    input  logic        [6:0]  bs_fine,
    input  logic        [15:0] bs_kdco,
    input  logic        [6:0]  bs_band_step,
    output logic               band_step_we,   // BANDSTEP takes the measured band step
    output logic               bs_abort,

    // COUNT ON RUN, BAND SEARCH'S COUNTER
    output logic               cnt_start,
    input  logic               cnt_done,
    input  logic               cnt_fail,
    input  logic        [16:0] cnt_value,

    // GAIN NORMALISATION
    output logic               gn_start,
    output logic        [15:0] gn_kdco,
    input  logic               gn_done,
    input  logic               gn_error,
    input  logic        [7:0]  gn_kp,
    input  logic        [7:0]  gn_ki,

    input  logic               lock,
    input  logic               end_code,
    input  logic               ref_lost,     // reference watchdog, synchronised
    input  logic               div_stopped,  // divider check
    input  logic               loss,         // lock lost by end codes, phase, rail or pairing
    output logic               hold,         // filter keeps its codes and integrator
    output logic               armed,        // divider check armed
    output logic               clear_lost,

    // FILTER
    output logic        [5:0]  band,
    output logic        [6:0]  fine,
    output logic        [7:0]  kp,
    output logic        [7:0]  ki,
    output logic               load,       // filter takes the presets at this edge (hop)
    output logic               recentre_enable,
    output logic               reload_enable,
    input  logic               recentre,
    input  logic               clamp,
    input  logic signed [8:0]  recentre_code,
    input  logic signed [8:0]  integ_code,
    input  logic        [5:0]  band_now,
    input  logic        [6:0]  fine_base,

    // DIVIDER AND MODULUS
    output logic        [4:0]  nint,
    output logic signed [7:0]  alpha,
    output logic               hop_toggle,
    output logic        [4:0]  nint_hop,
    output logic signed [7:0]  alpha_hop,
    output logic               div_rst_n,  // low holds the divider
    output logic               pre,        // high holds VC at VMID
    output logic               fdc_on,
    output logic               search,     // band search owns the DCO codes and the modulus
    output logic               counting,   // the count on RUN runs the divider at D_COUNT

    // STATUS
    output logic        [4:0]  state,
    output logic        [3:0]  error_code,
    output logic        [2:0]  error_entry,
    output logic               refused,
    output logic signed [23:0] drift,      // ppm
    output logic        [2:0]  entry
);

    // STATES, READ AS STATUS
    localparam logic [4:0] S_BIAS     = 5'd0;
    localparam logic [4:0] S_IDLE     = 5'd1;
    localparam logic [4:0] S_CAL      = 5'd2;
    localparam logic [4:0] S_SEARCH   = 5'd3;
    localparam logic [4:0] S_GAIN     = 5'd4;
    localparam logic [4:0] S_PRESET   = 5'd5;
    localparam logic [4:0] S_CONVERT  = 5'd6;
    localparam logic [4:0] S_ADJUST   = 5'd7;
    localparam logic [4:0] S_HOLD     = 5'd8;
    localparam logic [4:0] S_RUN      = 5'd9;
    localparam logic [4:0] S_LOCK     = 5'd10;
    localparam logic [4:0] S_SNAP     = 5'd11;
    localparam logic [4:0] S_RECENTRE = 5'd12;
    localparam logic [4:0] S_APPLY    = 5'd13;
    localparam logic [4:0] S_RERUN    = 5'd14;
    localparam logic [4:0] S_ERROR    = 5'd15;
    localparam logic [4:0] S_COUNT    = 5'd24;  // count on RUN at the entry's preset
    localparam logic [4:0] S_VERIFY   = 5'd25;  // count at the moved preset

    // COMMANDS
    localparam logic [2:0] C_CAL  = 3'd1;
    localparam logic [2:0] C_RUN  = 3'd2;
    localparam logic [2:0] C_HOP  = 3'd3;
    localparam logic [2:0] C_STOP = 3'd4;

    // ERRORS, 1 TO 4 FROM THE BAND SEARCH
    localparam logic [3:0] E_RANGE  = 4'd5;  // N outside 16.0..24.0 or Nint +- 6 outside 8..31
    localparam logic [3:0] E_GAIN   = 4'd6;
    localparam logic [3:0] E_ENTRY  = 4'd7;  // entry not calibrated or its KDCO zero
    localparam logic [3:0] E_BANDS  = 4'd8;  // preset needs a band beyond 0..63
    localparam logic [3:0] E_ZERO    = 4'd9;   // entry's Kp or Ki zero, the loop would run open
    localparam logic [3:0] E_ACQUIRE = 4'd10;  // no lock within ACQUIRE_CYCLES, loop left closed
    localparam logic [3:0] E_RECOVER_SEARCH = 4'd11;  // band search after failed restarts failed
    localparam logic [3:0] E_RECOVER        = 4'd12;  // no lock after that band search and its restarts
    localparam logic [3:0] E_NO_EDGES  = 4'd3;   // no divider edges in a count window
    localparam logic [3:0] E_REFERENCE = 4'd13;  // reference lost while the divider was counted
    localparam logic [3:0] E_COUNT     = 4'd14;  // count on RUN cannot place the preset in the fine bank
    localparam logic [3:0] E_WRITE   = 4'd15;  // N written with the loop closed, write refused

    // WHAT FOLLOWS A SNAPSHOT
    localparam logic [1:0] AFTER_BACK = 2'd0;
    localparam logic [1:0] AFTER_HOP  = 2'd1;
    localparam logic [1:0] AFTER_STOP = 2'd2;

    localparam int FINE_MAX = 64;
    localparam int AW       = $clog2(ACQUIRE_CYCLES + 2);
    localparam int VW       = $clog2(RECOVER_CYCLES + 1);
    localparam int XW       = $clog2(RESTART_LIMIT + 1);

    // the verify's limit in oscillator cycles over the count window (63, 61.5 MHz)
    localparam int VERIFY_CYCLES = int'((longint'(VERIFY_KHZ) << K_COUNT) / longint'(FREF_KHZ));

    logic [15:0] count;
    logic [7:0]  settle;        // reference cycles since the last preset
    logic        lock_ok;
    logic [7:0]  pending;       // entries left to calibrate
    logic        first;         // next search also chooses PV
    logic        hopping;
    logic [1:0]  after;
    logic        written;       // codes written back since the last preset
    logic        settled;       // the entry in use had settled before its preset
    logic [4:0]  railed;        // edges in RUN with the fine code at a rail
    logic        rerun;         // FDC restarting after a watchdog, until the FDC is on again
    logic [AW-1:0] acquire;     // reference cycles without lock since the last preset
    logic        watchdog;      // a watchdog or a loss at this edge, or one waiting for RUN or LOCK
    logic        recovering;    // restarted since the last lock
    logic [VW-1:0] recover;     // reference cycles since the last counted restart
    logic [XW-1:0] restarts;    // restarts that did not lock within RECOVER_CYCLES
    logic        recover_due;
    logic        fallback;      // band search of the entry in use after failed restarts
    logic        fell_back;     // that search has run since the last lock
    logic        watchdog_seen;
    logic        released;      // loop closed and the divider running
    logic        end_last;      // end code in the sample the filter's clamp was judged on
    logic [2:0]  held;          // reference edges the divider has been held in a restart
    logic        snap_lock;
    logic        close;         // the next divider edge starts the FDC
    logic [2:0]  target;
    logic signed [8:0]  snap_code;
    logic signed [8:0]  integ_ref;  // integrator at the first lock of an entry not yet settled
    logic signed [23:0] ppm_now;
    logic        run_count;     // this preset is checked by the count on RUN
    logic        counted;       // the count's offset is in ppm_now, the next count verifies

    // target point, held through the preset
    logic        [5:0]  t_band;
    logic signed [13:0] t_fine;
    logic        [4:0]  t_nint;
    logic signed [7:0]  t_alpha;
    logic        [7:0]  t_kp, t_ki;
    logic        [15:0] t_kdco;

    // point in use
    logic        [15:0] op_kdco;
    logic        [12:0] op_nq;

    // calibration results of the entry being calibrated
    logic        [5:0]  cal_band;
    logic        [6:0]  cal_fine;
    logic        [15:0] cal_kdco;

    // N RANGE
    function automatic logic n_valid(input logic [4:0] n_int, input logic signed [7:0] n_frac);
        logic signed [14:0] scaled;
        scaled = 15'($signed({1'b0, n_int, 8'b0})) + 15'(n_frac);
        return n_int >= 5'd14 && n_int <= 5'd25 && scaled >= 15'sd4096 && scaled <= 15'sd6144;
    endfunction

    function automatic logic [12:0] n_scaled(input logic [4:0] n_int, input logic signed [7:0] n_frac);
        return 13'({n_int, 8'b0}) + 13'(n_frac);
    endfunction

    function automatic logic [2:0] lowest(input logic [7:0] mask);
        lowest = 3'd0;
        for (int j = 7; j >= 0; j--)
            if (mask[j]) lowest = 3'(j);
    endfunction

    // PPM AND CODE CONVERSIONS
    // ppm = code * KDCO * 1024 / (256 N) and code = ppm * 256 N / (1024 KDCO), with KDCO
    // in kHz and 256 N = 256 Nint + alpha, since f = N * 250 MHz.
    logic               md_start, md_busy, md_done;
    logic signed [24:0] md_a, md_q;
    logic        [25:0] md_b, md_c;

    atc_muldiv conversion (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (md_start),
        .a       (md_a),
        .b       (md_b),
        .c       (md_c),
        .busy    (md_busy),
        .done    (md_done),
        .q       (md_q)
    );

    logic signed [23:0] md_ppm;
    logic signed [24:0] ppm_sum;

    assign ppm_sum = 25'(drift) + md_q;
    assign md_ppm  = ppm_sum > 25'sh7fffff ? 24'sh7fffff : ppm_sum < -25'sh800000 ? -24'sh800000 : ppm_sum[23:0];

    // OFFSET OF THE COUNT ON RUN
    // Oscillator cycles counted over the window less the target's N 2^K_COUNT, positive
    // when the oscillator runs fast. One count is D_COUNT cycles, 15.6 MHz.
    logic        [20:0]     target_cycles;
    logic signed [23:0]     count_offset;
    logic        [23:0]     offset_size;
    logic signed [24:0]     ppm_moved;
    logic signed [23:0]     ppm_counted;

    assign target_cycles = 21'(n_scaled(t_nint, t_alpha)) << (K_COUNT - 8);
    assign count_offset  = 24'(cnt_value) * 24'(D_COUNT) - 24'(target_cycles);
    assign offset_size   = count_offset < 0 ? 24'(-count_offset) : 24'(count_offset);
    assign ppm_moved     = 25'(ppm_now) + md_q;
    assign ppm_counted   = ppm_moved > 25'sh7fffff ? 24'sh7fffff : ppm_moved < -25'sh800000 ? -24'sh800000
                                                                                             : ppm_moved[23:0];

    // ADJUSTMENT OF A PRESET INTO THE BANK BY BAND STEPS
    logic signed [13:0] step;

    assign step = 14'($signed({1'b0, band_step}));

    // COMMAND DECODE
    // A command waits one edge when N is written at the same edge, so that CAL copies the
    // N just written and a refused write is never cleared by the command that follows it.
    logic command;
    logic take_cal, take_run, take_hop, take_stop;

    assign command   = cmd_valid && !cmd_take && !n_write;
    assign take_cal  = cmd_valid && cmd == C_CAL;
    assign take_run  = cmd_valid && cmd == C_RUN;
    assign take_hop  = cmd_valid && cmd == C_HOP;
    assign take_stop = cmd_valid && cmd == C_STOP;

    // LOCK AFTER A PRESET
    // A hop leaves the lock detector's own count running, so lock is taken only once it
    // has held for a whole count after the preset.
    assign lock_ok = lock && settle >= 8'(LOCK_CYCLES);

    // SEQUENCE
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_BIAS;
            count        <= '0;
            settle       <= '0;
            pending      <= '0;
            first        <= 1'b0;
            hopping      <= 1'b0;
            after        <= AFTER_BACK;
            written      <= 1'b0;
            settled      <= 1'b0;
            railed       <= '0;
            rerun        <= 1'b0;
            acquire      <= '0;
            watchdog_seen <= 1'b0;
            recovering   <= 1'b0;
            recover      <= '0;
            restarts     <= '0;
            fallback     <= 1'b0;
            fell_back    <= 1'b0;
            end_last     <= 1'b0;
            held         <= '0;
            clear_lost   <= 1'b0;
            snap_lock    <= 1'b0;
            close        <= 1'b0;
            target       <= '0;
            snap_code    <= '0;
            integ_ref    <= '0;
            ppm_now      <= '0;
            run_count    <= 1'b0;
            counted      <= 1'b0;
            drift        <= '0;
            entry        <= '0;
            tbl_index    <= '0;
            error_code   <= '0;
            error_entry  <= '0;
            refused      <= 1'b0;
            div_rst_n    <= 1'b0;
            band         <= '0;
            fine         <= '0;
            kp           <= '0;
            ki           <= '0;
            nint         <= 5'd20;
            alpha        <= '0;
            hop_toggle   <= 1'b0;
            nint_hop     <= 5'd20;
            alpha_hop    <= '0;
            op_kdco      <= '0;
            op_nq        <= 13'd5120;
            t_band       <= '0;
            t_fine       <= '0;
            t_nint       <= 5'd20;
            t_alpha      <= '0;
            t_kp         <= '0;
            t_ki         <= '0;
            t_kdco       <= '0;
            cal_band     <= '0;
            cal_fine     <= '0;
            cal_kdco     <= '0;
            md_start     <= 1'b0;
            md_a         <= '0;
            md_b         <= '0;
            md_c         <= '0;
            bs_start     <= 1'b0;
            bs_find_pv   <= 1'b0;
            bs_abort     <= 1'b0;
            cnt_start    <= 1'b0;
            gn_start     <= 1'b0;
            gn_kdco      <= '0;
            cmd_take     <= 1'b0;
            tbl_clear    <= 1'b0;
            tbl_we_n     <= 1'b0;
            tbl_we_codes <= 1'b0;
            tbl_we_cal   <= 1'b0;
            pv_we        <= 1'b0;
            point_we     <= 1'b0;
            wr_index     <= '0;
            wr_nint      <= '0;
            wr_alpha     <= '0;
            wr_band      <= '0;
            wr_fine      <= '0;
            wr_kdco      <= '0;
            wr_kp        <= '0;
            wr_ki        <= '0;
            wr_stamp     <= '0;
            pv_value     <= '0;
            band_step_we <= 1'b0;
        end else begin
            md_start     <= 1'b0;
            bs_start     <= 1'b0;
            bs_abort     <= 1'b0;
            cnt_start    <= 1'b0;
            gn_start     <= 1'b0;
            cmd_take     <= 1'b0;
            tbl_clear    <= 1'b0;
            tbl_we_n     <= 1'b0;
            tbl_we_codes <= 1'b0;
            tbl_we_cal   <= 1'b0;
            pv_we        <= 1'b0;
            point_we     <= 1'b0;
            band_step_we <= 1'b0;
            clear_lost   <= 1'b0;
            end_last     <= end_code;
            if (settle < 8'(LOCK_CYCLES))
                settle <= settle + 8'd1;

            // The rail counter counts only periods whose sample lay inside the ADC's window,
            // with no watchdog report and the FDC running, and holds through the others.
            if ((state != S_RUN && state != S_RERUN) || recentre)
                railed <= '0;
            else if (end_last || watchdog || rerun || state == S_RERUN)
                railed <= railed;
            else if (!clamp)
                railed <= '0;
            else if (railed < 5'(RAIL_CYCLES))
                railed <= railed + 5'd1;

            // REFUSED WRITE OF N, A STATUS CODE THAT LEAVES THE LOOP AS IT IS
            if (n_write && !n_open) begin
                refused <= 1'b1;
                if (error_code == 4'd0 || error_code == E_WRITE) begin
                    error_code  <= E_WRITE;
                    error_entry <= entry;
                end
            end

            // ACQUISITION TIME-OUT, A STATUS CODE THAT LEAVES THE LOOP CLOSED
            // The count stops one past the limit, so the code is raised once an acquisition. A
            // later acquisition that times out, after a hop, names its own entry.
            if (!close || lock_ok || settle == 8'd0)
                acquire <= '0;
            else if (acquire != AW'(ACQUIRE_CYCLES + 1)) begin
                acquire <= acquire + 1'b1;
                if (acquire == AW'(ACQUIRE_CYCLES)
                    && (error_code == 4'd0 || error_code == E_WRITE || error_code == E_ACQUIRE)) begin
                    error_code  <= E_ACQUIRE;
                    error_entry <= entry;
                end
            end

            // FDC RESTART
            // A watchdog report or a loss waits for RUN or LOCK, so that a conversion or a hop
            // under way ends first. The divider is held for RERUN_CYCLES and then released on
            // a reference edge; the filter holds until the FDC is on again.
            if ((ref_lost || div_stopped || loss) && released)
                watchdog_seen <= 1'b1;

            // RECOVERY
            // A restart that has not locked within RECOVER_CYCLES counts as failed and restarts
            // again. Restarts from the watchdogs in between do not reset the count, so a clock
            // that keeps failing still reaches band search.
            if (!recovering || lock_ok)
                recover <= '0;
            else if (close && !recover_due)
                recover <= recover + 1'b1;
            if (lock_ok) begin
                recovering <= 1'b0;
                restarts   <= '0;
                fell_back  <= 1'b0;
            end
            if (rerun && released && fdc_on)
                rerun <= 1'b0;

            case (state)
                S_BIAS: begin
                    if (count >= 16'(BIAS_CYCLES)) begin
                        state <= S_IDLE;
                        count <= '0;
                    end else
                        count <= count + 16'd1;
                end

                // WAITING, LOOP OPEN
                // cmd_take is a registered pulse, so a command is looked at only when
                // the previous one has been cleared.
                S_IDLE, S_ERROR: begin
                    if (command) begin
                        cmd_take <= 1'b1;
                        refused  <= 1'b0;
                        if (take_cal || take_run || take_stop)
                            clear_status();
                        if (take_cal)
                            start_calibration();
                        else if (take_run) begin
                            target    <= active;
                            tbl_index <= active;
                            hopping   <= 1'b0;
                            ppm_now   <= drift;
                            run_count <= band_step != 7'd0;
                            counted   <= 1'b0;
                            state     <= S_PRESET;
                        end else if (take_stop)
                            state <= S_IDLE;
                        else
                            refused <= 1'b1;
                    end
                end

                // CALIBRATION, ONE ENTRY AT A TIME
                // A table write issued at the last edge lands at this one, so its
                // entry is read one cycle later.
                S_CAL: begin
                    if (tbl_we_n || tbl_we_codes)
                        state <= S_CAL;
                    else if (pending == 8'd0) begin
                        target    <= fallback ? entry : active;
                        tbl_index <= fallback ? entry : active;
                        hopping   <= 1'b0;
                        ppm_now   <= drift;
                        state     <= S_PRESET;
                    end else if (!n_valid(tbl_nint, tbl_alpha))
                        fail(E_RANGE);
                    else begin
                        bs_start   <= 1'b1;
                        bs_find_pv <= first;
                        div_rst_n  <= 1'b1;
                        state      <= S_SEARCH;
                    end
                end

                S_SEARCH: begin
                    if (ref_lost)
                        fail(E_REFERENCE);
                    else if (bs_done) begin
                        div_rst_n <= 1'b0;
                        if (bs_error != 3'd0)
                            fail(fallback ? E_RECOVER_SEARCH : {1'b0, bs_error});
                        else begin
                            if (first) begin
                                pv_we    <= 1'b1;
                                pv_value <= bs_pv;
                            end
                            first        <= 1'b0;
                            band_step_we <= 1'b1;
                            cal_band     <= bs_band;
                            cal_fine     <= bs_fine;
                            cal_kdco     <= bs_kdco;
                            gn_kdco      <= bs_kdco;
                            gn_start     <= 1'b1;
                            state        <= S_GAIN;
                        end
                    end
                end

                S_GAIN: begin
                    if (gn_done) begin
                        if (gn_error)
                            fail(fallback ? E_RECOVER_SEARCH : E_GAIN);
                        else begin
                            tbl_we_codes <= 1'b1;
                            tbl_we_cal   <= 1'b1;
                            wr_index     <= tbl_index;
                            wr_band      <= cal_band;
                            wr_fine      <= cal_fine;
                            wr_stamp     <= drift;
                            wr_kdco      <= cal_kdco;
                            wr_kp        <= gn_kp;
                            wr_ki        <= gn_ki;
                            pending      <= pending & ~(8'd1 << tbl_index);
                            tbl_index    <= lowest(pending & ~(8'd1 << tbl_index));
                            state        <= S_CAL;
                        end
                    end
                end

                // PRESET OF THE TARGET ENTRY
                // The code change for the drift since the entry was written is
                // (ppm_now - stamp) * 256 N / (1024 KDCO).
                S_PRESET: begin
                    if (tbl_we_n || tbl_we_codes)
                        state <= S_PRESET;
                    else if (!tbl_valid || tbl_kdco == 16'd0)
                        fail(E_ENTRY);
                    else if (!n_valid(tbl_nint, tbl_alpha))
                        fail(E_RANGE);
                    else if (tbl_kp == 8'd0 || tbl_ki == 8'd0)
                        fail(E_ZERO);
                    else begin
                        t_band   <= tbl_band;
                        t_fine   <= 14'($signed({1'b0, tbl_fine}));
                        t_nint   <= tbl_nint;
                        t_alpha  <= tbl_alpha;
                        t_kp     <= tbl_kp;
                        t_ki     <= tbl_ki;
                        t_kdco   <= tbl_kdco;
                        md_a     <= 25'(ppm_now) - 25'(tbl_stamp);
                        md_b     <= 26'(n_scaled(tbl_nint, tbl_alpha));
                        md_c     <= {tbl_kdco, 10'b0};
                        md_start <= 1'b1;
                        state    <= S_CONVERT;
                    end
                end

                // More than 64 bands' worth of codes is a stamp gone wrong, not drift.
                S_CONVERT: begin
                    if (md_done) begin
                        if (md_q > 25'sd4095 || md_q < -25'sd4095)
                            fail(counted ? E_COUNT : E_BANDS);
                        else begin
                            t_fine <= t_fine + 14'(md_q);
                            state  <= S_ADJUST;
                        end
                    end
                end

                S_ADJUST: begin
                    if (t_fine > 14'(FINE_MAX - RAIL_MARGIN)) begin
                        if (t_band == 6'd63 || band_step == 7'd0)
                            fail(counted ? E_COUNT : E_BANDS);
                        else begin
                            t_band <= t_band + 6'd1;
                            t_fine <= t_fine - step;
                        end
                    end else if (t_fine < 14'(RAIL_MARGIN)) begin
                        if (t_band == 6'd0 || band_step == 7'd0)
                            fail(counted ? E_COUNT : E_BANDS);
                        else begin
                            t_band <= t_band - 6'd1;
                            t_fine <= t_fine + step;
                        end
                    end else begin
                        band    <= t_band;
                        fine    <= t_fine[6:0];
                        kp      <= t_kp;
                        ki      <= t_ki;
                        op_kdco <= t_kdco;
                        op_nq   <= n_scaled(t_nint, t_alpha);
                        drift     <= ppm_now;
                        entry     <= target;
                        point_we  <= 1'b1;
                        written   <= 1'b0;
                        settled   <= tbl_settled;
                        integ_ref <= '0;
                        settle    <= '0;
                        fallback  <= 1'b0;
                        if (!fallback)
                            forget_recovery();
                        if (hopping) begin
                            nint_hop  <= t_nint;
                            alpha_hop <= t_alpha;
                            state     <= S_APPLY;
                        end else begin
                            nint       <= t_nint;
                            alpha      <= t_alpha;
                            hop_toggle <= 1'b0;
                            if (run_count) begin
                                div_rst_n <= 1'b1;
                                cnt_start <= 1'b1;
                                state     <= counted ? S_VERIFY : S_COUNT;
                            end else
                                close_loop();
                        end
                    end
                end

                // COUNT ON RUN
                // The divider runs at D_COUNT on the preset codes with PRE high. An offset of
                // one count or less leaves the preset as it is. A larger one is added to the
                // drift term in ppm, and the preset is made again from it, so the band moves
                // by BANDSTEP in one go and every later hop presets from the same drift term.
                S_COUNT: begin
                    if (ref_lost)
                        fail(E_REFERENCE);
                    else if (cnt_done) begin
                        if (cnt_fail)
                            fail(E_NO_EDGES);
                        else if (offset_size <= 24'(D_COUNT))
                            close_loop();
                        else begin
                            md_a     <= 25'(count_offset);
                            md_b     <= 26'd1000000;
                            md_c     <= 26'(target_cycles);
                            md_start <= 1'b1;
                        end
                    end else if (md_done) begin
                        ppm_now   <= ppm_counted;
                        counted   <= 1'b1;
                        div_rst_n <= 1'b0;
                        state     <= S_PRESET;
                    end
                end

                S_VERIFY: begin
                    if (ref_lost)
                        fail(E_REFERENCE);
                    else if (cnt_done) begin
                        if (cnt_fail)
                            fail(E_NO_EDGES);
                        else if (offset_size > 24'(VERIFY_CYCLES))
                            fail(E_COUNT);
                        else
                            close_loop();
                    end
                end

                // RELEASE ON A REFERENCE EDGE, FDC ON AT THE FIRST DIVIDER EDGE
                S_HOLD: begin
                    settle <= '0;
                    close  <= 1'b1;
                    if (count >= 16'(HOLD_CYCLES)) begin
                        div_rst_n <= 1'b1;
                        state     <= S_RUN;
                    end else
                        count <= count + 16'd1;
                end

                // The filter takes the codes at the edge that flips the toggle, and
                // the divider takes the new Nint at the first DIV edge after it.
                S_APPLY: begin
                    hop_toggle <= !hop_toggle;
                    settle     <= '0;
                    state      <= S_RUN;
                end

                // LOOP CLOSED
                S_RUN, S_LOCK: begin
                    state <= lock_ok ? S_LOCK : S_RUN;
                    if (recover_due && restarts == XW'(RESTART_LIMIT) && !recentre) begin
                        if (fell_back)
                            fail(E_RECOVER);
                        else begin
                            open_loop();
                            fallback  <= 1'b1;
                            fell_back <= 1'b1;
                            restarts  <= '0;
                            recover   <= '0;
                            first     <= 1'b0;
                            pending   <= 8'd1 << entry;
                            tbl_index <= entry;
                            state     <= S_CAL;
                        end
                    end else if ((watchdog || recover_due) && !recentre) begin
                        if (recover_due) begin
                            restarts <= restarts + 1'b1;
                            recover  <= '0;
                        end
                        recovering    <= 1'b1;
                        watchdog_seen <= 1'b0;
                        rerun         <= 1'b1;
                        div_rst_n     <= 1'b0;
                        nint          <= t_nint;
                        alpha         <= t_alpha;
                        hop_toggle    <= 1'b0;
                        held          <= '0;
                        state         <= S_RERUN;
                    end else if (recentre) begin
                        // A band step before the first lock of a calibrated entry moves only
                        // the calibration's own residual, which is no drift, so it is not
                        // converted and the state follows lock as on any other edge.
                        if (written || settled) begin
                            md_a     <= 25'(recentre_code) - 25'(integ_ref);
                            md_b     <= {op_kdco, 10'b0};
                            md_c     <= 26'(op_nq);
                            md_start <= 1'b1;
                            state    <= S_RECENTRE;
                        end
                    end else if (command) begin
                        cmd_take <= 1'b1;
                        refused  <= 1'b0;
                        if (take_stop) begin
                            clear_status();
                            snapshot(AFTER_STOP);
                        end else if (take_cal) begin
                            clear_status();
                            open_loop();
                            start_calibration();
                        end else if (take_hop && mode_hop) begin
                            target <= cmd_entry;
                            snapshot(AFTER_HOP);
                        end else
                            refused <= 1'b1;
                    end else if (lock_ok && !written)
                        snapshot(AFTER_BACK);
                end

                // DRIFT NOW, AND THE WRITE-BACK WHEN LOCKED
                // The integrator counts as drift only in lock. At the first lock of an
                // entry that was calibrated but never settled, its offset is the
                // calibration's own residual, so it becomes the reference for later
                // snapshots and the entry is written with the drift term as it stands.
                S_SNAP: begin
                    if (md_done) begin
                        written <= 1'b1;
                        if (!snap_lock)
                            ppm_now <= drift;
                        else if (!tbl_settled) begin
                            ppm_now   <= drift;
                            integ_ref <= snap_code;
                        end else
                            ppm_now <= md_ppm;
                        if (snap_lock) begin
                            tbl_we_codes <= 1'b1;
                            wr_index     <= entry;
                            wr_band      <= band_now;
                            wr_fine      <= fine_clamped(fine_base, snap_code);
                            wr_stamp     <= tbl_settled ? md_ppm : drift;
                        end
                        case (after)
                            AFTER_HOP: begin
                                tbl_index <= target;
                                hopping   <= 1'b1;
                                state     <= S_PRESET;
                            end
                            AFTER_STOP: begin
                                drift <= snap_lock && tbl_settled ? md_ppm : drift;
                                open_loop();
                                state <= S_IDLE;
                            end
                            default: state <= lock_ok ? S_LOCK : S_RUN;
                        endcase
                    end
                end

                S_RECENTRE: begin
                    if (md_done) begin
                        drift     <= md_ppm;
                        integ_ref <= '0;
                        state     <= lock_ok ? S_LOCK : S_RUN;
                    end
                end

                S_RERUN: begin
                    if (held == 3'(RERUN_CYCLES - 1)) begin
                        div_rst_n <= 1'b1;
                        state     <= S_RUN;
                    end else
                        held <= held + 3'd1;
                end

                default: fail(E_ENTRY);
            endcase
        end
    end

    // STEPS SHARED BY SEVERAL STATES
    // Calibration restarts the drift term, so every entry it does not visit is invalid.
    task automatic start_calibration();
        logic [7:0] points;
        points = mode_hop ? cal_mask : 8'd1 << active;
        if (!mode_hop) begin
            tbl_we_n <= 1'b1;
            wr_index <= active;
            wr_nint  <= n_nint;
            wr_alpha <= n_alpha;
        end
        tbl_clear <= 1'b1;
        drift     <= '0;
        first     <= 1'b1;
        pending   <= points;
        tbl_index <= mode_hop ? lowest(points) : active;
        state     <= S_CAL;
    endtask

    task automatic snapshot(input logic [1:0] next);
        after     <= next;
        snap_lock <= lock_ok;
        snap_code <= integ_code;
        tbl_index <= entry;
        md_a      <= 25'(integ_code) - 25'(integ_ref);
        md_b      <= {op_kdco, 10'b0};
        md_c      <= 26'(op_nq);
        md_start  <= 1'b1;
        state     <= S_SNAP;
    endtask

    task automatic forget_recovery();
        recovering <= 1'b0;
        restarts   <= '0;
        fell_back  <= 1'b0;
    endtask

    // A command's clearing of the error code, lost and the restart count. The time-out count
    // restarts too, since a STOP leaves the loop closed while it writes back.
    task automatic clear_status();
        error_code  <= '0;
        error_entry <= '0;
        acquire     <= '0;
        clear_lost  <= 1'b1;
        forget_recovery();
    endtask

    task automatic open_loop();
        div_rst_n     <= 1'b0;
        close         <= 1'b0;
        hop_toggle    <= 1'b0;
        rerun         <= 1'b0;
        watchdog_seen <= 1'b0;
    endtask

    // An error holds the loop open at the preset, so the output never runs at a wrong frequency.
    task automatic fail(input logic [3:0] code);
        error_code  <= code;
        error_entry <= tbl_index;
        fallback    <= 1'b0;
        forget_recovery();
        bs_abort    <= 1'b1;
        run_count   <= 1'b0;
        counted     <= 1'b0;
        open_loop();
        state       <= S_ERROR;
    endtask

    // close rises in HOLD, with the divider held: the count on RUN leaves it running.
    task automatic close_loop();
        div_rst_n <= 1'b0;
        count     <= '0;
        run_count <= 1'b0;
        counted   <= 1'b0;
        state     <= S_HOLD;
    endtask

    function automatic logic [6:0] fine_clamped(input logic [6:0] base_code, input logic signed [8:0] offset);
        logic signed [10:0] sum;
        sum = 11'($signed({1'b0, base_code})) + 11'(offset);
        return sum < 0 ? 7'd0 : sum > 11'sd64 ? 7'd64 : sum[6:0];
    endfunction

    // FDC ON AT THE FIRST DIVIDER EDGE
    // pre and fdc_on are flop outputs on div_clk with nothing after them: the ADC
    // samples 50 to 100 ps after this edge and VC must be released by then without
    // having moved. The reset is div_rst_n, and div_clk is quiet when it is released
    // because the divider is still held at that moment. close changes only while the
    // divider is held, so during band search the divider runs with PRE high.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            pre    <= 1'b1;
            fdc_on <= 1'b0;
        end else if (close) begin
            pre    <= 1'b0;
            fdc_on <= 1'b1;
        end
    end

    // N is written only with the loop open, so it always reads the point the loop runs on.
    assign n_open          = state == S_BIAS || state == S_IDLE || state == S_ERROR;
    assign point_nint      = t_nint;
    assign point_alpha     = t_alpha;
    assign watchdog        = ref_lost || div_stopped || loss || watchdog_seen;
    assign recover_due     = recover == VW'(RECOVER_CYCLES);
    assign hold            = rerun || (watchdog && close);
    assign released        = close && state != S_HOLD && state != S_RERUN;
    assign armed           = released;
    assign search          = state == S_SEARCH;
    assign counting        = state == S_COUNT || state == S_VERIFY;
    assign load            = state == S_APPLY;
    // In lock the band steps once the write-back has set the integrator's reference. Out of
    // lock the loop restarts one band over when the fine code has sat at a rail for
    // RAIL_CYCLES, because a hop's preset may lie beyond half the fine bank and the phase
    // then never settles. Both are held off at an edge where the sequencer leaves RUN or
    // LOCK, so that the band step's pulse always finds it in one of them.
    assign recentre_enable = !recentre && !(cmd_valid && !cmd_take) && state == S_LOCK && lock_ok && written
                             && !hold;
    assign reload_enable   = !recentre && !(cmd_valid && !cmd_take) && state == S_RUN && !lock_ok
                             && !hold && railed == 5'(RAIL_CYCLES);

endmodule
