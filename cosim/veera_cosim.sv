// Loop logic for d_cosim

module veera_cosim (
    input  logic [4:0]  pins_in,
    output logic [30:0] pins_out
);

    logic [4:0]  band;
    logic [3:0]  n_int;
    logic [15:0] frac;
    logic [15:0] gain_preset;
    logic [4:0]  trim_preset;
    logic [8:0]  fine_preset;
    logic        lms_enable;
    logic        offset_enable;
    logic [3:0]  mod;
    logic [7:0]  code;
    logic [4:0]  trim;
    // Only the integer codes and one fractional bit of gain are brought out.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] gain;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        lock;
    logic        freq_lock;

    // read presets, defaulting to the 797.3 MHz channel
    initial begin
        int value;
        band          = 5'd7;
        n_int         = 4'd7;
        frac          = 16'd63766;
        gain_preset   = 16'd5955;
        trim_preset   = 5'd16;
        fine_preset   = 9'd200;
        lms_enable    = 1'b1;
        offset_enable = 1'b1;
        if ($value$plusargs("band=%d", value))          band = 5'(value);
        if ($value$plusargs("n_int=%d", value))         n_int = 4'(value);
        if ($value$plusargs("frac=%d", value))          frac = 16'(value);
        if ($value$plusargs("gain=%d", value))          gain_preset = 16'(value);
        if ($value$plusargs("trim=%d", value))          trim_preset = 5'(value);
        if ($value$plusargs("fine=%d", value))          fine_preset = 9'(value);
        if ($value$plusargs("lms_enable=%d", value))    lms_enable = (value != 0);
        if ($value$plusargs("offset_enable=%d", value)) offset_enable = (value != 0);
        $display("veera_cosim: band %0d n_int %0d frac %0d gain %0d trim %0d fine %0d lms %0d offset %0d",
                 band, n_int, frac, gain_preset, trim_preset, fine_preset, lms_enable, offset_enable);
    end

    veera_loop_logic loop_logic (
        .clk_ref       (pins_in[3]),
        .clk_fb        (pins_in[2]),
        .rst_n         (pins_in[4]),
        .sign          (pins_in[1]),
        .window        (pins_in[0]),
        .n_int         (n_int),
        .frac          (frac),
        .gain_preset   (gain_preset),
        .trim_preset   (trim_preset),
        .fine_preset   (fine_preset),
        .lms_enable    (lms_enable),
        .offset_enable (offset_enable),
        .mod           (mod),
        .code          (code),
        .trim          (trim),
        .gain          (gain),
        .lock          (lock),
        .freq_lock     (freq_lock)
    );

    // pack outputs, first SPICE node on the top bit
    assign pins_out = {band, mod, code, trim, lock, freq_lock, gain[13:7]};

endmodule
