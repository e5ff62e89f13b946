// Loop logic bench around the analog model

`timescale 1ns / 1fs

module tb_logic;

    localparam real REF_PERIOD = 10.0;

    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] COMMAND = 6'h01;
    localparam logic [5:0] STATUS  = 6'h02;
    localparam logic [5:0] SEARCH  = 6'h03;

    localparam logic [31:0] START  = 32'h1;
    localparam logic [31:0] SWITCH = 32'h2;
    localparam logic [31:0] STOP   = 32'h4;
    localparam logic [31:0] CLEAR  = 32'h8;

    // control word: LMS and offset loop on, trim preset 16
    localparam logic [31:0] RUN_CONTROL = 32'h0000_1003;
    localparam logic [31:0] STANDBY_BIT = 32'h0000_0004;

    logic        reference = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  addr = '0;
    logic [31:0] wdata = '0;
    logic        we = 1'b0;
    logic [31:0] rdata;
    logic        en;
    logic        guard_en;
    logic        hold;
    logic        vmid_en;
    logic        mmd_rst;
    logic [4:0]  band;
    logic [7:0]  code;
    logic [3:0]  mod;
    logic [4:0]  trim;
    logic        lock;
    logic        freq_lock;
    logic        cal_done;
    logic        cal_fail;
    logic        in_standby;
    logic        busy;
    logic        clk_ref;
    logic        fb;
    logic        clk_fb;
    logic        sign;
    logic        window;
    logic        clk_out;
    logic        phase_strobe;
    real         vctrl;
    real         phase_error;
    real         frequency;
    logic        swallow = 1'b0;

    int passed = 0;
    int failed = 0;

    veera_model analog (
        .\ref         (reference),
        .en           (en),
        .guard_en     (guard_en),
        .hold         (hold),
        .vmid_en      (vmid_en),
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

    // The slip case removes one fb pulse on its way to the logic.
    assign clk_fb = fb & !swallow;

    veera_logic dut (
        .clk_ref    (clk_ref),
        .clk_fb     (clk_fb),
        .rst_n      (rst_n),
        .sign       (sign),
        .window     (window),
        .addr       (addr),
        .wdata      (wdata),
        .we         (we),
        .rdata      (rdata),
        .en         (en),
        .guard_en   (guard_en),
        .hold       (hold),
        .vmid_en    (vmid_en),
        .mmd_rst    (mmd_rst),
        .band       (band),
        .code       (code),
        .mod        (mod),
        .trim       (trim),
        .lock       (lock),
        .freq_lock  (freq_lock),
        .cal_done   (cal_done),
        .cal_fail   (cal_fail),
        .in_standby (in_standby),
        .busy       (busy)
    );

    `include "check.svh"

    // drive the 100 MHz reference
    always #(REF_PERIOD / 2.0) reference = ~reference;

    // Stop a bench that hangs on an edge that never comes, and count it.
    int reference_cycles = 0;

    always @(posedge reference) begin
        reference_cycles++;
        if (reference_cycles == 80000) begin
            failed++;
            $display("FAIL bench ended by its 80000-cycle limit");
            $display("%0d passed, %0d failed", passed, failed);
            $display("failures = %0d", failed);
            $finish;
        end
    end

    // count edges of both clocks
    int  ref_edges = 0;
    int  fb_edges = 0;

    always @(posedge clk_ref) ref_edges++;
    always @(posedge fb) fb_edges++;

    // Record the VCO frequency of each band once it has dwelt 200 cycles
    // with VCTRL at VMID, as the search visits it.
    real band_hz [32];
    bit  band_seen [32];
    int  dwell_band = -1;
    int  dwell_cycles = 0;

    always @(posedge clk_ref) begin
        if (vmid_en && en && !mmd_rst) begin
            if (band == 5'(dwell_band)) dwell_cycles++;
            else begin
                dwell_band   = int'(band);
                dwell_cycles = 0;
            end
            if (dwell_cycles == 200) begin
                band_hz[band]   = frequency;
                band_seen[band] = 1'b1;
            end
        end else begin
            dwell_band = -1;
        end
    end

    // Keep the clk_fb state of the last fb edge, and count the edges.
    int          logic_fb_edges = 0;
    logic [15:0] held_acc;
    logic [15:0] held_gain;
    logic [18:0] held_lowpass;
    logic [7:0]  held_code;
    logic [3:0]  held_mod;
    logic [4:0]  held_trim;
    logic [4:0]  held_band;
    logic [127:0] held_taps;

    // pack the coarse-tap table for a comparison
    function automatic logic [127:0] tap_entries();
        logic [127:0] entries;
        for (int k = 0; k < 16; k++) entries[8*k +: 8] = 8'(dut.fb_core.tap_table.entries[k]);
        return entries;
    endfunction

    always @(posedge clk_fb) begin
        logic_fb_edges++;
        #0.5;
        held_acc     = dut.fb_core.accumulator.acc;
        held_gain    = dut.fb_core.gain;
        held_lowpass = dut.fb_core.lms.lowpass;
        held_code    = code;
        held_mod     = dut.fb_core.mod_base;
        held_trim    = trim;
        held_band    = band;
        held_taps    = tap_entries();
    end

    function automatic bit state_held();
        return held_acc == dut.fb_core.accumulator.acc && held_gain == dut.fb_core.gain
               && held_lowpass == dut.fb_core.lms.lowpass && held_code == code && held_mod == dut.fb_core.mod_base
               && held_trim == trim && held_band == band && held_taps == tap_entries();
    endfunction

    // Watch an operating-point switch edge by edge: the fb edge after which
    // band, modulus range, fraction and gain first show the new point.
    bit          switch_watch = 1'b0;
    int          watch_edges;
    int          band_edge;
    int          mod_edge;
    int          frac_edge;
    int          gain_edge;
    logic [4:0]  watch_band;
    logic [3:0]  watch_n_int;
    logic [15:0] watch_frac;
    logic [15:0] watch_gain;

    always @(posedge clk_fb) begin
        if (switch_watch) begin
            #0.5;
            watch_edges++;
            if (band_edge < 0 && band == watch_band) band_edge = watch_edges;
            if (mod_edge < 0 && (mod == watch_n_int || mod == watch_n_int + 4'd1)) mod_edge = watch_edges;
            if (frac_edge < 0 && dut.fb_core.active_frac == watch_frac) frac_edge = watch_edges;
            if (gain_edge < 0 && (int'(dut.fb_core.gain) > int'(watch_gain) + 64
                                  || int'(dut.fb_core.gain) < int'(watch_gain) - 64)) gain_edge = watch_edges;
        end
    end

    // register port access on clk_ref
    task automatic write_register(input logic [5:0] address, input logic [31:0] data);
        @(posedge clk_ref);
        #2;
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(posedge clk_ref);
        #2;
        we = 1'b0;
    endtask

    task automatic read_register(input logic [5:0] address, output logic [31:0] data);
        @(posedge clk_ref);
        #2;
        addr = address;
        @(posedge clk_ref);
        #1;
        data = rdata;
    endtask

    task automatic write_point(input int index, input int n_int, input int frac, input int gain, input bit valid);
        write_register(6'h10 + 6'(4 * index), {valid, 11'd0, 4'(n_int), 16'(frac)});
        write_register(6'h12 + 6'(4 * index), {16'd0, 16'(gain)});
    endtask

    task automatic clear_bands();
        for (int i = 0; i < 32; i++) band_seen[i] = 1'b0;
    endtask

    // Wait for calibration to end, at most a number of reference cycles, and
    // note any cycle in it without VCTRL forced and the filter isolated.
    bit forced_throughout;

    task automatic wait_calibration(input int limit, output int cycles);
        cycles            = 0;
        forced_throughout = 1'b1;
        while (!(cal_done || cal_fail) && cycles < limit) begin
            @(posedge clk_ref);
            #1;
            cycles++;
            if (!(cal_done || cal_fail) && !(vmid_en && hold && en)) forced_throughout = 1'b0;
        end
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
        end
    endtask

    // frequency error from the time of a number of fb periods
    task automatic measure_ppm(input int periods, output real ppm);
        real start_ns;
        @(posedge fb);
        start_ns = $realtime;
        repeat (periods) @(posedge fb);
        ppm = ($realtime - start_ns - periods * REF_PERIOD) / (periods * REF_PERIOD) * 1.0e6;
    endtask

    // The kept band must be at least as near the target as each neighbour
    // seen in the search, within one count of the 256-cycle window.
    task automatic check_nearest(input string name, input int index, input real target_hz);
        logic [31:0] word;
        int          kept;
        real         kept_miss;
        bit          nearest;
        bit          seen;
        read_register(6'h11 + 6'(4 * index), word);
        kept    = int'(word[4:0]);
        seen    = band_seen[kept];
        nearest = seen;
        if (seen) begin
            kept_miss = (band_hz[kept] > target_hz) ? band_hz[kept] - target_hz : target_hz - band_hz[kept];
            for (int neighbour = kept - 1; neighbour <= kept + 1; neighbour += 2) begin
                if (neighbour >= 0 && neighbour < 32 && band_seen[neighbour]) begin
                    real miss;
                    miss = (band_hz[neighbour] > target_hz) ? band_hz[neighbour] - target_hz
                                                            : target_hz - band_hz[neighbour];
                    if (kept_miss > miss + target_hz / 256.0) nearest = 1'b0;
                    $display("  band %0d at VMID %0.2f MHz", neighbour, band_hz[neighbour] * 1e-6);
                end
            end
            $display("  band %0d kept at VMID %0.2f MHz for %0.2f MHz", kept, band_hz[kept] * 1e-6, target_hz * 1e-6);
        end
        check({name, ": nearer band kept"}, nearest);
    endtask

    // start from cold and check calibration, lock and frequency
    task automatic cold_start(input string name, input int index, input real target_hz);
        int  cycles;
        real ppm;
        clear_bands();
        write_register(CONTROL, RUN_CONTROL | (32'(index) << 4));
        write_register(COMMAND, START);
        repeat (2) @(posedge clk_ref);
        check({name, ": flags cleared at start"}, !cal_done && !cal_fail && busy);
        wait_calibration(5000, cycles);
        $display("%s: calibration ended after %0d reference cycles", name, cycles);
        check({name, ": calibration done"}, cal_done && !cal_fail);
        check({name, ": VCTRL at VMID and the filter isolated throughout"}, forced_throughout);
        check_nearest(name, index, target_hz);

        // Fail the rest at once when the IP is off, so the later cases still run.
        if (!cal_done) begin
            check({name, ": lock within 30 us"}, 1'b0);
            check({name, ": frequency within 100 ppm"}, 1'b0);
            check({name, ": VCTRL inside the span the oscillator and pump were measured over"}, 1'b0);
            check({name, ": filter released"}, 1'b0);
            return;
        end

        wait_lock(3000, cycles);
        $display("%s: lock after %0d reference cycles", name, cycles);
        check({name, ": lock within 30 us"}, lock);
        measure_ppm(2000, ppm);
        $display("%s: frequency error %0.1f ppm, VCTRL %0.3f V", name, ppm, vctrl);
        check({name, ": frequency within 100 ppm"}, ppm < 100.0 && ppm > -100.0);
        check({name, ": VCTRL inside the span the oscillator and pump were measured over"},
              vctrl >= veera_model_params::get("vco_low_v") && vctrl <= veera_model_params::get("vco_high_v"));
        check({name, ": filter released"}, !vmid_en && !hold && en && !mmd_rst);
    endtask

    // Band frequency at VMID in the model, with its tuning curve held
    // straight outside the fitted span, as the oscillator model does.
    function automatic real vmid_hz(input int index);
        real volts;
        real clipped;
        real pivot;
        real curve;
        volts   = veera_model_params::get("bias_vmid_v");
        pivot   = veera_model_params::get("vco_pivot_v");
        clipped = volts;
        if (clipped < veera_model_params::get("vco_low_v")) clipped = veera_model_params::get("vco_low_v");
        if (clipped > veera_model_params::get("vco_high_v")) clipped = veera_model_params::get("vco_high_v");
        curve = veera_model_params::entry("vco_curve_hz_per_v2", index);
        return veera_model_params::entry("vco_center_hz", index)
               + veera_model_params::entry("vco_slope_hz_per_v", index) * (volts - pivot)
               + curve * (clipped - pivot) * (clipped - pivot) + 2.0 * curve * (clipped - pivot) * (volts - clipped);
    endfunction

    // split a target into n_int and frac, and return the frequency they give
    task automatic divider_word(input real target_hz, output int n_int, output int frac, output real actual_hz);
        real ratio;
        ratio = target_hz / 100.0e6;
        n_int = int'($floor(ratio));
        frac  = int'($floor((ratio - real'(n_int)) * 65536.0 + 0.5));
        if (frac == 65536) begin
            n_int++;
            frac = 0;
        end
        actual_hz = (real'(n_int) + real'(frac) / 65536.0) * 100.0e6;
    endtask

    // DTC gain for a 13 ps LSB, the typical one, so the LMS trims the rest
    function automatic int nominal_gain(input real target_hz);
        return int'(64.0 * 1.0e12 / (target_hz * 13.0));
    endfunction

    // cold start on entry 0 alone
    task automatic cold_start_at(input string name, input real target_hz);
        int  n_int;
        int  frac;
        real actual_hz;
        divider_word(target_hz, n_int, frac, actual_hz);
        $display("%s: N = %0d + %0d/65536", name, n_int, frac);
        write_register(COMMAND, STOP);
        repeat (20) @(posedge clk_ref);
        for (int index = 1; index < 4; index++) write_point(index, 4, 0, 0, 1'b0);
        write_point(0, n_int, frac, nominal_gain(actual_hz), 1'b1);
        cold_start(name, 0, actual_hz);
    endtask

    initial begin
        int          cycles;
        int          fb_before;
        int          offset_before;
        int          offset_after;
        real         ppm;
        real         seed_gain;
        real         first_error_ns;
        bit          controls_right;
        bit          held;
        logic [31:0] word;
        logic [15:0] gain_before;
        logic [15:0] stored_gain;
        logic [15:0] run_acc;
        logic [15:0] run_gain;
        logic [15:0] sleep_acc;
        logic [4:0]  run_trim;
        logic [4:0]  run_band;
        int          run_edges;
        int          steps;

        $display("reset");
        #1;
        rst_n = 1'b0;
        repeat (4) @(posedge reference);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);

        // case 1: cold start at 797.3 MHz
        $display("case 1: cold start at 797.3 MHz");
        write_point(0, 7, 63766, 6164, 1'b1);
        cold_start("cold 797.3", 0, 797.3e6);

        // case 2: loss of lock on a slip
        $display("case 2: one fb pulse lost on its way to the logic");
        write_register(COMMAND, CLEAR);
        @(negedge fb);
        swallow = 1'b1;
        @(negedge fb);
        swallow = 1'b0;
        cycles = 0;
        while (lock && cycles < 64) begin
            @(posedge clk_ref);
            cycles++;
        end
        check("slip: lock falls within 64 cycles", !lock);
        read_register(STATUS, word);
        check("slip: lock_lost flag set", word[6]);
        wait_lock(3000, cycles);
        $display("slip: lock again after %0d reference cycles", cycles);
        check("slip: lock again within 30 us", lock);

        // case 3: standby and wake at 797.3 MHz
        $display("case 3: standby and wake");
        repeat (200) @(posedge clk_ref);
        @(posedge clk_fb);
        #1;
        run_acc   = dut.fb_core.accumulator.acc;
        run_gain  = dut.fb_core.gain;
        run_trim  = trim;
        run_band  = band;
        run_edges = logic_fb_edges;
        write_register(CONTROL, RUN_CONTROL | STANDBY_BIT);
        cycles = 0;
        while (!in_standby && cycles < 32) begin
            @(posedge clk_ref);
            cycles++;
        end
        check("standby: entered within 32 cycles", in_standby);
        @(posedge clk_ref);
        #1;
        steps = logic_fb_edges - run_edges;
        $display("standby: accumulator %0d, %0d fb edges after %0d, gain %0d after %0d",
                 dut.fb_core.accumulator.acc, steps, run_acc, dut.fb_core.gain, run_gain);
        check("standby: accumulator carried on from the run",
              dut.fb_core.accumulator.acc == 16'(run_acc + steps * 63766));
        check("standby: LMS gain within one step an edge, trim and band kept",
              int'(dut.fb_core.gain) <= int'(run_gain) + steps && int'(dut.fb_core.gain) >= int'(run_gain) - steps
              && trim == run_trim && band == run_band);
        held           = 1'b1;
        controls_right = 1'b1;
        fb_before      = fb_edges;
        repeat (300) begin
            @(posedge clk_ref);
            #1;
            if (!state_held()) held = 1'b0;
            if (en || !hold || !guard_en || !mmd_rst || vmid_en) controls_right = 1'b0;
        end
        check("standby: en low, hold high, guard_en high, divider in reset", controls_right);
        check("standby: fb stopped", fb_edges == fb_before);
        check("standby: accumulator, LMS state, tap table and codes held", held);
        check("standby: lock flag low", !lock);
        sleep_acc = dut.fb_core.accumulator.acc;

        // The first fb edge closes the up pulse that refd held open while
        // the divider was in reset, with the filter still isolated, so the
        // first comparison that reaches the filter is the one to judge.
        write_register(CONTROL, RUN_CONTROL);
        @(posedge clk_fb);
        #0.5;
        check("wake: accumulator continues from its held value", dut.fb_core.accumulator.acc == 16'(sleep_acc + 63766));
        @(negedge hold);
        @(phase_strobe);
        first_error_ns = phase_error * 1e9;
        $display("wake: first phase error on the filter %0.3f ns", first_error_ns);
        check("wake: first phase error on the filter within 2.5 ns", first_error_ns < 2.5 && first_error_ns > -2.5);
        wait_lock(300, cycles);
        $display("wake: lock after %0d reference cycles", cycles);
        check("wake: lock within 3 us", lock);
        measure_ppm(2000, ppm);
        $display("wake: frequency error %0.1f ppm", ppm);
        check("wake: frequency within 100 ppm", ppm < 100.0 && ppm > -100.0);

        // case 4: cold start at 437.0 MHz with 797.3 MHz stored beside it
        $display("case 4: cold start at 437.0 MHz, both points calibrated");
        write_register(COMMAND, STOP);
        repeat (20) @(posedge clk_ref);
        write_point(0, 4, 24248, 11243, 1'b1);
        write_point(1, 7, 63766, 6164, 1'b1);
        cold_start("cold 437.0", 0, 437.0e6);
        check_nearest("cold 437.0, stored 797.3", 1, 797.3e6);

        // case 5: switch to the stored 797.3 MHz point
        $display("case 5: switch from 437.0 to 797.3 MHz");
        repeat (200) @(posedge clk_ref);
        gain_before = dut.fb_core.gain;
        read_register(6'h11 + 6'd4, word);
        watch_band   = word[4:0];
        watch_n_int  = 4'd7;
        watch_frac   = 16'd63766;
        watch_gain   = gain_before;
        watch_edges  = 0;
        band_edge    = -1;
        mod_edge     = -1;
        frac_edge    = -1;
        gain_edge    = -1;
        @(posedge clk_ref);
        offset_before = fb_edges - ref_edges;
        switch_watch  = 1'b1;
        write_register(CONTROL, RUN_CONTROL | (32'd1 << 4));
        write_register(COMMAND, SWITCH);
        cycles = 0;
        while (band_edge < 0 && cycles < 200) begin
            @(posedge clk_ref);
            cycles++;
        end
        repeat (4) @(posedge clk_ref);
        check("switch: lock flag restarted", !lock);
        switch_watch = 1'b0;
        watch_gain   = dut.fb_core.gain;
        read_register(6'h12, word);
        $display("switch: gain %0d written back to the 437.0 MHz entry, %0d before the switch", word[15:0], gain_before);
        check("switch: running gain written back",
              int'(word[15:0]) <= int'(gain_before) + 16 && int'(word[15:0]) >= int'(gain_before) - 16);
        seed_gain = real'(word[15:0]) * (4.0 + 24248.0 / 65536.0) / (7.0 + 63766.0 / 65536.0);
        $display("switch: band at fb edge %0d, modulus %0d, fraction %0d, gain %0d seeded %0d against %0.1f",
                 band_edge, mod_edge, frac_edge, gain_edge, watch_gain, seed_gain);
        // the LMS takes the new gain two edges early, with the code's first
        // stage, which forms the code three periods ahead
        check("switch: band, modulus and fraction loaded at one fb edge, the gain two edges before",
              band_edge > 2 && band_edge == mod_edge && band_edge == frac_edge && gain_edge == band_edge - 2);
        check("switch: gain seeded by N_old/N_new",
              real'(watch_gain) > seed_gain - 1.0 && real'(watch_gain) < seed_gain + 1.0);
        check("switch: filter not forced", !vmid_en && !hold);
        wait_lock(500, cycles);
        $display("switch: lock after %0d reference cycles", cycles);
        check("switch: lock again within 5 us", lock);
        repeat (100) @(posedge clk_ref);
        @(posedge clk_ref);
        offset_after = fb_edges - ref_edges;
        check("switch: no cycle slip", offset_after == offset_before);
        measure_ppm(2000, ppm);
        $display("switch: frequency error %0.1f ppm", ppm);
        check("switch: frequency within 100 ppm", ppm < 100.0 && ppm > -100.0);

        // case 6: back to 437.0 MHz, whose gain is marked converged
        $display("case 6: switch back to 437.0 MHz with a converged gain");
        read_register(6'h12, word);
        stored_gain = word[15:0];
        write_register(6'h12, {15'd0, 1'b1, stored_gain});
        @(posedge clk_ref);
        offset_before = fb_edges - ref_edges;
        write_register(CONTROL, RUN_CONTROL);
        write_register(COMMAND, SWITCH);
        cycles = 0;
        word   = 32'h0000_0100;
        while (word[9:8] != 2'd0 && cycles < 100) begin
            read_register(STATUS, word);
            cycles++;
        end
        check("switch back: active point 0", word[9:8] == 2'd0);
        $display("switch back: gain %0d, stored %0d", dut.fb_core.gain, stored_gain);
        check("switch back: converged gain taken as stored", dut.fb_core.gain == stored_gain);
        wait_lock(500, cycles);
        $display("switch back: lock after %0d reference cycles", cycles);
        check("switch back: lock again within 5 us", lock);
        repeat (100) @(posedge clk_ref);
        @(posedge clk_ref);
        offset_after = fb_edges - ref_edges;
        check("switch back: no cycle slip", offset_after == offset_before);
        measure_ppm(2000, ppm);
        $display("switch back: frequency error %0.1f ppm", ppm);
        check("switch back: frequency within 100 ppm", ppm < 100.0 && ppm > -100.0);

        // case 7: a target above every band
        $display("case 7: target of 1500 MHz");
        write_register(COMMAND, STOP);
        repeat (20) @(posedge clk_ref);
        write_point(0, 4, 24248, 11243, 1'b0);
        write_point(1, 7, 63766, 6164, 1'b0);
        write_point(2, 15, 0, 3274, 1'b1);
        write_register(CONTROL, RUN_CONTROL | (32'd2 << 4));
        write_register(COMMAND, START);
        wait_calibration(5000, cycles);
        $display("out of band: calibration ended after %0d reference cycles", cycles);
        check("out of band: cal_fail set", cal_fail && !cal_done);
        repeat (4) @(posedge clk_ref);
        read_register(STATUS, word);
        check("out of band: sequencer idle with everything off",
              word[15:12] == 4'd0 && !busy && !en && mmd_rst && !vmid_en);
        check("out of band: failed point reported", word[11:10] == 2'd2);
        fb_before = fb_edges;
        repeat (50) @(posedge clk_ref);
        check("out of band: no fb edges after the failure", fb_edges == fb_before);

        // case 8: the ends of the output range
        $display("case 8: cold starts at 400.0 and 800.0 MHz");
        cold_start_at("range 400.0", 400.0e6);
        cold_start_at("range 800.0", 800.0e6);

        // Case 9 puts targets across the largest step between two bands
        // that both sit in 400 to 800 MHz at VMID. Just above the slower
        // band, a search that keeps its last bit ends a whole step away.
        begin
            int  step_band;
            real step_ratio;
            real slower_hz;
            real faster_hz;
            step_band  = -1;
            step_ratio = 1.0;
            for (int index = 0; index < 31; index++) begin
                if (vmid_hz(index + 1) >= 400.0e6 && vmid_hz(index) <= 800.0e6
                    && vmid_hz(index) / vmid_hz(index + 1) > step_ratio) begin
                    step_band  = index;
                    step_ratio = vmid_hz(index) / vmid_hz(index + 1);
                end
            end
            check("band step: a step found in 400 to 800 MHz", step_band >= 0);
            if (step_band >= 0) begin
                faster_hz = vmid_hz(step_band);
                slower_hz = vmid_hz(step_band + 1);
                $display("case 9: largest step, band %0d at %0.2f MHz to band %0d at %0.2f MHz (%0.2f%%)",
                         step_band, faster_hz * 1e-6, step_band + 1, slower_hz * 1e-6, (step_ratio - 1.0) * 100.0);
                cold_start_at("step low", slower_hz * 1.004);
                cold_start_at("step middle", slower_hz * $sqrt(step_ratio));
                cold_start_at("step high", faster_hz * 0.996);
            end
        end

        // case 10: just beyond the fastest band's reach
        begin
            int  n_int;
            int  frac;
            real actual_hz;
            divider_word(vmid_hz(0) * 1.08, n_int, frac, actual_hz);
            $display("case 10: target of %0.2f MHz, 8%% above band 0 at VMID", actual_hz * 1e-6);
            write_register(COMMAND, STOP);
            repeat (20) @(posedge clk_ref);
            write_point(0, n_int, frac, nominal_gain(actual_hz), 1'b1);
            write_register(CONTROL, RUN_CONTROL);
            write_register(COMMAND, START);
            wait_calibration(5000, cycles);
            $display("above band 0: calibration ended after %0d reference cycles", cycles);
            read_register(SEARCH, word);
            $display("above band 0: band %0d, %0.2f%% from the target", word[4:0],
                     real'($signed(word[31:8])) / (real'(n_int) + real'(frac) / 65536.0) / 65536.0 * 100.0);
            check("above band 0: cal_fail set", cal_fail && !cal_done);
            check("above band 0: band 0 searched last", word[4:0] == 5'd0);
            repeat (4) @(posedge clk_ref);
            read_register(STATUS, word);
            check("above band 0: sequencer idle with everything off",
                  word[15:12] == 4'd0 && !busy && !en && mmd_rst && !vmid_en);
            check("above band 0: failed point reported", word[11:10] == 2'd0);
        end

        $display("reference cycles: %0d", reference_cycles);
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
