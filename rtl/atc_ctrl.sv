// Loop logic of the FDC clock synthesiser, configured through the register bus.
`timescale 1ps/1fs

module atc_ctrl #(
    parameter int BIAS_CYCLES = 1024,  // 4.1 us
    parameter int HOLD_CYCLES = 2,
    parameter int D_SEARCH    = 16,    // divider modulus while band search counts
    parameter int LOCK_BOUND  = 64     // 1/256 cycle on the 16-period mean of the phase
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               div_clk,
    input  logic               div_ld,
    input  logic        [18:0] therm,

    // REGISTER BUS
    input  logic               sel,
    input  logic               we,
    input  logic        [6:0]  addr,
    input  logic        [15:0] wdata,
    output logic        [15:0] rdata,

    // ANALOG BLOCKS
    output logic        [4:0]  base,
    output logic        [3:0]  tail,
    output logic               div_rst_n,
    output logic               pre,
    output logic               fdc_on,
    output logic               clamp,
    output logic               lock,
    output logic        [5:0]  icp,
    output logic        [1:0]  pv,
    output logic        [5:0]  cb,
    output logic        [63:0] ft
);

    localparam int TAIL_SEARCH = 9;

    // DECODE
    logic        [4:0] count;
    logic signed [2:0] y;
    logic signed [2:0] e_hat;

    atc_decode decode (
        .therm (therm),
        .count (count),
        .y     (y),
        .e_hat (e_hat)
    );

    // REGISTERS
    logic        [4:0]  n_nint;
    logic signed [7:0]  n_alpha;
    logic               n_open, n_write, point_we;
    logic        [4:0]  point_nint;
    logic signed [7:0]  point_alpha;
    logic               mode_hop, qnc_en;
    logic        [2:0]  active;
    logic        [7:0]  cal_mask;
    logic        [6:0]  band_step, bs_band_step;
    logic               band_step_we;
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
    logic        [1:0]  pv_value, pv_calibrated;
    logic        [4:0]  state;
    logic        [3:0]  error_code;
    logic        [2:0]  error_entry, entry;
    logic               refused, lost, lost_clear, lock_held, lost_status;
    logic        [2:0]  cause, cause_status;
    logic signed [23:0] drift;
    logic        [6:0]  code;

    atc_regs regs (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .sel          (sel),
        .we           (we),
        .addr         (addr),
        .wdata        (wdata),
        .rdata        (rdata),
        .n_nint       (n_nint),
        .n_alpha      (n_alpha),
        .n_open       (n_open),
        .n_write      (n_write),
        .point_we     (point_we),
        .point_nint   (point_nint),
        .point_alpha  (point_alpha),
        .mode_hop     (mode_hop),
        .qnc_en       (qnc_en),
        .active       (active),
        .cal_mask     (cal_mask),
        .band_step    (band_step),
        .band_step_we (band_step_we),
        .band_step_measured (bs_band_step),
        .cmd          (cmd),
        .cmd_entry    (cmd_entry),
        .cmd_valid    (cmd_valid),
        .cmd_take     (cmd_take),
        .tbl_index    (tbl_index),
        .tbl_valid    (tbl_valid),
        .tbl_settled  (tbl_settled),
        .tbl_nint     (tbl_nint),
        .tbl_alpha    (tbl_alpha),
        .tbl_band     (tbl_band),
        .tbl_fine     (tbl_fine),
        .tbl_kdco     (tbl_kdco),
        .tbl_kp       (tbl_kp),
        .tbl_ki       (tbl_ki),
        .tbl_stamp    (tbl_stamp),
        .wr_index     (wr_index),
        .tbl_clear    (tbl_clear),
        .tbl_we_n     (tbl_we_n),
        .tbl_we_codes (tbl_we_codes),
        .tbl_we_cal   (tbl_we_cal),
        .wr_nint      (wr_nint),
        .wr_alpha     (wr_alpha),
        .wr_band      (wr_band),
        .wr_fine      (wr_fine),
        .wr_kdco      (wr_kdco),
        .wr_kp        (wr_kp),
        .wr_ki        (wr_ki),
        .wr_stamp     (wr_stamp),
        .pv_we        (pv_we),
        .pv_value     (pv_value),
        .pv           (pv_calibrated),
        .state        (state),
        .lock         (lock),
        .lost         (lost_status),
        .cause        (cause_status),
        .lost_clear   (lost_clear),
        .refused      (refused),
        .error_code   (error_code),
        .error_entry  (error_entry),
        .drift        (drift),
        .band_now     (cb),
        .fine_now     (code),
        .entry_now    (entry)
    );

    // BAND SEARCH AND GAINS
    logic               bs_start, bs_find_pv, bs_busy, bs_done, bs_search;
    logic        [2:0]  bs_error;
    logic        [1:0]  bs_pv, pv_search;
    logic        [5:0]  bs_band, cb_search;
    logic        [6:0]  bs_fine, ft_search;
    logic        [15:0] bs_kdco;
    logic               bs_abort, bs_measuring, count_start, count_done, count_fail;
    logic        [16:0] count_value;
    logic               gn_start, gn_busy, gn_done, gn_error;
    logic        [15:0] gn_kdco;
    logic        [7:0]  gn_kp, gn_ki;

    atc_bandsearch #(.D_SEARCH(D_SEARCH)) bandsearch (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .start     (bs_start),
        .find_pv   (bs_find_pv),
        .nint      (tbl_nint),
        .alpha     (tbl_alpha),
        .pv_in     (pv_calibrated),
        .busy      (bs_busy),
        .done      (bs_done),
        .error     (bs_error),
        .pv        (bs_pv),
        .band      (bs_band),
        .fine      (bs_fine),
        .kdco      (bs_kdco),
        .band_step (bs_band_step),
        .search    (bs_search),
        .cb_search (cb_search),
        .ft_search (ft_search),
        .pv_search (pv_search),
        .count_start (count_start),
        .abort       (bs_abort),
        .count_done  (count_done),
        .measuring   (bs_measuring),
        .count_fail  (count_fail),
        .count_value (count_value)
    );

    atc_gainnorm gainnorm (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (gn_start),
        .kdco    (gn_kdco),
        .busy    (gn_busy),
        .done    (gn_done),
        .kp      (gn_kp),
        .ki      (gn_ki),
        .error   (gn_error)
    );

    // SEQUENCER
    logic        [5:0]  seq_band;
    logic        [6:0]  seq_fine, fine_base;
    logic        [7:0]  kp, ki;
    logic               load, recentre_enable, reload_enable, recentre, seq_search, seq_counting;
    logic               seq_div_rst_n, seq_pre, hold, armed, clear_lost, end_code;
    logic               ref_lost_div, ref_lost, div_stopped, loss;
    logic signed [8:0]  recentre_code, integ_code;
    logic        [4:0]  nint, nint_hop;
    logic signed [7:0]  alpha, alpha_hop;
    logic               hop_toggle;

    atc_seq #(.BIAS_CYCLES(BIAS_CYCLES), .HOLD_CYCLES(HOLD_CYCLES), .D_COUNT(D_SEARCH)) seq (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .div_clk         (div_clk),
        .cmd             (cmd),
        .cmd_entry       (cmd_entry),
        .cmd_valid       (cmd_valid),
        .cmd_take        (cmd_take),
        .mode_hop        (mode_hop),
        .active          (active),
        .cal_mask        (cal_mask),
        .band_step       (band_step),
        .n_nint          (n_nint),
        .n_alpha         (n_alpha),
        .n_write         (n_write),
        .n_open          (n_open),
        .point_we        (point_we),
        .point_nint      (point_nint),
        .point_alpha     (point_alpha),
        .tbl_index       (tbl_index),
        .tbl_valid       (tbl_valid),
        .tbl_settled     (tbl_settled),
        .tbl_nint        (tbl_nint),
        .tbl_alpha       (tbl_alpha),
        .tbl_band        (tbl_band),
        .tbl_fine        (tbl_fine),
        .tbl_kdco        (tbl_kdco),
        .tbl_kp          (tbl_kp),
        .tbl_ki          (tbl_ki),
        .tbl_stamp       (tbl_stamp),
        .wr_index        (wr_index),
        .tbl_clear       (tbl_clear),
        .tbl_we_n        (tbl_we_n),
        .tbl_we_codes    (tbl_we_codes),
        .tbl_we_cal      (tbl_we_cal),
        .wr_nint         (wr_nint),
        .wr_alpha        (wr_alpha),
        .wr_band         (wr_band),
        .wr_fine         (wr_fine),
        .wr_kdco         (wr_kdco),
        .wr_kp           (wr_kp),
        .wr_ki           (wr_ki),
        .wr_stamp        (wr_stamp),
        .pv_we           (pv_we),
        .pv_value        (pv_value),
        .pv              (pv_calibrated),
        .bs_start        (bs_start),
        .bs_find_pv      (bs_find_pv),
        .bs_done         (bs_done),
        .bs_error        (bs_error),
        .bs_pv           (bs_pv),
        .bs_band         (bs_band),
        .bs_fine         (bs_fine),
        .bs_kdco         (bs_kdco),
        .bs_band_step    (bs_band_step),
        .band_step_we    (band_step_we),
        .bs_abort        (bs_abort),
        .cnt_start       (count_start),
        .cnt_done        (count_done),
        .cnt_fail        (count_fail),
        .cnt_value       (count_value),
        .gn_start        (gn_start),
        .gn_kdco         (gn_kdco),
        .gn_done         (gn_done),
        .gn_error        (gn_error),
        .gn_kp           (gn_kp),
        .gn_ki           (gn_ki),
        .lock            (lock_held),
        .end_code        (end_code),
        .ref_lost        (ref_lost),
        .div_stopped     (div_stopped),
        .loss            (loss),
        .hold            (hold),
        .armed           (armed),
        .clear_lost      (clear_lost),
        .band            (seq_band),
        .fine            (seq_fine),
        .kp              (kp),
        .ki              (ki),
        .load            (load),
        .recentre_enable (recentre_enable),
        .reload_enable   (reload_enable),
        .recentre        (recentre),
        .clamp           (clamp),
        .recentre_code   (recentre_code),
        .integ_code      (integ_code),
        .band_now        (cb),
        .fine_base       (fine_base),
        .nint            (nint),
        .alpha           (alpha),
        .hop_toggle      (hop_toggle),
        .nint_hop        (nint_hop),
        .alpha_hop       (alpha_hop),
        .div_rst_n       (seq_div_rst_n),
        .pre             (seq_pre),
        .fdc_on          (fdc_on),
        .search          (seq_search),
        .counting        (seq_counting),
        .state           (state),
        .error_code      (error_code),
        .error_entry     (error_entry),
        .refused         (refused),
        .drift           (drift),
        .entry           (entry)
    );

    // WATCHDOGS
    // The reference watchdog holds the divider and raises PRE itself, since without a
    // reference the sequencer has no clock. LOCK falls with it at once.
    atc_watchdog watchdog (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .div_clk      (div_clk),
        .div_rst_n    (seq_div_rst_n),
        .div_held_n   (div_rst_n),
        .fdc_on       (fdc_on),
        .armed        (armed),
        .counting     (bs_measuring),
        .ref_lost_div (ref_lost_div),
        .ref_lost     (ref_lost),
        .div_stopped  (div_stopped)
    );

    assign div_rst_n = seq_div_rst_n && !ref_lost_div;
    assign pre       = seq_pre || ref_lost_div;

    // PAIRING OF REFERENCE AND DIVIDER EDGES
    // Judged in lock only, where the trail keeps one divider edge in every reference period;
    // while the loop acquires a wrap is no fault. A divider held by STOP, CAL or a watchdog
    // clears its count, so the check also waits for the divider to run.
    logic       unpaired;
    logic [2:0] period_edges;

    atc_pairing pairing (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .div_clk    (div_clk),
        .div_held_n (div_rst_n),
        .fdc_on     (fdc_on),
        .judge      (lock_held && div_rst_n),
        .unpaired   (unpaired),
        .edges      (period_edges)
    );

    // MODULUS
    // While band search counts, the divider runs at D_SEARCH on the search codes, and
    // while the count on RUN does, on the preset codes.
    logic              searching;
    logic        [4:0] loop_base;
    logic        [3:0] loop_tail;
    logic        [4:0] nint_q;
    logic signed [7:0] alpha_q;
    logic signed [7:0] alpha_sample;

    assign searching = seq_search && bs_search;

    atc_modctl modctl (
        .div_ld       (div_ld),
        .div_clk      (div_clk),
        .div_rst_n    (div_rst_n),
        .y            (y),
        .nint         (nint),
        .alpha        (alpha),
        .hop_toggle   (hop_toggle),
        .nint_hop     (nint_hop),
        .alpha_hop    (alpha_hop),
        .base         (loop_base),
        .tail         (loop_tail),
        .nint_q       (nint_q),
        .alpha_q      (alpha_q),
        .alpha_sample (alpha_sample)
    );

    assign base = searching || seq_counting ? 5'(D_SEARCH - TAIL_SEARCH) : loop_base;
    assign tail = searching || seq_counting ? 4'(TAIL_SEARCH) : loop_tail;
    assign icp  = {1'b0, nint_q};

    // END CODES TWICE RUNNING
    // A lone end code is a sample beyond the ladder whose excess VC carries into the next
    // one, so the filter counts it. Twice running, the FDC has lost the reference period,
    // and the filter holds.
    logic end_code_last, end_run;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            end_code_last <= 1'b0;
        else
            end_code_last <= fdc_on && !hold && end_code;
    end

    assign end_run = end_code && end_code_last;

    // QNC AND FILTER
    // fdc_on and alpha_sample come from flops on DIV, like the comparator
    // latches. They change one trail after a reference edge, at least 150 ps
    // and well before the next, so the reference-clock flops take them as
    // plain data.
    logic signed [3:0]  qnc;
    logic signed [23:0] phase;
    logic               fine_rail;   // PI output at a rail, not the shaped code
    logic               filter_hold;

    // The filter and QNC hold from the edge that ends an unpaired period, and from the first
    // reference edge back after the reference watchdog has fired, which reaches the
    // sequencer only two edges later. Both samples were taken without their reference edge.
    // ref_lost_div has been steady since the gap, so it is read here as plain data.
    assign filter_hold = hold || unpaired || ref_lost_div;

    atc_qnc qnc_differentiator (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .run        (fdc_on && !filter_hold && !end_run),
        .hold       (filter_hold),
        .qnc_en     (qnc_en),
        .e_hat      (e_hat),
        .correction (qnc)
    );

    atc_filter filter (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .run             (fdc_on),
        .end_code        (end_run),
        .hold            (filter_hold),
        .y               (y),
        .alpha           (alpha_sample),
        .qnc             (qnc),
        .kp              (kp),
        .ki              (ki),
        .fine_preset     (searching ? ft_search : seq_fine),
        .band_preset     (searching ? cb_search : seq_band),
        .load            (load),
        .recentre_enable (recentre_enable),
        .reload_enable   (reload_enable),
        .band_step       (band_step),
        .ft              (ft),
        .cb              (cb),
        .code            (code),
        .clamp           (clamp),
        .rail            (fine_rail),
        .fine_base       (fine_base),
        .integ_code      (integ_code),
        .phase_qnc       (phase),
        .recentre        (recentre),
        .recentre_code   (recentre_code)
    );

    // PV, REGISTERED LIKE THE OTHER CODES
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            pv <= '0;
        else
            pv <= searching ? pv_search : pv_calibrated;
    end

    // LOCK
    logic band_left;

    assign end_code  = therm == '0 || therm == '1;
    assign band_left = code >= 7'd32 ? cb != 6'd63 : cb != 6'd0;

    // Lock detection restarts at a hop: the divider period in flight when the codes change
    // ends at the new frequency, so the ADC can clip twice running, and a loss judged there
    // would stand for nothing. Lock is judged on the 16-period mean of the phase after QNC,
    // because each period carries the ADC's residue; the bound comes from the model at ss
    // with the 99th-percentile comparator offsets.
    atc_lockdet #(.LOCK_BOUND(LOCK_BOUND)) lockdet (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .run         (fdc_on && !load && !hold),
        .phase       (phase),
        .end_code    (end_code),
        .fine_rail   (fine_rail),
        .band_left   (band_left),
        .ref_lost    (ref_lost),
        .div_stopped (div_stopped),
        .unpaired    (unpaired),
        .clear_lost  (clear_lost || lost_clear),
        .lock        (lock_held),
        .loss        (loss),
        .lost        (lost),
        .cause       (cause)
    );

    assign lock         = lock_held && !ref_lost_div;
    assign lost_status  = lost || ref_lost_div;
    assign cause_status = ref_lost_div ? 3'd4 : cause;

endmodule
