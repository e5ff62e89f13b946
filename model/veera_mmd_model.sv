// Multi-modulus divider model

`timescale 1ns / 1fs

module veera_mmd_model (
    input  logic       ckv,
    input  logic       rst,
    input  logic [3:0] mod,
    output logic       fb
);

    import veera_model_params::*;

    real delay_ns;
    real width_ns;
    int  count;

    initial begin
        fb       = 1'b0;
        count    = 0;
        delay_ns = get("mmd_delay_s") * 1e9;
        width_ns = get("mmd_width_s") * 1e9;
    end

    // Count ckv edges against the live modulus, as the 2/3 chain reads it
    // late in each period, and end the period on the last one.
    always @(posedge ckv) begin
        if (rst) count = 0;
        else begin
            count = count + 1;
            if (count >= int'(mod)) begin
                count = 0;
                fb <= #(delay_ns) 1'b1;
                fb <= #(delay_ns + width_ns) 1'b0;
            end
        end
    end

endmodule
