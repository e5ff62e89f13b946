// Two-flop synchroniser

module veera_sync #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic data,
    output logic synced
);

    logic meta;

    // sample twice in the destination domain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta   <= RESET_VALUE;
            synced <= RESET_VALUE;
        end else begin
            meta   <= data;
            synced <= meta;
        end
    end

endmodule
