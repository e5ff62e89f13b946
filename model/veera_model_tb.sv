// Model and loop logic testbench

`timescale 1ns / 1fs

module veera_model_tb;

    logic        reference;
    logic        rst_n;
    logic        mmd_rst;
    logic [4:0]  band;
    logic [3:0]  n_int;
    logic [15:0] frac;
    logic [15:0] gain_preset;
    logic [4:0]  trim_preset;
    logic [8:0]  fine_preset;
    logic        lms_enable;
    logic        offset_enable;
    logic        clk_ref;
    logic        fb;
    logic        sign;
    logic        window;
    logic        clk_out;
    logic [3:0]  mod;
    logic [7:0]  code;
    logic [4:0]  trim;
    logic [15:0] gain;
    logic        lock;
    logic        freq_lock;
    logic        phase_strobe;
    real         vctrl;
    real         phase_error;
    real         frequency;
    real         period_ns;
    real         start_ns;
    real         release_ns;
    int          cycles;
    int          value;
    int          record;
    int          count;
    string       path;

    veera_model analog (
        .\ref         (reference),
        .en           (1'b1),
        .guard_en     (1'b1),
        .hold         (1'b0),
        .vmid_en      (1'b0),
        .mmd_rst      (mmd_rst),
        .band         (band),
        .code         (code),
        .mod          (mod),
        .trim         (trim),
        .clk_ref      (clk_ref),
        .fb           (fb),
        .sign         (sign),
        .window       (window),
        .clk_out      (clk_out),
        .vctrl        (vctrl),
        .phase_error  (phase_error),
        .phase_strobe (phase_strobe),
        .frequency    (frequency)
    );

    veera_loop_logic logic_under_test (
        .clk_ref       (clk_ref),
        .clk_fb        (fb),
        .rst_n         (rst_n),
        .sign          (sign),
        .window        (window),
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

    // read the run's settings
    initial begin
        band          = 5'd4;
        n_int         = 4'd7;
        frac          = 16'd63766;
        gain_preset   = 16'd6164;
        trim_preset   = 5'd16;
        fine_preset   = 9'd200;
        lms_enable    = 1'b1;
        offset_enable = 1'b1;
        cycles        = 300;
        period_ns     = 10.0;
        start_ns      = 200.0;
        release_ns    = 190.0;
        if ($value$plusargs("band=%d", value))          band = 5'(value);
        if ($value$plusargs("n_int=%d", value))         n_int = 4'(value);
        if ($value$plusargs("frac=%d", value))          frac = 16'(value);
        if ($value$plusargs("gain=%d", value))          gain_preset = 16'(value);
        if ($value$plusargs("trim=%d", value))          trim_preset = 5'(value);
        if ($value$plusargs("fine=%d", value))          fine_preset = 9'(value);
        if ($value$plusargs("lms_enable=%d", value))    lms_enable = (value != 0);
        if ($value$plusargs("offset_enable=%d", value)) offset_enable = (value != 0);
        if ($value$plusargs("cycles=%d", value))        cycles = value;
        void'($value$plusargs("start_ns=%f", start_ns));
        void'($value$plusargs("release_ns=%f", release_ns));
        record = 0;
        if ($value$plusargs("record=%s", path)) begin
            record = $fopen(path, "w");
            if (record == 0) $fatal(1, "veera_model_tb: can't open %s", path);
            $fwrite(record, "time_s phase_error_s gain trim lock freq_lock vctrl_v frequency_hz code mod fb_ns output_cycles residue\n");
        end
        $display("veera_model_tb: band %0d n_int %0d frac %0d gain %0d trim %0d lms %0d offset %0d cycles %0d",
                 band, n_int, frac, gain_preset, trim_preset, lms_enable, offset_enable, cycles);
    end

    // release the divider, then the logic a reference cycle before the first edge
    initial begin
        mmd_rst = 1'b1;
        rst_n   = 1'b0;
        #(release_ns);
        mmd_rst = 1'b0;
        rst_n   = 1'b1;
    end

    // drive the reference
    initial begin
        reference = 1'b0;
        #(start_ns);
        for (count = 0; count < cycles; count++) begin
            reference = 1'b1;
            #(period_ns / 2.0);
            reference = 1'b0;
            #(period_ns / 2.0);
            if (count % 10000 == 9999) $display("veera_model_tb: %0d reference cycles", count + 1);
        end
        if (record != 0) $fclose(record);
        $display("veera_model_tb: done at %0.1f ns, gain %0d trim %0d lock %0d freq_lock %0d vctrl %0.4f",
                 $realtime, gain, trim, lock, freq_lock, vctrl);
        $finish;
    end

    // count output cycles up to each fb edge, for the output phase
    int          output_cycles = 0;
    int          cycles_at_fb = 0;
    real         fb_time = 0.0;

    always @(posedge clk_out) output_cycles++;

    always @(posedge fb) begin
        cycles_at_fb = output_cycles;
        fb_time      = $realtime;
    end

    // log every comparison, skipping the strobe's first value at time zero;
    // the code and the residue were registered together on the last fb edge,
    // for the next reference edge
    always @(phase_strobe) begin
        if (record != 0 && $realtime > 0.0)
            $fwrite(record, "%0.6e %0.6e %0d %0d %0d %0d %0.6f %0.6e %0d %0d %0.6f %0d %0d\n", $realtime * 1e-9,
                    phase_error, gain, trim, lock, freq_lock, vctrl, frequency, code, mod, fb_time, cycles_at_fb,
                    logic_under_test.dtc_code.residue);
    end

endmodule
