// Ring oscillator model

`timescale 1ns / 1fs

module veera_vco_model (
    input  logic       en,
    input  real        vctrl,
    input  logic [4:0] band,
    output logic       ckv,
    output real        frequency
);

    import veera_model_params::*;

    localparam real TWO_PI = 6.283185307179586;

    real center [32];
    real slope [32];
    real curve [32];
    real pivot;
    real low_volts;
    real high_volts;
    real injection_ratio;
    real injection_hz;
    real injection_pm_rad;
    real injection_pm_hz;
    real phase;
    real injected_phase;
    real offset;
    real half_period_ns;
    real now_s;

    // frequency of one band: quadratic inside the measured span, straight outside
    function automatic real tuning(int index, real control);
        real clipped;
        clipped = (control < low_volts) ? low_volts : ((control > high_volts) ? high_volts : control);
        return center[index] + slope[index] * (control - pivot) + curve[index] * (clipped - pivot) * (clipped - pivot)
               + 2.0 * curve[index] * (clipped - pivot) * (control - clipped);
    endfunction

    initial begin
        ckv              = 1'b0;
        frequency        = 0.0;
        phase            = 0.0;
        pivot            = get("vco_pivot_v");
        low_volts        = get("vco_low_v");
        high_volts       = get("vco_high_v");
        injection_ratio  = get("vco_injection_ratio");
        injection_hz     = get("vco_injection_hz");
        injection_pm_rad = get("vco_injection_pm_rad");
        injection_pm_hz  = get("vco_injection_pm_hz");
        for (int index = 0; index < 32; index++) begin
            center[index] = entry("vco_center_hz", index);
            slope[index]  = entry("vco_slope_hz_per_v", index);
            curve[index]  = entry("vco_curve_hz_per_v2", index);
        end
    end

    // Step the phase half a cycle at a time (Adler's equation with a
    // phase-modulated injection): d(theta)/dt = w(vctrl) - w_lock * sin(theta - theta_inj).
    always begin
        wait (en);
        now_s          = $realtime * 1e-9;
        frequency      = tuning(band, vctrl);
        injected_phase = TWO_PI * injection_hz * now_s
                         + injection_pm_rad * $sin(TWO_PI * injection_pm_hz * now_s);
        offset         = injection_ratio * frequency * $sin(TWO_PI * phase - injected_phase);
        frequency      = frequency - offset;
        if (frequency < 1e6) frequency = 1e6;
        half_period_ns = 0.5e9 / frequency;
        #(half_period_ns);
        if (en) begin
            ckv   = ~ckv;
            phase = phase + 0.5;
            if (phase >= 1.0e6) phase = phase - 1.0e6;
        end else begin
            ckv   = 1'b0;
            phase = 0.0;
        end
    end

endmodule
