// Loop filter model

`timescale 1ns / 1fs

module veera_lf_model (
    input  real  current,
    input  logic hold,
    input  logic vmid_en,
    input  real  vmid,
    input  logic sample,
    output real  vctrl,
    output real  vzero
);

    import veera_model_params::*;

    real resistance;
    real c1;
    real c2;
    real total;
    real tau;
    real droop_rate;
    real vmid_tau;
    real charge_level;
    real split;
    real settled;
    real elapsed;
    real last_time;
    real pumped;
    real start_volts;

    // state as the charge-weighted mean and the voltage across the resistor
    task automatic advance();
        elapsed   = ($realtime - last_time) * 1e-9;
        last_time = $realtime;
        if (elapsed <= 0.0) return;
        if (vmid_en) begin
            charge_level += (vmid - charge_level) * (1.0 - $exp(-elapsed / vmid_tau));
            split        *= $exp(-elapsed / vmid_tau);
        end else if (hold) begin
            charge_level += droop_rate * elapsed;
            split        *= $exp(-elapsed / tau);
        end else begin
            charge_level += pumped * elapsed / total;
            settled       = pumped * resistance * c1 / total;
            split         = settled + (split - settled) * $exp(-elapsed / tau);
        end
        vctrl = charge_level + split * c1 / total;
        vzero = charge_level - split * c2 / total;
    endtask

    initial begin
        resistance  = get("lf_r_ohm");
        c1          = get("lf_c1_f");
        c2          = get("lf_c2_f");
        droop_rate  = get("lf_droop_v_per_s");
        vmid_tau    = get("lf_vmid_tau_s");
        total       = c1 + c2;
        tau         = resistance * c1 * c2 / total;
        start_volts = get("lf_start_v");
        void'($value$plusargs("vctrl0=%f", start_volts));
        charge_level = start_volts;
        split        = 0.0;
        pumped       = 0.0;
        last_time    = 0.0;
        vctrl        = start_volts;
        vzero        = start_volts;
    end

    // bring the state up to now, then take the new pump current
    always @(current or hold or vmid_en or sample) begin
        advance();
        pumped = current;
    end

endmodule
