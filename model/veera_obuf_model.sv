// Output buffer model

`timescale 1ns / 1fs

module veera_obuf_model (
    input  logic en,
    input  logic ckv,
    output logic clk_out
);

    import veera_model_params::*;

    real delay_ns;

    initial begin
        clk_out  = 1'b0;
        delay_ns = get("obuf_delay_s") * 1e9;
    end

    // delay each edge on its own, so that none is swallowed
    always @(posedge ckv) if (en) clk_out <= #(delay_ns) 1'b1;
    always @(negedge ckv) clk_out <= #(delay_ns) 1'b0;

endmodule
