// Feedback clock core

module veera_fb_core #(
    parameter int RESTART_EXTRA = 2
) (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        mmd_rst,
    input  logic        sign,
    input  logic        lms_run,
    input  logic        offset_run,
    input  logic        request,
    input  logic        request_load,
    input  logic [4:0]  next_band,
    input  logic [3:0]  next_n_int,
    input  logic [15:0] next_frac,
    input  logic [15:0] next_gain,
    input  logic [4:0]  next_trim,
    input  logic        clear_taps,
    input  logic [3:0]  read_tap,
    output logic [6:0]  read_offset,
    output logic [8:0]  fine_gain,
    output logic        acknowledge,
    output logic [15:0] gain_snapshot,
    output logic [4:0]  band,
    output logic [3:0]  mod,
    output logic [7:0]  code,
    output logic [4:0]  trim,
    output logic [15:0] gain
);

    // fine-span gain after reset and clear, for sixteen fine codes of 1.28 taps
    localparam logic [8:0] FINE_PRESET = 9'd200;

    logic [2:0]  reset_stages;
    logic        rst_lead_n;
    logic        rst_early_n;
    logic        rst_offset_n;
    logic        rst_fb_n;
    logic        lms_run_fb;
    logic        offset_run_fb;
    logic        request_fb;
    logic        request_pending;
    logic        reload_any;
    logic        reload_first;
    logic [1:0]  reload_count;
    logic        reload;
    logic        load_lead;
    logic        started;
    logic        sign_sample;
    logic [4:0]  active_band;
    logic [3:0]  active_n_int;
    logic [15:0] active_frac;
    logic [3:0]  point_n_int;
    logic [15:0] point_frac;
    logic        load_point;
    logic [15:0] residue_lead;
    logic [15:0] residue;
    logic [15:0] gain_ahead;
    logic        gain_rising;
    logic        gain_falling;
    logic [3:0]  tap;
    logic [3:0]  forming_tap;
    logic        overflow;
    logic signed [6:0] tap_offset;
    logic [6:0]  fine_position;
    logic        clamped;
    logic        clear_taps_fb;
    logic        clear_taps_seen;
    logic [3:0]  mod_running;
    logic [7:0]  code_running;
    logic [9:0]  code_reset;
    logic [3:0]  mod_base;
    logic        stretch;

    // Release reset on clk_fb: the code's first stage and the copy of the
    // accumulator three edges before the rest, its second and third stages
    // two edges and one edge before. The sequencer releases the core while
    // it holds the divider in reset, so clk_fb is stopped then, and the
    // first stage takes rst_n as it is; every later stage is released by a
    // flop, so that the pipeline fills in three fb periods.
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) reset_stages <= '0;
        else        reset_stages <= {reset_stages[1:0], 1'b1};
    end

    assign rst_lead_n   = rst_n;
    assign rst_early_n  = reset_stages[0];
    assign rst_offset_n = reset_stages[1];
    assign rst_fb_n     = reset_stages[2];

    // synchronise the adaptation enables and the request toggle
    veera_sync lms_sync     (.clk(clk_fb), .rst_n(rst_fb_n), .data(lms_run),    .synced(lms_run_fb));
    veera_sync offset_sync  (.clk(clk_fb), .rst_n(rst_fb_n), .data(offset_run), .synced(offset_run_fb));
    veera_sync request_sync (.clk(clk_fb), .rst_n(rst_fb_n), .data(request),    .synced(request_fb));
    veera_sync clear_sync   (.clk(clk_fb), .rst_n(rst_fb_n), .data(clear_taps), .synced(clear_taps_fb));

    // the table clear arrives as a toggle
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) clear_taps_seen <= 1'b0;
        else           clear_taps_seen <= clear_taps_fb;
    end

    assign request_pending = request_fb != acknowledge;

    // A request that loads a point is served over three fb edges, because
    // the code is formed three periods ahead. At the first the copy of the
    // accumulator and the code's first stage take the new point, and the
    // LMS its gain; at the third the rest of the core loads it. The next_*
    // values and request_load are held by the clk_ref side from the toggle
    // until the acknowledge.
    assign reload_any   = request_pending && request_load;
    assign reload_first = reload_any && reload_count == 2'd0;
    assign reload       = reload_any && reload_count == 2'd2;

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n)                              reload_count <= '0;
        else if (!reload_any || reload_count == 2'd2) reload_count <= '0;
        else                                        reload_count <= reload_count + 2'd1;
    end

    // Snapshot the gain at the first edge, before the LMS takes the new
    // point's, and acknowledge at the last.
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            acknowledge   <= 1'b0;
            gain_snapshot <= '0;
        end else if (request_pending) begin
            if (!request_load || reload_count == 2'd2) acknowledge <= request_fb;
            if (reload_count == 2'd0)                 gain_snapshot <= gain;
        end
    end

    // load the operating point at the first edge or on a request, and the
    // copy of the accumulator from three edges before
    assign load_point = !started || reload;
    assign load_lead  = !started || reload_any;

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            started      <= 1'b0;
            active_band  <= '0;
            active_n_int <= '0;
            active_frac  <= '0;
        end else begin
            started <= 1'b1;
            if (load_point) begin
                active_band  <= next_band;
                active_n_int <= next_n_int;
                active_frac  <= next_frac;
            end
        end
    end

    assign point_n_int = started ? active_n_int : next_n_int;
    assign point_frac  = started ? active_frac  : next_frac;
    assign band        = started ? active_band  : next_band;

    // Sample sign into one flop before it fans out, because it can move
    // near the fb edge while the phase error is large.
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) sign_sample <= 1'b0;
        else           sign_sample <= sign;
    end

    veera_accumulator accumulator (
        .clk_fb        (clk_fb),
        .rst_n         (rst_fb_n),
        .rst_lead_n    (rst_lead_n),
        .n_int         (point_n_int),
        .frac          (point_frac),
        .frac_kept     (active_frac),
        .frac_loaded   (next_frac),
        .load          (load_lead),
        .mod           (mod_running),
        .residue_lead  (residue_lead)
    );

    veera_dtc_code dtc_code (
        .clk_fb        (clk_fb),
        .rst_n         (rst_fb_n),
        .rst_early_n   (rst_early_n),
        .rst_lead_n    (rst_lead_n),
        .rst_offset_n  (rst_offset_n),
        .residue_lead  (residue_lead),
        .gain_ahead    (gain_ahead),
        .gain_rising   (gain_rising),
        .gain_falling  (gain_falling),
        .offset        (tap_offset),
        .fine_gain     (fine_gain),
        .forming_tap   (forming_tap),
        .residue       (residue),
        .tap           (tap),
        .overflow      (overflow),
        .fine_position (fine_position),
        .clamped       (clamped),
        .code          (code_running)
    );

    // Before the first fb edge, drive the rounded modulus and the code of a
    // full VCO period, as the loop logic does in preset mode.
    assign code_reset = 10'((next_gain + 16'd32) >> 6);
    assign mod_base = started ? mod_running : next_n_int + {3'b000, next_frac[15]};

    // Lengthen the first divider period after every divider reset by two
    // VCO periods. refd runs on while the divider is held, so the detector
    // holds up asserted, and a first fb edge ahead of the next refd edge
    // would pair every later fb edge with the refd edge before its own.
    // The longer period puts the first fb edge after that refd edge.
    always_ff @(posedge clk_fb or posedge mmd_rst) begin
        if (mmd_rst) stretch <= 1'b1;
        else         stretch <= 1'b0;
    end

    assign mod  = stretch ? mod_base + 4'(RESTART_EXTRA) : mod_base;
    assign code = started ? code_running : ((code_reset > 10'd255) ? 8'd255 : code_reset[7:0]);

    veera_lms lms (
        .clk_fb       (clk_fb),
        .rst_n        (rst_fb_n),
        .enable       (lms_run_fb && !reload_any),
        .reload       (reload_first),
        .sign_sample  (sign_sample),
        .residue      (residue),
        .gain_preset  (next_gain),
        .gain         (gain),
        .gain_ahead   (gain_ahead),
        .gain_rising  (gain_rising),
        .gain_falling (gain_falling)
    );

    // The table is shared by every point and left alone by a reload, so it
    // keeps its entries over a switch and through standby.
    veera_tap_table tap_table (
        .clk_fb       (clk_fb),
        .rst_n        (rst_fb_n),
        .enable       (lms_run_fb && !reload_any),
        .clear        (clear_taps_fb != clear_taps_seen),
        .gain_rising  (gain_rising),
        .gain_falling (gain_falling),
        .sign_sample  (sign_sample),
        .tap          (tap),
        .overflow     (overflow),
        .forming_tap  (forming_tap),
        .read_tap     (read_tap),
        .offset       (tap_offset),
        .read_offset  (read_offset)
    );

    // share, keep and clear the fine gain as the table
    veera_fine_gain fine_span (
        .clk_fb        (clk_fb),
        .rst_n         (rst_fb_n),
        .enable        (lms_run_fb && !reload_any),
        .clear         (clear_taps_fb != clear_taps_seen),
        .preset        (FINE_PRESET),
        .sign_sample   (sign_sample),
        .tap           (code_running[7:4]),
        .fine_position (fine_position),
        .clamped       (clamped),
        .fine_gain     (fine_gain)
    );

    veera_offset_loop offset_loop (
        .clk_fb       (clk_fb),
        .rst_n       (rst_fb_n),
        .enable      (offset_run_fb),
        .sign_sample (sign_sample),
        .trim_preset (next_trim),
        .trim        (trim)
    );

endmodule
