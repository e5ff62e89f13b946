// Phase-frequency detector model

`timescale 1ns / 1fs

module veera_pfd_model (
    input  logic refd,
    input  logic fb,
    output logic up,
    output logic dn,
    output real  phase_error,
    output logic phase_strobe
);

    import veera_model_params::*;

    real  overlap_ns;
    real  refd_time;
    real  fb_time;
    logic clear;
    logic both;

    initial begin
        up           = 1'b0;
        dn           = 1'b0;
        clear        = 1'b0;
        phase_error  = 0.0;
        phase_strobe = 1'b0;
        overlap_ns   = get("pfd_overlap_s") * 1e9;
    end

    // set up on refd and dn on fb, both held off while the reset is on
    always @(posedge refd or posedge clear) begin
        if (clear) up <= 1'b0;
        else begin
            up        <= 1'b1;
            refd_time  = $realtime;
        end
    end

    always @(posedge fb or posedge clear) begin
        if (clear) dn <= 1'b0;
        else begin
            dn      <= 1'b1;
            fb_time  = $realtime;
        end
    end

    // reset both after the measured overlap, and report fb minus refd
    assign both = up & dn;

    always @(posedge both) begin
        phase_error   = (fb_time - refd_time) * 1e-9;
        phase_strobe <= ~phase_strobe;
        clear        <= #(overlap_ns) 1'b1;
        clear        <= #(overlap_ns + 0.001) 1'b0;
    end

endmodule
