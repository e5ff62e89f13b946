// Bias model

`timescale 1ns / 1fs

module veera_bias_model (
    input  logic en,
    output real  vmid,
    output logic ready
);

    import veera_model_params::*;

    real level;
    real start_ns;

    initial begin
        vmid     = 0.0;
        ready    = 1'b0;
        level    = get("bias_vmid_v");
        start_ns = get("bias_start_s") * 1e9;
    end

    // settle the core after enable, drop at once on disable
    always begin
        wait (en);
        #(start_ns);
        if (en) begin
            vmid  = level;
            ready = 1'b1;
            wait (!en);
        end
        vmid  = 0.0;
        ready = 1'b0;
    end

endmodule
