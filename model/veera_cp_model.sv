// Charge pump model

`timescale 1ns / 1fs

module veera_cp_model (
    input  logic       en,
    input  logic       up,
    input  logic       dn,
    input  logic [4:0] trim,
    output real        current
);

    import veera_model_params::*;

    real up_current;
    real down_current [32];

    initial begin
        current    = 0.0;
        up_current = get("cp_up_a");
        for (int index = 0; index < 32; index++) down_current[index] = entry("cp_down_a", index);
    end

    // source up, sink the trimmed down current
    always @(en or up or dn or trim) begin
        if (!en) current = 0.0;
        else current = (up ? up_current : 0.0) - (dn ? down_current[trim] : 0.0);
    end

endmodule
