// LMS direction testbench

`timescale 1ns / 1ps

module tb_lms;

    localparam real TRUE_GAIN = 5955.0;

    logic        clk_ref = 1'b0;
    logic        clk_fb = 1'b0;
    logic        rst_n = 1'b0;
    logic        sign = 1'b0;
    logic        window = 1'b1;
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
        .n_int(4'd7), .frac(frac), .gain_preset(gain_preset), .trim_preset(5'd16),
        .lms_enable(lms_enable), .offset_enable(1'b0),
        .mod(mod), .code(code), .trim(trim), .gain(gain), .lock(lock), .freq_lock(freq_lock));

    always #5 clk_ref = ~clk_ref;

    initial begin
        #3;
        forever #5 clk_fb = ~clk_fb;
    end

    `include "check.svh"

    // Model the DTC and the sampler: refd leads (sign = 1) where the code
    // falls short of the true delay, and a slow integrator stands for the
    // loop that centres the mean phase.
    task automatic run_loop(input int cycles, input bit sign_flipped, output int gain_after);
        real offset;
        real error;
        int  code_held;
        int  residue_held;

        offset = 0.0;
        for (int m = 0; m < cycles; m++) begin
            @(negedge clk_fb);
            code_held    = code;
            residue_held = dut.residue;
            @(posedge clk_fb);
            #2;
            error = real'(code_held) - TRUE_GAIN / 64.0 * real'(residue_held) / 65536.0 - offset;
            sign  = (error < 0.0) ^ sign_flipped;
            offset += (error < 0.0) ? -0.02 : 0.02;
        end
        gain_after = gain;
    endtask

    task automatic start(input int preset, input int fraction, input bit enable);
        gain_preset = 16'(preset);
        frac        = 16'(fraction);
        lms_enable  = enable;
        rst_n       = 1'b0;
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
    endtask

    initial begin
        int early, late, fraction;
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

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
