// Bang-bang sampler model

`timescale 1ns / 1fs

module veera_bbpd_model (
    input  logic up,
    input  logic dn,
    input  logic refd,
    input  logic fb,
    output logic sign,
    output logic window
);

    import veera_model_params::*;

    real offset_s;
    real lead_s;
    real lag_s;
    real resolve_ns;
    real refd_time;
    real fb_time;

    initial begin
        sign       = 1'b0;
        window     = 1'b0;
        offset_s   = get("bbpd_offset_s");
        lead_s     = get("bbpd_window_lead_s");
        lag_s      = get("bbpd_window_lag_s");
        resolve_ns = get("bbpd_resolve_s") * 1e9;
    end

    // Stamp refd and fb rather than up and dn, because up and dn rise a
    // delta later, in the same step as the decision below.
    always @(posedge refd) refd_time = $realtime;
    always @(posedge fb) fb_time = $realtime;

    // decide once both edges are in: sign is 1 when refd led fb
    always @(posedge (up & dn)) begin
        sign   <= #(resolve_ns) ((fb_time - refd_time) * 1e-9 > offset_s);
        window <= #(resolve_ns) ((fb_time - refd_time) * 1e-9 < lead_s) && ((fb_time - refd_time) * 1e-9 > -lag_s);
    end

endmodule
