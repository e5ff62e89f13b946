// VEERA analog model

`timescale 1ns / 1fs

module veera_model (
    input  logic       \ref ,
    input  logic       en,
    input  logic       guard_en,
    input  logic       hold,
    input  logic       vmid_en,
    input  logic       mmd_rst,
    input  logic [4:0] band,
    input  logic [7:0] code,
    input  logic [3:0] mod,
    input  logic [4:0] trim,
    output logic       clk_ref,
    output logic       fb,
    output logic       sign,
    output logic       window,
    output logic       clk_out,
    output real        vctrl,
    output real        phase_error,
    output logic       phase_strobe,
    output real        frequency
);

    logic refd;
    logic up;
    logic dn;
    logic ckv;
    logic ready;
    logic active;
    real  vmid;
    real  pump_current;
    real  vzero;

    // guard_en only keeps the T-switch's middle node driven in hold
    /* verilator lint_off UNUSEDSIGNAL */
    logic guard_unused;
    assign guard_unused = guard_en;
    /* verilator lint_on UNUSEDSIGNAL */

    assign active = en & ready;

    veera_bias_model bias (
        .en    (en),
        .vmid  (vmid),
        .ready (ready)
    );

    veera_refbuf_model refbuf (
        .\ref    (\ref ),
        .ref_buf (clk_ref)
    );

    veera_dtc_model dtc (
        .en      (active),
        .ref_buf (clk_ref),
        .code    (code),
        .refd    (refd)
    );

    veera_pfd_model pfd (
        .refd         (refd),
        .fb           (fb),
        .up           (up),
        .dn           (dn),
        .phase_error  (phase_error),
        .phase_strobe (phase_strobe)
    );

    veera_bbpd_model bbpd (
        .up     (up),
        .dn     (dn),
        .refd   (refd),
        .fb     (fb),
        .sign   (sign),
        .window (window)
    );

    veera_cp_model cp (
        .en      (active),
        .up      (up),
        .dn      (dn),
        .trim    (trim),
        .current (pump_current)
    );

    veera_lf_model lf (
        .current (pump_current),
        .hold    (hold),
        .vmid_en (vmid_en),
        .vmid    (vmid),
        .sample  (ckv),
        .vctrl   (vctrl),
        .vzero   (vzero)
    );

    veera_vco_model vco (
        .en        (active),
        .vctrl     (vctrl),
        .band      (band),
        .ckv       (ckv),
        .frequency (frequency)
    );

    veera_mmd_model mmd (
        .ckv (ckv),
        .rst (mmd_rst),
        .mod (mod),
        .fb  (fb)
    );

    veera_obuf_model obuf (
        .en      (active),
        .ckv     (ckv),
        .clk_out (clk_out)
    );

endmodule
