// DTC model

`timescale 1ns / 1fs

module veera_dtc_model (
    input  logic       en,
    input  logic       ref_buf,
    input  logic [7:0] code,
    output logic       refd
);

    import veera_model_params::*;

    real delay_ns [256];
    real width_ns;

    initial begin
        refd = 1'b0;
        for (int index = 0; index < 256; index++) delay_ns[index] = entry("dtc_delay_s", index) * 1e9;
        width_ns = get("dtc_width_s") * 1e9;
    end

    // The code latch is transparent only while the chain is idle, so the
    // code at the ref_buf edge sets the whole delay. Verilator takes an
    // intra-assignment delay before the blocking statements above it, so
    // the delay is written out in place.
    always @(posedge ref_buf) begin
        if (en) begin
            refd <= #(delay_ns[code]) 1'b1;
            refd <= #(delay_ns[code] + width_ns) 1'b0;
        end
    end

endmodule
