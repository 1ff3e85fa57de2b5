// Configuration and status registers on a synchronous bus, with the DVFS table.
`timescale 1ps/1fs

module atc_regs (
    input  logic               clk_ref,
    input  logic               rst_n,

    // BUS
    input  logic               sel,
    input  logic               we,
    input  logic        [6:0]  addr,
    input  logic        [15:0] wdata,
    output logic        [15:0] rdata,         // combinational from addr while sel is high

    // CONFIGURATION
    output logic        [4:0]  n_nint,
    output logic signed [7:0]  n_alpha,
    input  logic               n_open,        // N takes a bus write
    output logic               n_write,       // a bus write to N at this edge
    input  logic               point_we,      // N takes the point of a preset
    input  logic        [4:0]  point_nint,
    input  logic signed [7:0]  point_alpha,
    output logic               mode_hop,
    output logic               qnc_en,
    output logic        [2:0]  active,
    output logic        [7:0]  cal_mask,
    output logic        [6:0]  band_step,     // fine LSBs, 0 turns re-centring off
    input  logic               band_step_we,  // calibration's measured band step
    input  logic        [6:0]  band_step_measured,

    // COMMAND
    output logic        [2:0]  cmd,
    output logic        [2:0]  cmd_entry,
    output logic               cmd_valid,
    input  logic               cmd_take,

    // TABLE, ONE PORT FOR THE SEQUENCER
    input  logic        [2:0]  tbl_index,
    output logic               tbl_valid,
    output logic               tbl_settled,   // codes written back from lock since calibration
    output logic        [4:0]  tbl_nint,
    output logic signed [7:0]  tbl_alpha,
    output logic        [5:0]  tbl_band,
    output logic        [6:0]  tbl_fine,
    output logic        [15:0] tbl_kdco,
    output logic        [7:0]  tbl_kp,
    output logic        [7:0]  tbl_ki,
    output logic signed [23:0] tbl_stamp,
    input  logic        [2:0]  wr_index,
    input  logic               tbl_clear,     // every entry invalid
    input  logic               tbl_we_n,      // nint, alpha
    input  logic               tbl_we_codes,  // band, fine, stamp, and settled unless calibrating
    input  logic               tbl_we_cal,    // kdco, kp, ki, and valid
    input  logic        [4:0]  wr_nint,
    input  logic signed [7:0]  wr_alpha,
    input  logic        [5:0]  wr_band,
    input  logic        [6:0]  wr_fine,
    input  logic        [15:0] wr_kdco,
    input  logic        [7:0]  wr_kp,
    input  logic        [7:0]  wr_ki,
    input  logic signed [23:0] wr_stamp,

    // PV, WRITTEN BY CALIBRATION ONLY
    input  logic               pv_we,
    input  logic        [1:0]  pv_value,
    output logic        [1:0]  pv,

    // STATUS
    input  logic        [4:0]  state,        // bit 4 reads at STATUS[10]
    input  logic               lock,
    input  logic               lost,
    input  logic        [2:0]  cause,
    output logic               lost_clear,    // STATUS written with bit 5 set
    input  logic               refused,
    input  logic        [3:0]  error_code,
    input  logic        [2:0]  error_entry,
    input  logic signed [23:0] drift,
    input  logic        [5:0]  band_now,
    input  logic        [6:0]  fine_now,
    input  logic        [2:0]  entry_now
);

    localparam int ENTRIES = 8;

    // ADDRESSES
    localparam logic [6:0] A_CMD        = 7'h00;
    localparam logic [6:0] A_N          = 7'h01;
    localparam logic [6:0] A_MODE       = 7'h02;
    localparam logic [6:0] A_CALMASK    = 7'h03;
    localparam logic [6:0] A_BANDSTEP   = 7'h04;
    localparam logic [6:0] A_PV         = 7'h05;
    localparam logic [6:0] A_STATUS     = 7'h06;
    localparam logic [6:0] A_ERROR      = 7'h07;
    localparam logic [6:0] A_DRIFT_LOW  = 7'h08;
    localparam logic [6:0] A_DRIFT_HIGH = 7'h09;
    localparam logic [6:0] A_CODES      = 7'h0a;
    localparam logic [6:0] A_ENTRY      = 7'h0b;

    // Table words sit at 0x40 + 8 j + w.
    localparam int W_N     = 0;
    localparam int W_CODES = 1;
    localparam int W_KDCO  = 2;
    localparam int W_GAIN  = 3;
    localparam int W_STAMP_LOW  = 4;
    localparam int W_STAMP_HIGH = 5;

    logic               e_valid [ENTRIES];
    logic               e_settled [ENTRIES];
    logic        [4:0]  e_nint  [ENTRIES];
    logic signed [7:0]  e_alpha [ENTRIES];
    logic        [5:0]  e_band  [ENTRIES];
    logic        [6:0]  e_fine  [ENTRIES];
    logic        [15:0] e_kdco  [ENTRIES];
    logic        [7:0]  e_kp    [ENTRIES];
    logic        [7:0]  e_ki    [ENTRIES];
    logic signed [23:0] e_stamp [ENTRIES];

    logic       bus_write, table_word;
    logic [2:0] bus_entry, bus_word;

    assign bus_write  = sel && we;
    assign table_word = addr[6];
    assign bus_entry  = addr[5:3];
    assign bus_word   = addr[2:0];

    // CONTROL REGISTERS
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            n_nint    <= 5'd20;
            n_alpha   <= '0;
            mode_hop  <= 1'b0;
            qnc_en    <= 1'b1;
            active    <= '0;
            cal_mask  <= 8'h01;
            band_step <= 7'd54;
            cmd       <= '0;
            cmd_entry <= '0;
            cmd_valid <= 1'b0;
            pv        <= '0;
        end else begin
            if (cmd_take)
                cmd_valid <= 1'b0;
            if (bus_write && !table_word) begin
                case (addr)
                    A_CMD: if (wdata[2:0] != 3'd0) begin
                        cmd       <= wdata[2:0];
                        cmd_entry <= wdata[6:4];
                        cmd_valid <= 1'b1;
                    end
                    // The sequencer refuses N with the loop closed, so N always reads the
                    // point in use.
                    A_N: if (n_open) begin
                        n_nint  <= wdata[12:8];
                        n_alpha <= wdata[7:0];
                    end
                    A_MODE: begin
                        mode_hop <= wdata[0];
                        qnc_en   <= wdata[1];
                        active   <= wdata[6:4];
                    end
                    A_CALMASK:  cal_mask  <= wdata[7:0];
                    A_BANDSTEP: band_step <= wdata[6:0];
                    default: ;  // PV and status are read-only
                endcase
            end
            if (point_we) begin
                n_nint  <= point_nint;
                n_alpha <= point_alpha;
            end
            if (pv_we)
                pv <= pv_value;
            if (band_step_we)
                band_step <= band_step_measured;
        end
    end

    // TABLE
    // The sequencer's write wins over a bus write to the same entry in the same cycle.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            for (int j = 0; j < ENTRIES; j++) begin
                e_valid[j]   <= 1'b0;
                e_settled[j] <= 1'b0;
                e_nint[j]    <= 5'd20;
                e_alpha[j] <= '0;
                e_band[j]  <= '0;
                e_fine[j]  <= 7'd32;
                e_kdco[j]  <= '0;
                e_kp[j]    <= '0;
                e_ki[j]    <= '0;
                e_stamp[j] <= '0;
            end
        end else begin
            if (bus_write && table_word) begin
                case (int'(bus_word))
                    W_N: begin
                        e_valid[bus_entry]   <= wdata[15];
                        e_settled[bus_entry] <= wdata[14];
                        e_nint[bus_entry]    <= wdata[12:8];
                        e_alpha[bus_entry] <= wdata[7:0];
                    end
                    W_CODES: begin
                        e_band[bus_entry] <= wdata[13:8];
                        e_fine[bus_entry] <= wdata[6:0];
                    end
                    W_KDCO: e_kdco[bus_entry] <= wdata;
                    W_GAIN: begin
                        e_kp[bus_entry] <= wdata[15:8];
                        e_ki[bus_entry] <= wdata[7:0];
                    end
                    W_STAMP_LOW:  e_stamp[bus_entry][15:0]  <= wdata;
                    W_STAMP_HIGH: e_stamp[bus_entry][23:16] <= wdata[7:0];
                    default: ;
                endcase
            end
            if (tbl_clear)
                for (int j = 0; j < ENTRIES; j++)
                    e_valid[j] <= 1'b0;
            if (tbl_we_n) begin
                e_nint[wr_index]  <= wr_nint;
                e_alpha[wr_index] <= wr_alpha;
            end
            if (tbl_we_codes) begin
                e_band[wr_index]    <= wr_band;
                e_fine[wr_index]    <= wr_fine;
                e_stamp[wr_index]   <= wr_stamp;
                e_settled[wr_index] <= !tbl_we_cal;
            end
            if (tbl_we_cal) begin
                e_kdco[wr_index]  <= wr_kdco;
                e_kp[wr_index]    <= wr_kp;
                e_ki[wr_index]    <= wr_ki;
                e_valid[wr_index] <= 1'b1;
            end
        end
    end

    // Cause's third bit and the state's fifth sit above the refused bit, so causes 1 to 3
    // and states 0 to 15 read as before.
    logic [15:0] status;

    assign status = {cmd_valid, 4'b0, state[4], cause[2], refused, cause[1:0], lost, lock, state[3:0]};

    assign lost_clear = bus_write && !table_word && addr == A_STATUS && wdata[5];
    assign n_write    = bus_write && !table_word && addr == A_N;

    assign tbl_valid   = e_valid[tbl_index];
    assign tbl_settled = e_settled[tbl_index];
    assign tbl_nint  = e_nint[tbl_index];
    assign tbl_alpha = e_alpha[tbl_index];
    assign tbl_band  = e_band[tbl_index];
    assign tbl_fine  = e_fine[tbl_index];
    assign tbl_kdco  = e_kdco[tbl_index];
    assign tbl_kp    = e_kp[tbl_index];
    assign tbl_ki    = e_ki[tbl_index];
    assign tbl_stamp = e_stamp[tbl_index];

    // READ
    logic signed [23:0] stamp_read;
    logic        [15:0] stamp_low, stamp_high, drift_low, drift_high;

    assign stamp_read = e_stamp[bus_entry];
    assign stamp_low  = stamp_read[15:0];
    assign stamp_high = {{8{stamp_read[23]}}, stamp_read[23:16]};
    assign drift_low  = drift[15:0];
    assign drift_high = {{8{drift[23]}}, drift[23:16]};

    always_comb begin
        rdata = '0;
        if (sel) begin
            if (table_word) begin
                case (int'(bus_word))
                    W_N:          rdata = {e_valid[bus_entry], e_settled[bus_entry], 1'b0, e_nint[bus_entry], e_alpha[bus_entry]};
                    W_CODES:      rdata = {2'b0, e_band[bus_entry], 1'b0, e_fine[bus_entry]};
                    W_KDCO:       rdata = e_kdco[bus_entry];
                    W_GAIN:       rdata = {e_kp[bus_entry], e_ki[bus_entry]};
                    W_STAMP_LOW:  rdata = stamp_low;
                    W_STAMP_HIGH: rdata = stamp_high;
                    default:      rdata = '0;
                endcase
            end else begin
                case (addr)
                    A_CMD:        rdata = {cmd_valid, 8'b0, cmd_entry, 1'b0, cmd};
                    A_N:          rdata = {3'b0, n_nint, n_alpha};
                    A_MODE:       rdata = {9'b0, active, 2'b0, qnc_en, mode_hop};
                    A_CALMASK:    rdata = {8'b0, cal_mask};
                    A_BANDSTEP:   rdata = {9'b0, band_step};
                    A_PV:         rdata = {14'b0, pv};
                    A_STATUS:     rdata = status;
                    A_ERROR:      rdata = {9'b0, error_entry, error_code};
                    A_DRIFT_LOW:  rdata = drift_low;
                    A_DRIFT_HIGH: rdata = drift_high;
                    A_CODES:      rdata = {2'b0, band_now, 1'b0, fine_now};
                    A_ENTRY:      rdata = {13'b0, entry_now};
                    default:      rdata = '0;
                endcase
            end
        end
    end

endmodule
