// DTC fine-span gain

module veera_fine_gain #(
    parameter int SIGN_LATENCY = 1,
    parameter int SPAN         = 3,
    parameter int FRACTION     = 4
) (
    input  logic       clk_fb,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       clear,
    input  logic [8:0] preset,
    input  logic       sign_sample,
    input  logic [3:0] tap,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [6:0] fine_position,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       clamped,
    output logic [8:0] fine_gain
);

    // A gain of 256 sends the fine position unscaled. The accumulator keeps
    // FRACTION bits below the gain's LSB.
    localparam int ACCUMULATOR_BITS = 9 + FRACTION;
    localparam logic [ACCUMULATOR_BITS-1:0] LOWEST  = ACCUMULATOR_BITS'(128 << FRACTION);
    localparam logic [ACCUMULATOR_BITS-1:0] HIGHEST = ACCUMULATOR_BITS'(256 << FRACTION);

    // clamp, tap and the fine position's quarter of each comparison
    logic [6:0]                  codes [SIGN_LATENCY+3];
    logic [6:0]                  entered;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0]                  previous;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [6:0]                  earlier;
    logic                        usable;
    logic [4:0]                  distance;
    logic [3:0]                  left;
    logic [2:0]                  since;
    logic                        crossing;
    logic                        settling;
    logic                        upward;
    logic                        jump;
    logic                        outer;
    logic                        raise;
    logic                        adapt;
    logic [ACCUMULATOR_BITS-1:0] accumulator;
    logic [ACCUMULATOR_BITS-1:0] start;
    logic                        loaded;

    // keep each comparison's code until its sign arrives
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i <= SIGN_LATENCY + 2; i++) codes[i] <= '0;
        end else begin
            codes[0] <= {clamped, tap, fine_position[6:5]};
            for (int i = 1; i <= SIGN_LATENCY + 2; i++) codes[i] <= codes[i-1];
        end
    end

    assign entered  = codes[SIGN_LATENCY];
    assign previous = codes[SIGN_LATENCY+1];
    assign earlier   = codes[SIGN_LATENCY+2];
    assign usable   = !entered[6] && !previous[6];
    assign distance = (entered[5:2] > previous[5:2]) ? {1'b0, entered[5:2]} - {1'b0, previous[5:2]}
                                                     : {1'b0, previous[5:2]} - {1'b0, entered[5:2]};
    assign crossing = usable && distance == 5'd1;

    // count the comparisons since a crossing into a neighbouring tap
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            left  <= '0;
            since <= 3'd7;
        end else if (crossing) begin
            left  <= previous[5:2];
            since <= 3'd1;
        end else if (entered[5:2] != previous[5:2]) begin
            since <= 3'd7;
        end else if (since != 3'd7) begin
            since <= since + 3'd1;
        end
    end

    // The step at a boundary between neighbouring taps holds the tap's own
    // offset, which the coarse-tap table takes, and the fine span's error,
    // which is the same at every boundary. Sixteen fine codes that span more
    // than a tap leave the tap entered short on the way up and long on the
    // way down, so the gain must fall.
    assign settling = crossing || (usable && distance == 5'd0 && since < 3'(SPAN));
    assign upward   = crossing ? entered[5:2] > previous[5:2] : entered[5:2] > left;

    // Where the code jumps over several taps the loop can't follow the
    // converter's error, so the sign tells the fine span directly. A span
    // that falls short leaves the outer high quarter short (refd leads).
    // A code that returns every second cycle (a channel of two residues) is
    // left to the gain LMS.
    assign jump  = usable && distance >= 5'd2 && entered != earlier;
    assign outer = entered[1:0] == 2'b00 || entered[1:0] == 2'b11;
    assign raise = settling ? sign_sample != upward : sign_sample == (entered[1:0] == 2'b11);
    assign adapt = enable && (settling || (jump && outer));

    // Show the preset until the first fb edge loads it, because every flop
    // resets to a constant.
    assign start = {preset, {FRACTION{1'b0}}};

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            loaded      <= 1'b0;
        end else if (!loaded || clear) begin
            accumulator <= start;
            loaded      <= 1'b1;
        end else if (adapt) begin
            if (raise && accumulator < HIGHEST) accumulator <= accumulator + 1'b1;
            else if (!raise && accumulator > LOWEST) accumulator <= accumulator - 1'b1;
        end
    end

    assign fine_gain = loaded ? 9'(accumulator >> FRACTION) : preset;

endmodule
