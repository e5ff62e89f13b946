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
    logic [10:0] rounded;
    logic [10:0] clamped;
    logic [10:0] eighths;
    logic signed [9:0]  corrected;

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
    assign rounded = 11'(total >> 22);
    assign clamped = (rounded > 11'd255) ? 11'h7ff : 11'(total >> 19);

    // register the code in eighths for the next reference edge
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            eighths <= '0;
        end else begin
            residue <= residue_ahead;
            eighths <= clamped;
        end
    end

    // The tap's offset is added after the register, so that the table is
    // indexed by the uncorrected code and the sum can cross into the next
    // tap without a loop. The code has until the DTC latch closes.
    assign tap       = eighths[10:7];
    assign corrected = 10'(($signed({2'b00, eighths}) + 13'(offset)) >>> 3);
    assign code      = corrected[9] ? 8'd0 : (corrected[8] ? 8'd255 : corrected[7:0]);

endmodule
