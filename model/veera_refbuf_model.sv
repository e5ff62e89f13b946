// Reference buffer model

`timescale 1ns / 1fs

module veera_refbuf_model (
    input  logic \ref ,
    output logic ref_buf
);

    import veera_model_params::*;

    real delay_ns;
    real width_ns;

    initial begin
        ref_buf  = 1'b0;
        delay_ns = get("refbuf_delay_s") * 1e9;
        width_ns = get("refbuf_width_s") * 1e9;
    end

    // shape a fixed-width pulse on every rising reference edge
    always @(posedge \ref ) begin
        ref_buf <= #(delay_ns) 1'b1;
        ref_buf <= #(delay_ns + width_ns) 1'b0;
    end

endmodule
