// DTC code from the residue

module veera_dtc_code (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        rst_early_n,
    input  logic [15:0] residue_lead,
    input  logic [15:0] gain_ahead,
    input  logic        gain_rising,
    input  logic        gain_falling,
    input  logic signed [6:0] offset,
    output logic [15:0] residue,
    output logic [3:0]  tap,
    output logic        overflow,
    output logic [7:0]  code
);

    logic [15:0] residue_ahead;
    logic [23:0] low_sum;
    logic [23:0] low_carry;
    logic [23:0] high_sum;
    logic [23:0] high_carry;
    logic [47:0] low_partial;
    logic [47:0] high_partial;
    logic [32:0] correction;
    logic [32:0] total;
    logic [13:0] eighths;
    logic        carry_in;
    logic [4:0]  low;
    logic [4:0]  high;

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

    // The product is split over two fb periods to meet timing. The first
    // stage multiplies the residue of the period after next by the gain
    // that the LMS holds before its next step, and keeps each gain byte's
    // product in carry-save form. It leaves reset one edge before the rest
    // of the core, so that it already holds the first period's operands at
    // the first edge.
    always_ff @(posedge clk_fb or negedge rst_early_n) begin
        if (!rst_early_n) begin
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

    // register the code in eighths for the next reference edge
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            eighths <= '0;
        end else begin
            residue <= residue_ahead;
            eighths <= 14'(total >> 19);
        end
    end

    // The clamp and the tap's offset follow the register, because the sum
    // above has no time left for them at slow and the code has until the
    // DTC latch closes. The table is indexed by the uncorrected code, so the
    // corrected code can cross into the next tap without a loop. A code past
    // 255 is forced to 255 at the very end, to keep the overflow test off
    // the adder's path, so its tap and offset do not matter.
    assign overflow = eighths[13:11] != 3'd0;
    assign tap      = eighths[10:7];

    // Add the offset as whole codes and a carry from the eighths. The high
    // nibble can only step by one either way, so it is chosen from its three
    // values by the low nibble's carry, which keeps the code path short.
    assign carry_in = ({1'b0, eighths[2:0]} + {1'b0, offset[2:0]}) > 4'd7;
    assign low      = {1'b0, eighths[6:3]} + {1'b0, offset[6:3]} + {4'd0, carry_in};

    always_comb begin
        case ({offset[6], low[4]})
            2'b01:   high = {1'b0, eighths[10:7]} + 5'd1;
            2'b10:   high = {1'b0, eighths[10:7]} - 5'd1;
            default: high = {1'b0, eighths[10:7]};
        endcase
    end

    // a negative sum is below tap 0, and a high of 16 is past the top
    assign code = overflow ? 8'd255 : (high == 5'h1f) ? 8'd0 : high[4] ? 8'd255 : {high[3:0], low[3:0]};

endmodule
