// DTC code from the residue

module veera_dtc_code (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic [15:0] residue_ahead,
    input  logic [15:0] gain,
    output logic [15:0] residue,
    output logic [7:0]  code
);

    logic [31:0] product;
    logic [10:0] rounded;
    logic [7:0]  clamped;

    // scale the residue by the gain in 10.6 codes per VCO period
    assign product = residue_ahead * gain;
    assign rounded = 11'(({1'b0, product} + 33'd2097152) >> 22);
    assign clamped = (rounded > 11'd255) ? 8'd255 : rounded[7:0];

    // register the code for the next reference edge
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            code    <= '0;
        end else begin
            residue <= residue_ahead;
            code    <= clamped;
        end
    end

endmodule
