// DTC code from the residue

module veera_dtc_code (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        rst_early_n,
    input  logic        rst_lead_n,
    input  logic        rst_offset_n,
    input  logic [15:0] residue_lead,
    input  logic [15:0] gain_ahead,
    input  logic        gain_rising,
    input  logic        gain_falling,
    input  logic signed [6:0] offset,
    input  logic [8:0]  fine_gain,
    output logic [3:0]  forming_tap,
    output logic [15:0] residue,
    output logic [3:0]  tap,
    output logic        overflow,
    output logic [6:0]  fine_position,
    output logic        clamped,
    output logic [7:0]  code
);

    logic [15:0] residue_ahead;
    logic [15:0] residue_formed;
    logic [23:0] low_sum;
    logic [23:0] low_carry;
    logic [23:0] high_sum;
    logic [23:0] high_carry;
    logic [47:0] low_partial;
    logic [47:0] high_partial;
    logic [32:0] correction;
    logic [32:0] total;
    logic [13:0] eighths;
    logic [3:0]  eighth_sum;
    logic [4:0]  low;
    logic [4:0]  high;
    logic [15:0] residue_kept;
    logic [3:0]  tap_kept;
    logic        overflow_kept;
    logic [4:0]  high_kept;
    logic [6:0]  position_kept;
    logic [14:0] fine_product;
    logic [3:0]  fine;
    logic        clamped_next;
    logic [7:0]  code_next;

    // One carry-save adder level on three rows
    function automatic logic [47:0] add_rows(input logic [23:0] a, input logic [23:0] b, input logic [23:0] c);
        return {a ^ b ^ c, ((a & b) | (a & c) | (b & c)) << 1};
    endfunction

    // Reduce the eight rows of the residue times one gain byte to a sum and
    // a carry row. Every row and every partial sum stays below 2^24.
    function automatic logic [47:0] multiply_byte(input logic [15:0] r, input logic [7:0] g);
        logic [23:0] rows [8];
        logic [47:0] first_a, first_b, second_a, second_b, third, fourth;
        for (int k = 0; k < 8; k++) rows[k] = g[k] ? (24'(r) << k) : '0;
        first_a  = add_rows(rows[0], rows[1], rows[2]);
        first_b  = add_rows(rows[3], rows[4], rows[5]);
        second_a = add_rows(first_a[47:24], first_a[23:0], first_b[47:24]);
        second_b = add_rows(first_b[23:0], rows[6], rows[7]);
        third    = add_rows(second_a[47:24], second_a[23:0], second_b[47:24]);
        fourth   = add_rows(third[47:24], third[23:0], second_b[23:0]);
        return fourth;
    endfunction

    assign low_partial  = multiply_byte(residue_lead, gain_ahead[7:0]);
    assign high_partial = multiply_byte(residue_lead, gain_ahead[15:8]);

    // The code is formed over four fb periods to meet timing. The first
    // stage multiplies the residue of the period three after the coming one
    // by the gain that the LMS holds before its next step, and keeps each
    // gain byte's product in carry-save form. The second sums the rows, the
    // third adds the tap's offset, and the fourth scales the fine position
    // and registers the code for the DTC. The stages leave reset three, two
    // and one edges before the rest of the core, so that the fourth holds
    // the first period's code at the first edge.
    always_ff @(posedge clk_fb or negedge rst_lead_n) begin
        if (!rst_lead_n) begin
            residue_ahead <= '0;
            low_sum       <= '0;
            low_carry     <= '0;
            high_sum      <= '0;
            high_carry    <= '0;
        end else begin
            residue_ahead <= residue_lead;
            low_sum       <= low_partial[47:24];
            low_carry     <= low_partial[23:0];
            high_sum      <= high_partial[47:24];
            high_carry    <= high_partial[23:0];
        end
    end

    // add or subtract the residue once for the LMS step taken since
    assign correction = gain_rising  ? {17'd0, residue_ahead}
                      : gain_falling ? ~{17'd0, residue_ahead}
                      : '0;

    // sum the rows and round in 10.6 codes per VCO period
    assign total = {9'd0, low_sum} + {9'd0, low_carry} + {1'b0, high_sum, 8'd0} + {1'b0, high_carry, 8'd0}
                 + correction + {32'd0, gain_falling} + 33'd2097152;

    // register the code in eighths, two periods before it applies
    always_ff @(posedge clk_fb or negedge rst_early_n) begin
        if (!rst_early_n) begin
            residue_formed <= '0;
            eighths        <= '0;
        end else begin
            residue_formed <= residue_ahead;
            eighths        <= 14'(total >> 19);
        end
    end

    // The clamp and the tap's offset follow the register, because the sum
    // above has no time left for them at slow. The table is indexed by the
    // uncorrected code, so the corrected code can cross into the next tap
    // without a loop. A code past 255 is forced to 255 at the very end, to
    // keep the overflow test off the adder's path, so its tap and offset do
    // not matter.
    assign forming_tap = eighths[10:7];

    // Add the offset as whole codes and a carry from the eighths. The high
    // nibble can only step by one either way, so it is chosen from its three
    // values by the low nibble's carry, which keeps the code path short.
    assign eighth_sum = {1'b0, eighths[2:0]} + {1'b0, offset[2:0]};
    assign low        = {1'b0, eighths[6:3]} + {1'b0, offset[6:3]} + {4'd0, eighth_sum[3]};

    always_comb begin
        case ({offset[6], low[4]})
            2'b01:   high = {1'b0, eighths[10:7]} + 5'd1;
            2'b10:   high = {1'b0, eighths[10:7]} - 5'd1;
            default: high = {1'b0, eighths[10:7]};
        endcase
    end

    // register the code after the offset, a period before it applies
    always_ff @(posedge clk_fb or negedge rst_offset_n) begin
        if (!rst_offset_n) begin
            residue_kept  <= '0;
            tap_kept      <= '0;
            overflow_kept <= 1'b0;
            high_kept     <= '0;
            position_kept <= '0;
        end else begin
            residue_kept  <= residue_formed;
            tap_kept      <= eighths[10:7];
            overflow_kept <= eighths[13:11] != 3'd0;
            high_kept     <= high;
            position_kept <= {low[3:0], eighth_sum[2:0]};
        end
    end

    // Scale the fine position by the fine gain, so that the sixteen fine
    // codes span one coarse step. The eighths already hold the half code of
    // the rounding, so a gain of 256 gives the low nibble unchanged.
    assign fine_product = {8'd0, position_kept} * {6'd0, fine_gain};
    assign fine         = 4'(fine_product >> 11);

    // a negative sum is below tap 0, and a high of 16 is past the top
    assign clamped_next = overflow_kept || high_kept[4];
    assign code_next    = overflow_kept ? 8'd255 : (high_kept == 5'h1f) ? 8'd0 : high_kept[4] ? 8'd255
                        : {high_kept[3:0], fine};

    // Register the code with its residue, tap and fine position for the
    // period in which it applies, so that the code port leaves a flop.
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            residue       <= '0;
            tap           <= '0;
            overflow      <= 1'b0;
            fine_position <= '0;
            clamped       <= 1'b0;
            code          <= '0;
        end else begin
            residue       <= residue_kept;
            tap           <= tap_kept;
            overflow      <= overflow_kept;
            fine_position <= position_kept;
            clamped       <= clamped_next;
            code          <= code_next;
        end
    end

endmodule
