// Sign-sign LMS of the DTC gain

module veera_lms #(
    parameter int SIGN_LATENCY = 1
) (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        reload,
    input  logic        sign_sample,
    input  logic [15:0] residue,
    input  logic [15:0] gain_preset,
    output logic [15:0] gain,
    output logic [15:0] gain_ahead,
    output logic        gain_rising,
    output logic        gain_falling
);

    localparam int LP_BITS = 19;
    localparam int DIFF_BITS = LP_BITS + 2;
    localparam logic signed [DIFF_BITS-1:0] QUARTER = DIFF_BITS'(1 << (LP_BITS - 2));

    // Hold the gain at or below 16352, the largest gain whose code for the
    // top residue (65535) still rounds to 255. Above it the DTC code clamps,
    // the clamped edge comes early, and the sampler's sign asks for more gain.
    localparam logic [15:0] CEILING = 16'd16352;

    logic [15:0]                 history [SIGN_LATENCY+1];
    logic [LP_BITS-1:0]          lowpass;
    logic                        loaded;
    logic [15:0]                 gain_register;
    logic signed [DIFF_BITS-1:0] difference;
    logic [15:0]                 paired;
    logic                        outlier;
    logic                        increase;
    logic                        step_up;
    logic                        step_down;

    // keep the residues until their sign arrives
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i <= SIGN_LATENCY; i++) history[i] <= '0;
        end else begin
            history[0] <= residue;
            for (int i = 1; i <= SIGN_LATENCY; i++) history[i] <= history[i-1];
        end
    end

    // The sign sampled one fb edge ago belongs to the comparison
    // SIGN_LATENCY edges before that, so its residue is one stage deeper.
    assign paired = history[SIGN_LATENCY];

    // compare against the low pass before it takes in this residue
    assign difference = $signed({2'b00, paired, 3'b000}) - $signed({2'b00, lowpass});
    assign outlier    = (difference > QUARTER) || (difference < -QUARTER);

    // low-pass the residue with alpha = 1/8
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            lowpass <= LP_BITS'(1 << (LP_BITS - 1));
        end else begin
            lowpass <= LP_BITS'($signed({2'b00, lowpass}) + (difference >>> 3));
        end
    end

    // Show the preset until the first fb edge loads it, because every flop
    // resets to a constant.
    assign gain = loaded ? gain_register : gain_preset;

    // step the gain by one LSB on each outlier, down only above the ceiling
    assign increase = (sign_sample == !difference[DIFF_BITS-1]);

    always_comb begin
        step_up   = 1'b0;
        step_down = 1'b0;
        if (!reload && enable && outlier) begin
            if (gain > CEILING) step_down = 1'b1;
            else if (increase && gain < CEILING) step_up = 1'b1;
            else if (!increase && gain != 16'h0000) step_down = 1'b1;
        end
    end

    // The DTC code multiplies by the gain one edge before it applies, so
    // it takes the gain without the coming step, and adds the step a
    // period later from the registered direction.
    assign gain_ahead = reload ? gain_preset : gain;

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            loaded        <= 1'b0;
            gain_register <= '0;
            gain_rising   <= 1'b0;
            gain_falling  <= 1'b0;
        end else begin
            loaded        <= 1'b1;
            gain_register <= step_up ? gain_ahead + 16'd1 : step_down ? gain_ahead - 16'd1 : gain_ahead;
            gain_rising   <= step_up;
            gain_falling  <= step_down;
        end
    end

endmodule
