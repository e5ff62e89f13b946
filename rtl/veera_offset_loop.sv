// Charge-pump offset trim loop

module veera_offset_loop #(
    parameter int BLOCK  = 1024,
    parameter int MARGIN = 16
) (
    input  logic       clk_fb,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       sign_sample,
    input  logic [4:0] trim_preset,
    output logic [4:0] trim
);

    localparam int COUNT_BITS = $clog2(BLOCK + 1);
    localparam logic [COUNT_BITS-1:0] LAST  = COUNT_BITS'(BLOCK - 1);
    localparam logic [COUNT_BITS-1:0] UPPER = COUNT_BITS'(BLOCK / 2 + MARGIN);
    localparam logic [COUNT_BITS-1:0] LOWER = COUNT_BITS'(BLOCK / 2 - MARGIN);

    logic [COUNT_BITS-1:0] comparisons;
    logic [COUNT_BITS-1:0] leads;
    logic [COUNT_BITS-1:0] leads_total;
    logic                  loaded;
    logic [4:0]            trim_register;

    // show the preset until the first fb edge
    assign trim = loaded ? trim_register : trim_preset;

    assign leads_total = leads + {{(COUNT_BITS-1){1'b0}}, sign_sample};

    // count reference-leading comparisons over each block
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            comparisons <= '0;
            leads       <= '0;
        end else if (!enable || comparisons == LAST) begin
            comparisons <= '0;
            leads       <= '0;
        end else begin
            comparisons <= comparisons + 1'b1;
            leads       <= leads_total;
        end
    end

    // A reference that leads too often means the down current is too strong,
    // so lower the trim.
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            loaded        <= 1'b0;
            trim_register <= '0;
        end else begin
            loaded        <= 1'b1;
            trim_register <= trim;
            if (enable && comparisons == LAST) begin
                if (leads_total > UPPER && trim != 5'd0) trim_register <= trim - 5'd1;
                else if (leads_total < LOWER && trim != 5'd31) trim_register <= trim + 5'd1;
            end
        end
    end

endmodule
