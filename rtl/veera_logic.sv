// VEERA loop logic
//
// Registers (word address, clk_ref domain, rdata one cycle after addr)
//   0x00 CONTROL  rw  [0] lms_enable [1] offset_enable [2] standby [5:4] point [12:8] trim
//   0x01 COMMAND  wo  [0] start [1] switch [2] stop [3] clear flags [4] clear tap table and fine gain
//   0x02 STATUS   ro  [0] lock [1] freq_lock [2] cal_done [3] cal_fail [4] in_standby
//                     [5] busy [6] lock_lost [7] switch_error [9:8] active point
//                     [11:10] failed point [15:12] state [20:16] band
//   0x03 SEARCH   ro  [4:0] band found [31:8] signed count error
//   0x04 TAPS     rw  [3:0] coarse tap, ro [31:8] its signed offset in eighths of a code
//   0x05 FINE     ro  [8:0] fine-span gain in 1/256
//   0x10+4i FREQ  rw  [15:0] frac [19:16] n_int [31] valid
//   0x11+4i BAND  rw  [4:0] band [8] calibrated
//   0x12+4i GAIN  rw  [15:0] gain [16] converged

module veera_logic (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        sign,
    input  logic        window,

    // register port
    input  logic [5:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    output logic [31:0] rdata,

    // analog controls
    output logic        en,
    output logic        guard_en,
    output logic        hold,
    output logic        vmid_en,
    output logic        mmd_rst,
    output logic [4:0]  band,
    output logic [7:0]  code,
    output logic [3:0]  mod,
    output logic [4:0]  trim,

    // status
    output logic        lock,
    output logic        freq_lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        in_standby,
    output logic        busy
);

    logic [1:0]       reset_ref_stages;
    logic [1:0]       reset_fb_stages;
    logic             rst_ref_n;
    logic             rst_fb_n;
    logic             core_rst_n;
    logic             lock_rst_n;

    logic             lms_enable;
    logic             offset_enable;
    logic             standby_request;
    logic [1:0]       target;
    logic [4:0]       trim_preset;
    logic             start;
    logic             switch_point;
    logic             stop;
    logic             clear_flags;
    logic             clear_taps;
    logic             clear_taps_toggle;
    logic [3:0]       read_tap;
    logic [6:0]       read_offset;
    logic [8:0]       fine_gain;
    logic             write_freq;
    logic             write_band;
    logic             write_gain;
    logic [1:0]       write_index;
    logic [31:0]      write_data;

    logic [3:0]       table_valid;
    logic [3:0][3:0]  table_n_int;
    logic [3:0][15:0] table_frac;
    logic [3:0][4:0]  table_band;
    logic [3:0]       table_calibrated;
    logic [3:0][15:0] table_gain;
    logic [3:0]       table_converged;

    logic             store_band;
    logic [1:0]       store_band_index;
    logic [4:0]       store_band_value;
    logic             store_gain;
    logic [1:0]       store_gain_index;
    logic [15:0]      store_gain_value;
    logic             store_gain_converged;

    logic             search_start;
    logic             search_busy;
    logic             search_done;
    logic             search_fail;
    logic [4:0]       search_band;
    logic signed [23:0] search_error;
    logic             searching;

    logic             stage;
    logic             switch_start;
    logic [1:0]       point_index;
    logic             switch_busy;
    logic             switch_done;
    logic             switch_timeout;
    logic [1:0]       active_index;

    logic             sleep;
    logic             standby_freeze;
    logic             standby_hold;
    logic             standby_power_down;
    logic             standby_divider_reset;
    logic             standby_asleep;
    logic             standby_woken;

    logic             lock_reset;
    logic             core_run;
    logic             lms_run;
    logic             offset_run;
    logic [3:0]       state_code;
    logic [1:0]       fail_index;
    logic             switch_error;
    logic             lock_lost;

    logic             request;
    logic             request_load;
    logic             acknowledge;
    logic [15:0]      gain_snapshot;
    logic [4:0]       next_band;
    logic [3:0]       next_n_int;
    logic [15:0]      next_frac;
    logic [15:0]      next_gain;
    logic [4:0]       next_trim;
    logic [4:0]       core_band;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0]      gain;
    /* verilator lint_on UNUSEDSIGNAL */

    // release reset synchronously in each clock domain
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) reset_ref_stages <= '0;
        else        reset_ref_stages <= {reset_ref_stages[0], 1'b1};
    end

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) reset_fb_stages <= '0;
        else        reset_fb_stages <= {reset_fb_stages[0], 1'b1};
    end

    assign rst_ref_n  = reset_ref_stages[1];
    assign rst_fb_n   = reset_fb_stages[1];
    assign core_rst_n = rst_ref_n && core_run;
    assign lock_rst_n = rst_ref_n && !lock_reset;

    veera_regs regs (
        .clk_ref         (clk_ref),
        .rst_n           (rst_ref_n),
        .addr            (addr),
        .wdata           (wdata),
        .we              (we),
        .rdata           (rdata),
        .lms_enable      (lms_enable),
        .offset_enable   (offset_enable),
        .standby_request (standby_request),
        .target          (target),
        .trim_preset     (trim_preset),
        .start           (start),
        .switch_point    (switch_point),
        .stop            (stop),
        .clear_flags     (clear_flags),
        .clear_taps      (clear_taps),
        .write_freq      (write_freq),
        .write_band      (write_band),
        .write_gain      (write_gain),
        .write_index     (write_index),
        .write_data      (write_data),
        .read_tap        (read_tap),
        .read_offset     (read_offset),
        .fine_gain       (fine_gain),
        .status          ({11'd0, band, state_code, fail_index, active_index, switch_error,
                           lock_lost, busy, in_standby, cal_fail, cal_done, freq_lock, lock}),
        .search_result   ({search_error, 3'd0, search_band}),
        .valid           (table_valid),
        .n_int           (table_n_int),
        .frac            (table_frac),
        .band            (table_band),
        .calibrated      (table_calibrated),
        .gain            (table_gain),
        .converged       (table_converged)
    );

    veera_op_table op_table (
        .clk_ref              (clk_ref),
        .rst_n                (rst_ref_n),
        .write_freq           (write_freq),
        .write_band           (write_band),
        .write_gain           (write_gain),
        .write_index          (write_index),
        .write_data           (write_data),
        .store_band           (store_band),
        .store_band_index     (store_band_index),
        .store_band_value     (store_band_value),
        .store_gain           (store_gain),
        .store_gain_index     (store_gain_index),
        .store_gain_value     (store_gain_value),
        .store_gain_converged (store_gain_converged),
        .valid                (table_valid),
        .n_int                (table_n_int),
        .frac                 (table_frac),
        .band                 (table_band),
        .calibrated           (table_calibrated),
        .gain                 (table_gain),
        .converged            (table_converged)
    );

    veera_sequencer sequencer (
        .clk_ref               (clk_ref),
        .rst_n                 (rst_ref_n),
        .start                 (start),
        .stop                  (stop),
        .switch_point          (switch_point),
        .standby_request       (standby_request),
        .target                (target),
        .valid                 (table_valid),
        .calibrated            (table_calibrated),
        .lms_enable            (lms_enable),
        .offset_enable         (offset_enable),
        .search_start          (search_start),
        .search_done           (search_done),
        .search_fail           (search_fail),
        .search_band           (search_band),
        .searching             (searching),
        .store_band            (store_band),
        .store_band_index      (store_band_index),
        .store_band_value      (store_band_value),
        .stage                 (stage),
        .switch_start          (switch_start),
        .point_index           (point_index),
        .switch_done           (switch_done),
        .switch_timeout        (switch_timeout),
        .sleep                 (sleep),
        .standby_freeze        (standby_freeze),
        .standby_hold          (standby_hold),
        .standby_power_down    (standby_power_down),
        .standby_divider_reset (standby_divider_reset),
        .standby_woken         (standby_woken),
        .lock                  (lock),
        .freq_lock             (freq_lock),
        .lock_reset            (lock_reset),
        .en                    (en),
        .guard_en              (guard_en),
        .hold                  (hold),
        .vmid_en               (vmid_en),
        .mmd_rst               (mmd_rst),
        .core_run              (core_run),
        .lms_run               (lms_run),
        .offset_run            (offset_run),
        .state_code            (state_code),
        .cal_done              (cal_done),
        .cal_fail              (cal_fail),
        .fail_index            (fail_index),
        .switch_error          (switch_error),
        .lock_lost             (lock_lost),
        .clear_flags           (clear_flags)
    );

    veera_band_search band_search (
        .clk_ref   (clk_ref),
        .clk_fb    (clk_fb),
        .rst_ref_n (rst_ref_n),
        .rst_fb_n  (rst_fb_n),
        .enable    (searching),
        .start     (search_start),
        .n_int     (next_n_int),
        .frac      (next_frac),
        .busy      (search_busy),
        .done      (search_done),
        .fail      (search_fail),
        .band      (search_band),
        .error     (search_error)
    );

    veera_point_switch point_switch (
        .clk_ref              (clk_ref),
        .rst_n                (rst_ref_n),
        .core_running         (core_run),
        .stage                (stage),
        .switch_point         (switch_start),
        .index                (point_index),
        .trim_preset          (trim_preset),
        .lms_active           (lms_run),
        .table_n_int          (table_n_int),
        .table_frac           (table_frac),
        .table_band           (table_band),
        .table_gain           (table_gain),
        .table_converged      (table_converged),
        .store_gain           (store_gain),
        .store_gain_index     (store_gain_index),
        .store_gain_value     (store_gain_value),
        .store_gain_converged (store_gain_converged),
        .request              (request),
        .request_load         (request_load),
        .acknowledge          (acknowledge),
        .gain_snapshot        (gain_snapshot),
        .next_band            (next_band),
        .next_n_int           (next_n_int),
        .next_frac            (next_frac),
        .next_gain            (next_gain),
        .next_trim            (next_trim),
        .active_index         (active_index),
        .busy                 (switch_busy),
        .done                 (switch_done),
        .timeout              (switch_timeout)
    );

    veera_standby standby (
        .clk_ref       (clk_ref),
        .rst_n         (rst_ref_n),
        .sleep         (sleep),
        .freeze        (standby_freeze),
        .hold          (standby_hold),
        .power_down    (standby_power_down),
        .divider_reset (standby_divider_reset),
        .asleep        (standby_asleep),
        .woken         (standby_woken)
    );

    // hand the table clear to clk_fb as a toggle
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)      clear_taps_toggle <= 1'b0;
        else if (clear_taps) clear_taps_toggle <= !clear_taps_toggle;
    end

    // show the trial band while the search runs
    assign core_band = searching ? search_band : next_band;

    veera_fb_core fb_core (
        .clk_fb        (clk_fb),
        .rst_n         (core_rst_n),
        .mmd_rst       (mmd_rst),
        .sign          (sign),
        .lms_run       (lms_run),
        .offset_run    (offset_run),
        .request       (request),
        .request_load  (request_load),
        .next_band     (core_band),
        .next_n_int    (next_n_int),
        .next_frac     (next_frac),
        .next_gain     (next_gain),
        .next_trim     (next_trim),
        .clear_taps    (clear_taps_toggle),
        .read_tap      (read_tap),
        .read_offset   (read_offset),
        .fine_gain     (fine_gain),
        .acknowledge   (acknowledge),
        .gain_snapshot (gain_snapshot),
        .band          (band),
        .mod           (mod),
        .code          (code),
        .trim          (trim),
        .gain          (gain)
    );

    veera_lock_detect lock_detect (
        .clk_ref   (clk_ref),
        .clk_fb    (clk_fb),
        .rst_ref_n (lock_rst_n),
        .rst_fb_n  (rst_fb_n),
        .window    (window),
        .lock      (lock),
        .freq_lock (freq_lock)
    );

    // report standby and the sequences in progress
    assign in_standby = standby_asleep;
    assign busy       = search_busy || switch_busy || (state_code != 4'd0 && state_code != 4'd7
                                                       && state_code != 4'd9);

endmodule
