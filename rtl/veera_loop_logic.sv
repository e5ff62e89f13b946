// Loop logic top

module veera_loop_logic #(
    parameter int MOD_LATENCY  = 0,
    parameter int SIGN_LATENCY = 1
) (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        sign,
    input  logic        window,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic [15:0] gain_preset,
    input  logic [4:0]  trim_preset,
    input  logic [8:0]  fine_preset,
    input  logic        lms_enable,
    input  logic        offset_enable,
    output logic [3:0]  mod,
    output logic [7:0]  code,
    output logic [4:0]  trim,
    output logic [15:0] gain,
    output logic        lock,
    output logic        freq_lock
);

    logic [1:0]  reset_ref_stages;
    logic [2:0]  reset_fb_stages;
    logic        rst_ref_n;
    logic        rst_lead_n;
    logic        rst_early_n;
    logic        rst_offset_n;
    logic        rst_fb_n;
    logic [1:0]  freq_lock_stages;
    logic        freq_lock_fb;
    logic        sign_sample;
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
    logic [8:0]  fine_gain;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0]  read_offset;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [3:0]  mod_running;
    logic [7:0]  code_running;
    logic [9:0]  code_reset;
    logic        started;

    // release reset synchronously in each clock domain
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) reset_ref_stages <= '0;
        else        reset_ref_stages <= {reset_ref_stages[0], 1'b1};
    end

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) reset_fb_stages <= '0;
        else        reset_fb_stages <= {reset_fb_stages[1:0], 1'b1};
    end

    // The code's first stage and the accumulator's copy three edges early,
    // its second and third stages two edges and one edge early. The first
    // takes rst_n as it is, so rst_n must be released away from any clk_fb
    // edge: the benches release it while the divider is held or before its
    // first edge, as the sequencer does in the product.
    assign rst_ref_n    = reset_ref_stages[1];
    assign rst_lead_n   = rst_n;
    assign rst_early_n  = reset_fb_stages[0];
    assign rst_offset_n = reset_fb_stages[1];
    assign rst_fb_n     = reset_fb_stages[2];

    // synchronise freq_lock into clk_fb
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) freq_lock_stages <= '0;
        else           freq_lock_stages <= {freq_lock_stages[0], freq_lock};
    end

    assign freq_lock_fb = freq_lock_stages[1];

    // Sample sign into one flop before it fans out, because it can move
    // near the fb edge while the phase error is large.
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) sign_sample <= 1'b0;
        else           sign_sample <= sign;
    end

    // Hold frac while the core runs, because the code's first stage reads
    // it three fb periods early.
    veera_accumulator #(
        .MOD_LATENCY (MOD_LATENCY)
    ) accumulator (
        .clk_fb        (clk_fb),
        .rst_n         (rst_fb_n),
        .rst_lead_n    (rst_lead_n),
        .n_int         (n_int),
        .frac          (frac),
        .frac_kept     (frac),
        .frac_loaded   (frac),
        .load          (1'b0),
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

    // Until the first fb edge after reset, drive the divider and the DTC as
    // if the accumulator sat at zero on its ideal edge: the rounded modulus,
    // and the code of a full VCO period. The period that runs while reset is
    // released is not accumulated, so it must not take the carry path's 0.
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) started <= 1'b0;
        else           started <= 1'b1;
    end

    assign code_reset = 10'((gain_preset + 16'd32) >> 6);
    assign mod  = started ? mod_running  : n_int + {3'b000, frac[15]};
    assign code = started ? code_running : ((code_reset > 10'd255) ? 8'd255 : code_reset[7:0]);

    veera_lms #(
        .SIGN_LATENCY (SIGN_LATENCY)
    ) lms (
        .clk_fb       (clk_fb),
        .rst_n        (rst_fb_n),
        .enable       (lms_enable && freq_lock_fb),
        .reload       (1'b0),
        .sign_sample  (sign_sample),
        .residue      (residue),
        .gain_preset  (gain_preset),
        .gain         (gain),
        .gain_ahead   (gain_ahead),
        .gain_rising  (gain_rising),
        .gain_falling (gain_falling)
    );

    veera_tap_table #(
        .SIGN_LATENCY (SIGN_LATENCY)
    ) tap_table (
        .clk_fb       (clk_fb),
        .rst_n        (rst_fb_n),
        .enable       (lms_enable && freq_lock_fb),
        .clear        (1'b0),
        .gain_rising  (gain_rising),
        .gain_falling (gain_falling),
        .sign_sample  (sign_sample),
        .tap          (tap),
        .overflow     (overflow),
        .forming_tap  (forming_tap),
        .read_tap     (4'd0),
        .offset       (tap_offset),
        .read_offset  (read_offset)
    );

    veera_fine_gain #(
        .SIGN_LATENCY (SIGN_LATENCY)
    ) fine_span (
        .clk_fb        (clk_fb),
        .rst_n         (rst_fb_n),
        .enable        (lms_enable && freq_lock_fb),
        .clear         (1'b0),
        .preset        (fine_preset),
        .sign_sample   (sign_sample),
        .tap           (code_running[7:4]),
        .fine_position (fine_position),
        .clamped       (clamped),
        .fine_gain     (fine_gain)
    );

    veera_offset_loop offset_loop (
        .clk_fb       (clk_fb),
        .rst_n       (rst_fb_n),
        .enable      (offset_enable && freq_lock_fb),
        .sign_sample (sign_sample),
        .trim_preset (trim_preset),
        .trim        (trim)
    );

    veera_lock_detect lock_detect (
        .clk_ref   (clk_ref),
        .clk_fb    (clk_fb),
        .rst_ref_n (rst_ref_n),
        .rst_fb_n  (rst_fb_n),
        .window    (window),
        .lock      (lock),
        .freq_lock (freq_lock)
    );

endmodule
