// DTC coarse-tap offset table

module veera_tap_table #(
    parameter int SIGN_LATENCY = 1,
    parameter int SPAN         = 3,
    parameter int RAMP_LIMIT   = 4,
    parameter int BLOCK        = 1024,
    parameter int STEADY       = 64,
    parameter int FRACTION     = 1
) (
    input  logic              clk_fb,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              clear,
    input  logic              gain_rising,
    input  logic              gain_falling,
    input  logic              sign_sample,
    input  logic [3:0]        tap,
    input  logic              overflow,
    input  logic [3:0]        forming_tap,
    input  logic [3:0]        read_tap,
    output logic signed [6:0] offset,
    output logic signed [6:0] read_offset
);

    // Entries count in steps of a sixteenth of a code and are applied in
    // eighths (about 3 ps at slow), fine against boundary errors of 20 to
    // 50 ps, over -8 to +7.875 codes.
    localparam int COUNT_BITS = $clog2(BLOCK);
    localparam int ENTRY_BITS = 7 + FRACTION;
    localparam int RAMP_BITS  = ENTRY_BITS + 1;
    localparam logic signed [ENTRY_BITS-1:0] HIGHEST = {1'b0, {(ENTRY_BITS-1){1'b1}}};
    localparam logic signed [ENTRY_BITS-1:0] LOWEST  = {1'b1, {(ENTRY_BITS-1){1'b0}}};
    localparam logic signed [RAMP_BITS-1:0]  LIMIT   = RAMP_BITS'(RAMP_LIMIT << FRACTION);
    localparam logic signed [ENTRY_BITS-1:0] STEP      = ENTRY_BITS'(1);
    localparam logic signed [RAMP_BITS-1:0]  RAMP_STEP = RAMP_BITS'(1);

    logic [3:0]                   history [SIGN_LATENCY+2];
    logic signed [ENTRY_BITS-1:0] entries [16];
    logic [3:0]                   entered;
    logic [3:0]                   previous;
    logic [3:0]                   crossed_from;
    logic [3:0]                   left;
    logic [2:0]                   since;
    logic                         crossing;
    logic                         settling;
    logic                         upward;
    logic                         raise;
    logic signed [ENTRY_BITS-1:0] entered_next;
    logic signed [ENTRY_BITS-1:0] left_next;
    logic signed [RAMP_BITS-1:0]  ramp;
    logic signed [RAMP_BITS-1:0]  ramp_next;
    logic                         in_range;
    logic                         adapt;
    logic [COUNT_BITS-1:0]        cycles;
    logic signed [COUNT_BITS+1:0] drift;
    logic                         steady;

    // keep the taps until their sign arrives, a code past 255 in tap 15
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i <= SIGN_LATENCY + 1; i++) history[i] <= '0;
        end else begin
            history[0] <= overflow ? 4'd15 : tap;
            for (int i = 1; i <= SIGN_LATENCY + 1; i++) history[i] <= history[i-1];
        end
    end

    assign entered  = history[SIGN_LATENCY];
    assign previous = history[SIGN_LATENCY+1];
    assign crossing = ({1'b0, entered} == {1'b0, previous} + 5'd1)
                   || ({1'b0, previous} == {1'b0, entered} + 5'd1);

    // Count the comparisons since the code crossed into a neighbouring tap.
    // A jump over several taps (the residue's wrap, or a channel with few
    // residues) ends the count, because there the step is the gain's.
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            crossed_from <= '0;
            since        <= 3'd7;
        end else if (crossing) begin
            crossed_from <= previous;
            since        <= 3'd1;
        end else if (entered != previous) begin
            since <= 3'd7;
        end else if (since != 3'd7) begin
            since <= since + 3'd1;
        end
    end

    // Only the first SPAN comparisons after a crossing are used. The loop
    // takes up a step between taps within about ten reference cycles, and
    // the signs of a long stay in one tap then pull its entry the wrong way.
    assign settling = crossing || (entered == previous && since < 3'(SPAN));
    assign left     = crossing ? previous : crossed_from;
    assign upward   = entered > left;

    // A refd that led means the tap entered is short against the tap left.
    assign raise = sign_sample;

    // Move the pair apart or together by one step, so that the table's sum
    // stays at zero and cannot drift against the loop's own phase. The sum
    // of tap times entry is a gain error, which is left to the LMS, so it is
    // held within RAMP_LIMIT eighths.
    assign entered_next = raise ? entries[entered] + STEP : entries[entered] - STEP;
    assign left_next    = raise ? entries[left] - STEP : entries[left] + STEP;
    assign ramp_next    = (raise == upward) ? ramp + RAMP_STEP : ramp - RAMP_STEP;
    assign in_range     = (raise ? (entries[entered] != HIGHEST && entries[left] != LOWEST)
                                 : (entries[entered] != LOWEST && entries[left] != HIGHEST))
                       && ramp_next <= LIMIT && ramp_next >= -LIMIT;
    assign adapt        = enable && steady && settling && in_range;

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 16; k++) entries[k] <= '0;
            ramp <= '0;
        end else if (clear) begin
            for (int k = 0; k < 16; k++) entries[k] <= '0;
            ramp <= '0;
        end else if (adapt) begin
            entries[entered] <= entered_next;
            entries[left]    <= left_next;
            ramp             <= ramp_next;
        end
    end

    // A gain far from its value moves every step between taps as well, so
    // adapt only after a block in which the gain's net steps stayed small.
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            cycles <= '0;
            drift  <= '0;
            steady <= 1'b0;
        end else if (!enable) begin
            cycles <= '0;
            drift  <= '0;
        end else begin
            cycles <= cycles + 1'b1;
            if (cycles == '1) begin
                drift  <= '0;
                steady <= (drift < (COUNT_BITS+2)'(STEADY)) && (drift > -(COUNT_BITS+2)'(STEADY));
            end else if (gain_rising) begin
                drift <= drift + 1'b1;
            end else if (gain_falling) begin
                drift <= drift - 1'b1;
            end
        end
    end

    // the offset of the code being formed, a period before it applies
    assign offset      = 7'(entries[forming_tap] >>> FRACTION);
    assign read_offset = 7'(entries[read_tap] >>> FRACTION);

endmodule
