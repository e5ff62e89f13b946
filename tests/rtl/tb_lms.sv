// LMS direction testbench

`timescale 1ns / 1ps

module tb_lms;

    localparam real TRUE_GAIN = 5955.0;
    localparam int  CEILING = 16352;

    logic        clk_ref = 1'b0;
    logic        clk_fb = 1'b0;
    logic        rst_n = 1'b0;
    logic        sign = 1'b0;
    logic        window = 1'b1;
    logic [3:0]  n_int = 4'd7;
    logic [15:0] frac = 16'd63766;
    logic [15:0] gain_preset = 16'd5955;
    logic        lms_enable = 1'b1;
    logic [3:0]  mod;
    logic [7:0]  code;
    logic [4:0]  trim;
    logic [15:0] gain;
    logic        lock;
    logic        freq_lock;

    int passed = 0;
    int failed = 0;

    veera_loop_logic dut (
        .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .sign(sign), .window(window),
        .n_int(n_int), .frac(frac), .gain_preset(gain_preset), .trim_preset(5'd16), .fine_preset(9'd256),
        .lms_enable(lms_enable), .offset_enable(1'b0),
        .mod(mod), .code(code), .trim(trim), .gain(gain), .lock(lock), .freq_lock(freq_lock));

    always #5 clk_ref = ~clk_ref;

    initial begin
        #3;
        forever #5 clk_fb = ~clk_fb;
    end

    // The converter modelled here spans one coarse step with its sixteen
    // fine codes, so hold the fine gain at 256.
    initial force dut.fine_span.accumulator = dut.fine_span.HIGHEST;

    `include "check.svh"
    `include "listed.svh"

    int outliers;
    int highest;
    int clamped;
    real mean_tail;

    // Model the DTC and the sampler: refd leads (sign = 1) where the code
    // falls short of the true delay, and a slow integrator stands for the
    // loop that centres the mean phase.
    task automatic run_loop(input int cycles, input bit sign_flipped, output int gain_after,
                            input real true_gain = TRUE_GAIN);
        real offset;
        real error;
        int  code_held;
        int  residue_held;

        offset    = 0.0;
        mean_tail = 0.0;
        outliers  = 0;
        highest  = 0;
        clamped  = 0;
        for (int m = 0; m < cycles; m++) begin
            @(negedge clk_fb);
            code_held    = code;
            residue_held = dut.residue;
            outliers += int'(dut.lms.outlier);
            if (gain > highest) highest = gain;
            if (m >= cycles - 2000) mean_tail += real'(gain) / 2000.0;
            if (code_held == 255) clamped++;
            @(posedge clk_fb);
            #2;
            error = real'(code_held) - true_gain / 64.0 * real'(residue_held) / 65536.0 - offset;
            sign  = (error < 0.0) ^ sign_flipped;
            offset += (error < 0.0) ? -0.02 : 0.02;
        end
        gain_after = gain;
    endtask

    task automatic start(input int preset, input int fraction, input bit enable, input int integer_part = 7);
        gain_preset = 16'(preset);
        frac        = 16'(fraction);
        n_int       = 4'(integer_part);
        lms_enable  = enable;
        rst_n       = 1'b0;
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
    endtask

    initial begin
        int early, late, fraction;
        longint high_code, low_code;
        int fractions [3];

        // 0.973 (797.3 MHz), 0.3, and exactly one half (750 MHz), where a low-pass
        // that took in the present sample would never let the gain move
        fractions[0] = 63766;
        fractions[1] = 19661;
        fractions[2] = 32768;

        for (int f = 0; f < 3; f++) begin
            fraction = fractions[f];

            $display("frac %0d: gain 30%% low", fraction);
            start(4169, fraction, 1'b1);
            run_loop(2000, 1'b0, early);
            run_loop(28000, 1'b0, late);
            $display("  gain %0d after 2000 cycles, %0d after 30000, freq_lock %0d", early, late, freq_lock);
            check($sformatf("frac %0d low gain rises", fraction), early > 4169 + 20);
            check($sformatf("frac %0d low gain ends within 2%%", fraction),
                  late > 0.98 * TRUE_GAIN && late < 1.02 * TRUE_GAIN);

            $display("frac %0d: gain 30%% high", fraction);
            start(7742, fraction, 1'b1);
            run_loop(2000, 1'b0, early);
            run_loop(28000, 1'b0, late);
            $display("  gain %0d after 2000 cycles, %0d after 30000", early, late);
            check($sformatf("frac %0d high gain falls", fraction), early < 7742 - 20);
            check($sformatf("frac %0d high gain ends within 2%%", fraction),
                  late > 0.98 * TRUE_GAIN && late < 1.02 * TRUE_GAIN);
        end

        $display("frac 63766: inverted sign drives a low gain further down");
        start(4169, 63766, 1'b1);
        run_loop(2000, 1'b1, early);
        $display("  gain %0d after 2000 cycles", early);
        check("inverted sign lowers the gain", early < 4169);

        $display("frac 63766: LMS disabled holds the preset");
        start(4169, 63766, 1'b0);
        run_loop(2000, 1'b0, early);
        $display("  gain %0d after 2000 cycles", early);
        check("disabled LMS holds the gain", early == 4169);

        // 450 MHz at fast needs 222.8 codes a period, so a 30% high preset
        // puts the top residue's code at 290, past the clamp
        $display("frac 32768, N = 4: gain 30%% high with the top code clamped");
        start(18533, 32768, 1'b1, 4);
        run_loop(4000, 1'b0, early, 14256.0);
        $display("  gain %0d after 4000 cycles, highest %0d", early, highest);
        check("clamped gain never rises", highest <= 18533);
        check("clamped gain comes down to the ceiling", early <= CEILING);
        run_loop(26000, 1'b0, late, 14256.0);
        $display("  gain %0d after 30000 cycles, highest %0d, %0d clamped codes in the last 26000", late, highest,
                 clamped);
        check("gain below the ceiling keeps every code unclamped", highest <= CEILING && clamped == 0);
        check("clamped start ends within 2%", late > 0.98 * 14256.0 && late < 1.02 * 14256.0);

        // The two residues of 450 MHz (65535 and 32767) sit 0.267 from the
        // low pass, past the 1/4 threshold, so every cycle must be an outlier.
        $display("frac 32768, N = 4: gain 30%% low, two residues");
        start(5824, 32768, 1'b1, 4);
        run_loop(2000, 1'b0, early, 8320.0);
        $display("  gain %0d after 2000 cycles", early);
        check("two-residue gain rises", early > 5824 + 500);
        run_loop(28000, 1'b0, late, 8320.0);
        $display("  gain %0d after 30000 cycles, %0d outliers in the last 28000 cycles", late, outliers);
        check("two residues are outliers on every cycle", outliers == 28000);
        check("two-residue gain ends within 2%", late > 0.98 * 8320.0 && late < 1.02 * 8320.0);

        // Check the code step between the two residues instead of the gain,
        // because every gain from 128.5 to 129 codes and from 129.5 to 130.5
        // gives the ideal 65-code step here.
        high_code = (65535 * longint'(late) + 2097152) >> 22;
        low_code  = (32767 * longint'(late) + 2097152) >> 22;
        $display("  codes %0d and %0d, step %0d", high_code, low_code, high_code - low_code);
        check_listed("two-residue code step is 65 codes", high_code - low_code == 65, "rtl_listed_misses");

        // The gain dithers by a few LSB about its mean, and the realised
        // step is the mean's.
        high_code = (65535 * longint'($rtoi(mean_tail + 0.5)) + 2097152) >> 22;
        low_code  = (32767 * longint'($rtoi(mean_tail + 0.5)) + 2097152) >> 22;
        $display("  mean gain %.2f over the last 2000 cycles: codes %0d and %0d", mean_tail, high_code, low_code);
        check("two-residue code step of the mean gain is 65 codes", high_code - low_code == 65);

        $display("%0d listed misses", listed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
