// Accumulator and DTC code testbench

`timescale 1ns / 1ps

module tb_accumulator;

    localparam int GAIN   = 5955;
    localparam int N_INT  = 7;
    localparam int EDGES  = 300;

    logic        clk_fb = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  n_int = 4'(N_INT);
    logic [15:0] frac;
    logic [15:0] gain = 16'(GAIN);

    logic [3:0]  mod_current, mod_next;
    logic [15:0] ahead_current, ahead_next;
    logic [15:0] residue_current, residue_next;
    logic [7:0]  code_current, code_next;

    int passed = 0;
    int failed = 0;

    veera_accumulator #(.MOD_LATENCY(0)) accumulator_current (
        .clk_fb(clk_fb), .rst_n(rst_n), .n_int(n_int), .frac(frac),
        .mod(mod_current), .residue_ahead(ahead_current));
    veera_dtc_code dtc_code_current (
        .clk_fb(clk_fb), .rst_n(rst_n), .residue_ahead(ahead_current), .gain(gain),
        .residue(residue_current), .code(code_current));

    veera_accumulator #(.MOD_LATENCY(1)) accumulator_next (
        .clk_fb(clk_fb), .rst_n(rst_n), .n_int(n_int), .frac(frac),
        .mod(mod_next), .residue_ahead(ahead_next));
    veera_dtc_code dtc_code_next (
        .clk_fb(clk_fb), .rst_n(rst_n), .residue_ahead(ahead_next), .gain(gain),
        .residue(residue_next), .code(code_next));

    always #5 clk_fb = ~clk_fb;

    `include "check.svh"

    // run one fraction and record every fb period
    task automatic run_fraction(input int fraction, input logic [0:7][7:0] expected_mod, input logic [0:7][7:0] expected_code);
        int    mod_after  [EDGES];
        int    mod_held   [EDGES];
        int    mod_before [EDGES];
        int    residue_0  [EDGES];
        int    residue_1  [EDGES];
        int    code_0     [EDGES];
        int    code_1     [EDGES];
        longint fb_time;
        longint alignment, first_alignment;
        bit    aligned, codes_ok, sequence_ok;
        int    expected;

        $display("frac %0d: reset and run %0d fb edges", fraction, EDGES);
        frac  = 16'(fraction);
        rst_n = 1'b0;
        repeat (3) @(negedge clk_fb);
        rst_n = 1'b1;

        for (int j = 0; j < EDGES; j++) begin
            @(negedge clk_fb);
            mod_before[j] = (j == 0) ? N_INT : mod_held[j-1];
            mod_after[j]  = mod_current;
            mod_held[j]   = mod_next;
            residue_0[j]  = residue_current;
            residue_1[j]  = residue_next;
            code_0[j]     = code_current;
            code_1[j]     = code_next;
        end

        // compare with the hand-worked first edges
        sequence_ok = 1'b1;
        for (int j = 0; j < 8; j++) begin
            if (mod_after[j] != int'(expected_mod[j]) || code_0[j] != int'(expected_code[j])) begin
                sequence_ok = 1'b0;
                $display("  edge %0d: mod %0d code %0d, expected %0d and %0d",
                         j, mod_after[j], code_0[j], expected_mod[j], expected_code[j]);
            end
        end
        check($sformatf("frac %0d first eight mod and code values", fraction), sequence_ok);

        // Reference edge j+1 sits at (j+1)(N + F) VCO periods and fb edge
        // j+1 at the sum of the moduli, so refd - fb must be constant.
        fb_time = 0;
        aligned = 1'b1;
        for (int j = 0; j < EDGES - 1; j++) begin
            fb_time += mod_after[j];
            alignment = longint'(j + 1) * (N_INT * 65536 + fraction) + residue_0[j] - fb_time * 65536;
            if (j == 0) first_alignment = alignment;
            else if (alignment != first_alignment) aligned = 1'b0;
        end
        $display("  current-period alignment offset %0d / 65536 VCO periods", first_alignment);
        check($sformatf("frac %0d current-period refd - fb constant", fraction), aligned);

        fb_time = 0;
        aligned = 1'b1;
        for (int j = 0; j < EDGES - 1; j++) begin
            fb_time += mod_before[j];
            alignment = longint'(j + 1) * (N_INT * 65536 + fraction) + residue_1[j] - fb_time * 65536;
            if (j == 1) first_alignment = alignment;
            else if (j > 1 && alignment != first_alignment) aligned = 1'b0;
        end
        $display("  next-period alignment offset %0d / 65536 VCO periods", first_alignment);
        check($sformatf("frac %0d next-period refd - fb constant", fraction), aligned);

        // check every code against round(gain x r)
        codes_ok = 1'b1;
        for (int j = 0; j < EDGES; j++) begin
            expected = int'($floor(real'(GAIN) / 64.0 * real'(residue_0[j]) / 65536.0 + 0.5));
            if (expected > 255) expected = 255;
            if (code_0[j] != expected) codes_ok = 1'b0;
            expected = int'($floor(real'(GAIN) / 64.0 * real'(residue_1[j]) / 65536.0 + 0.5));
            if (expected > 255) expected = 255;
            if (code_1[j] != expected) codes_ok = 1'b0;
        end
        check($sformatf("frac %0d codes equal round(gain x r)", fraction), codes_ok);
    endtask

    initial begin
        run_fraction(63766, {8'd7, 8'd8, 8'd8, 8'd8, 8'd8, 8'd8, 8'd8, 8'd8},
                     {8'd3, 8'd5, 8'd8, 8'd10, 8'd13, 8'd15, 8'd18, 8'd20});
        run_fraction(32768, {8'd7, 8'd8, 8'd7, 8'd8, 8'd7, 8'd8, 8'd7, 8'd8},
                     {8'd47, 8'd93, 8'd47, 8'd93, 8'd47, 8'd93, 8'd47, 8'd93});

        // clamp a gain that overflows the code range
        $display("gain 65535: check the clamp");
        gain  = 16'hffff;
        frac  = 16'd32768;
        rst_n = 1'b0;
        repeat (2) @(negedge clk_fb);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_fb);
        check("code clamps at 255", code_current == 8'd255 && code_next == 8'd255);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
