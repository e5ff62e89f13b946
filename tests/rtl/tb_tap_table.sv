// Coarse-tap table testbench

`timescale 1ns / 1ps

module tb_tap_table;

    localparam int TRUE_GAIN = 5120;
    localparam int WRONG_TAP = 2;
    localparam int SWEEP_FRAC = 65236;

    logic        clk_fb = 1'b0;
    logic        clock_running = 1'b1;
    logic        rst_n = 1'b0;
    logic        mmd_rst = 1'b0;
    logic        sign = 1'b0;
    logic        lms_run = 1'b0;
    logic        clear_taps = 1'b0;
    logic [3:0]  read_tap = '0;
    logic [6:0]  read_offset;
    logic        acknowledge;
    logic [15:0] gain_snapshot;
    logic [4:0]  band;
    logic [3:0]  mod;
    logic [7:0]  code;
    logic [4:0]  trim;
    logic [15:0] gain;

    int passed = 0;
    int failed = 0;
    int entries [16];
    int held [16];

    veera_fb_core dut (
        .clk_fb(clk_fb), .rst_n(rst_n), .mmd_rst(mmd_rst), .sign(sign),
        .lms_run(lms_run), .offset_run(1'b0), .request(1'b0), .request_load(1'b0),
        .next_band(5'd4), .next_n_int(4'd7), .next_frac(16'(SWEEP_FRAC)), .next_gain(16'(TRUE_GAIN)),
        .next_trim(5'd16), .clear_taps(clear_taps), .read_tap(read_tap), .read_offset(read_offset),
        .acknowledge(acknowledge), .gain_snapshot(gain_snapshot), .band(band), .mod(mod), .code(code),
        .trim(trim), .gain(gain));

    always #5 if (clock_running) clk_fb = ~clk_fb;

    // The converter modelled here spans one coarse step with its sixteen
    // fine codes, so hold the fine gain at 256.
    initial force dut.fine_span.accumulator = dut.fine_span.HIGHEST;

    `include "check.svh"

    // Model the DTC with one tap off by tap_error codes, and the sampler:
    // refd leads (sign = 1) where the delay falls short, and a slow
    // integrator stands for the loop that centres the mean phase.
    task automatic run_loop(input int cycles, input real tap_error, input int wrong_tap = WRONG_TAP);
        real offset;
        real delay;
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
            delay  = real'(code_held) + ((code_held / 16 == wrong_tap) ? tap_error : 0.0);
            error  = delay - real'(TRUE_GAIN) / 64.0 * real'(residue_held) / 65536.0 - offset;
            sign   = (error < 0.0);
            offset += (error < 0.0) ? -0.02 : 0.02;
        end
    endtask

    task automatic start();
        lms_run = 1'b0;
        rst_n   = 1'b0;
        repeat (3) @(negedge clk_fb);
        rst_n   = 1'b1;
        lms_run = 1'b1;
    endtask

    // read every entry through the read port of the core
    task automatic read_table();
        for (int k = 0; k < 16; k++) begin
            read_tap = 4'(k);
            #1;
            entries[k] = int'($signed(read_offset));
        end
        $display("  entries of taps 0 to 5 in eighths: %0d %0d %0d %0d %0d %0d",
                 entries[0], entries[1], entries[2], entries[3], entries[4], entries[5]);
    endtask

    task automatic hold_table();
        for (int k = 0; k < 16; k++) held[k] = entries[k];
    endtask

    function automatic bit same();
        for (int k = 0; k < 16; k++) if (held[k] != entries[k]) return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        int sum;
        int others_low;
        int others_high;

        // tap 2 two codes long: its entry must fall well below the rest
        $display("tap %0d two codes long", WRONG_TAP);
        start();
        run_loop(20000, 2.0);
        read_table();
        others_low  = 64;
        others_high = -64;
        sum = 0;
        for (int k = 0; k < 16; k++) begin
            sum += int'(dut.tap_table.entries[k]);
            if (k != WRONG_TAP && entries[k] < others_low) others_low = entries[k];
            if (k != WRONG_TAP && entries[k] > others_high) others_high = entries[k];
        end
        check("long tap gets a negative entry of one to two and a half codes",
              entries[WRONG_TAP] <= -8 && entries[WRONG_TAP] >= -20);
        check("long tap's entry lies below every other entry", entries[WRONG_TAP] < others_low);
        check("other entries stay within one code", others_low >= -8 && others_high <= 8);
        check("entries sum to zero in their own steps", sum == 0);

        // a short tap must get a positive entry
        $display("tap %0d two codes short", WRONG_TAP);
        start();
        run_loop(20000, -2.0);
        read_table();
        check("short tap gets a positive entry of one to two and a half codes",
              entries[WRONG_TAP] >= 8 && entries[WRONG_TAP] <= 20);

        // the LMS frozen holds the table while the error moves to another tap
        $display("freeze, with the error moved to tap 3");
        read_table();
        hold_table();
        lms_run = 1'b0;
        run_loop(5000, 3.0, 3);
        read_table();
        check("frozen table holds every entry", same());

        // Standby as the core sees it: adaptation off, the divider held in
        // reset and the fb clock stopped, then a restart without a reset.
        $display("standby");
        @(negedge clk_fb);
        mmd_rst = 1'b1;
        repeat (4) @(negedge clk_fb);
        clock_running = 1'b0;
        #20000;
        read_table();
        check("table kept while the clock is stopped", same());
        clock_running = 1'b1;
        repeat (4) @(negedge clk_fb);
        mmd_rst = 1'b0;
        run_loop(200, 2.0);
        read_table();
        check("table kept after the restart", same());

        // restart the adaptation, and clear the table with a toggle
        $display("clear");
        clear_taps = 1'b1;
        repeat (4) @(negedge clk_fb);
        read_table();
        sum = 0;
        for (int k = 0; k < 16; k++) sum += (entries[k] != 0);
        check("clear empties the table", sum == 0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
