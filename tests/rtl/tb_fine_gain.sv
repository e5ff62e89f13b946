// Fine-span gain testbench

`timescale 1ns / 1ps

module tb_fine_gain #(
    parameter real NOISE_PS = 20.0
);

    localparam int  GAIN    = 16000;
    localparam real STEP_PS = 350.0;
    localparam int  PRESET  = 200;

    logic        clk_fb = 1'b0;
    logic        rst_n = 1'b0;
    logic        sign = 1'b0;
    logic        sign_sample;
    logic        enable = 1'b0;
    logic        clear = 1'b0;
    logic [15:0] residue_lead = '0;

    // loop: the code and its fine gain, wired as in the core
    logic [15:0] loop_residue;
    logic [3:0]  loop_tap;
    logic        loop_overflow;
    logic [6:0]  loop_position;
    logic        loop_clamped;
    logic [7:0]  loop_code;
    logic [8:0]  fine_gain;

    // known answers: a second code with its eighths forced
    logic signed [6:0] check_offset = '0;
    logic [8:0]  check_gain = 9'd256;
    logic [15:0] check_residue;
    logic [3:0]  check_tap;
    logic        check_overflow;
    logic [6:0]  check_position;
    logic        check_clamped;
    logic [7:0]  check_code;

    logic [13:0] past_top [4] = '{14'd2048, 14'd2049, 14'd4095, 14'd16383};

    int passed = 0;
    int failed = 0;
    int seed = 7;
    int lowest;
    int highest;
    real settled;

    veera_dtc_code loop_code_unit (
        .clk_fb(clk_fb), .rst_n(rst_n), .rst_early_n(rst_n), .rst_lead_n(rst_n), .rst_offset_n(rst_n), .residue_lead(residue_lead),
        .gain_ahead(16'(GAIN)), .gain_rising(1'b0), .gain_falling(1'b0), .offset(7'sd0),
        .fine_gain(fine_gain), .forming_tap(), .residue(loop_residue), .tap(loop_tap), .overflow(loop_overflow),
        .fine_position(loop_position), .clamped(loop_clamped), .code(loop_code));

    veera_fine_gain dut (
        .clk_fb(clk_fb), .rst_n(rst_n), .enable(enable), .clear(clear), .preset(9'(PRESET)),
        .sign_sample(sign_sample), .tap(loop_code[7:4]), .fine_position(loop_position), .clamped(loop_clamped), .fine_gain(fine_gain));

    veera_dtc_code check_code_unit (
        .clk_fb(clk_fb), .rst_n(rst_n), .rst_early_n(rst_n), .rst_lead_n(rst_n), .rst_offset_n(rst_n), .residue_lead(16'd0),
        .gain_ahead(16'd0), .gain_rising(1'b0), .gain_falling(1'b0), .offset(check_offset),
        .fine_gain(check_gain), .forming_tap(), .residue(check_residue), .tap(check_tap), .overflow(check_overflow),
        .fine_position(check_position), .clamped(check_clamped), .code(check_code));

    always #5 clk_fb = ~clk_fb;

    // sample sign into one flop, as the core does
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) sign_sample <= 1'b0;
        else        sign_sample <= sign;
    end

    `include "check.svh"
    `include "listed.svh"

    // The code of today's logic: the eighths plus the offset, rounded down
    // to whole codes and clamped to 0 to 255.
    function automatic int plain_code(input int eighths, input int offset);
        int sum;
        sum = eighths + offset;
        if (eighths >= 2048 || sum >= 2048) return 255;
        if (sum < 0) return 0;
        return sum / 8;
    endfunction

    // Residue whose code, with the half code of the rounding, lands on
    // eighths e.
    function automatic int residue_at(input int e);
        return int'((real'(e) - 3.5) * 524288.0 / real'(GAIN));
    endfunction

    // Model a DTC whose sixteen fine codes span `span` coarse steps, and
    // the sampler: refd leads (sign = 1) where the delay falls short of the
    // wanted one. A slow integrator stands for the loop that centres the
    // mean phase. The sampler also sees the loop's jitter (about 30 ps rms
    // in the model's estimate), of which noise_ps is applied.
    //   SWEEP   the residue ramps up and down through taps 3 to 7, so the
    //           code crosses into neighbouring taps
    //   JUMP    residues at random over taps 1 to 14
    //   PAIR    two residues in taps 3 and 9, in turn (a channel of two
    //           residues, left to the gain LMS)
    //   MIDDLE  residues in the middle half of taps 1, 4, 7, 10 and 13
    typedef enum {SWEEP, JUMP, PAIR, MIDDLE} pattern_t;

    task automatic run_loop(input int cycles, input real span, input pattern_t pattern,
                            input real noise_ps = NOISE_PS);
        real centre;
        real delay;
        real wanted;
        real error;
        int  code_held;
        int  residue_held;
        int  residue;
        int  ramp;
        int  rate;

        centre  = 0.0;
        lowest  = 512;
        highest = -1;
        settled = 0.0;
        ramp    = residue_at(3 * 128);
        rate    = 140;
        for (int m = 0; m < cycles; m++) begin
            @(negedge clk_fb);
            case (pattern)
                SWEEP: begin
                    if (ramp + rate > residue_at(8 * 128) || ramp + rate < residue_at(3 * 128)) rate = -rate;
                    ramp += rate;
                    residue = ramp;
                end
                JUMP:    residue = residue_at(128) + {$random(seed)} % (residue_at(15 * 128) - residue_at(128));
                PAIR:    residue = (m % 2 == 0) ? residue_at(3 * 128 + 120) : residue_at(9 * 128 + 4);
                default: residue = residue_at((1 + 3 * ({$random(seed)} % 5)) * 128 + 32 + {$random(seed)} % 64);
            endcase
            residue_lead = 16'(residue);
            code_held    = loop_code;
            residue_held = loop_residue;

            @(posedge clk_fb);
            #2;
            delay  = STEP_PS * (real'(code_held / 16) + span * real'(code_held % 16) / 16.0);
            wanted = STEP_PS / 16.0 * real'(GAIN) * real'(residue_held) / 4194304.0;
            error  = delay - wanted - centre + noise_ps * real'($dist_normal(seed, 0, 1000)) / 1000.0;
            sign   = (error < 0.0);
            centre += (error < 0.0) ? -0.5 : 0.5;

            if (int'(fine_gain) < lowest) lowest = int'(fine_gain);
            if (int'(fine_gain) > highest) highest = int'(fine_gain);
            if (m >= cycles - cycles / 4) settled += real'(fine_gain) / real'(cycles / 4);
        end
    endtask

    task automatic start();
        enable = 1'b0;
        rst_n  = 1'b0;
        repeat (3) @(negedge clk_fb);
        rst_n  = 1'b1;
        repeat (3) @(negedge clk_fb);
        enable = 1'b1;
    endtask

    // A fine gain within 2% of 256/s leaves each tap's top fine code within
    // a third of a code of the next tap.
    task automatic settle(input real span, input pattern_t pattern, input int cycles);
        real target;
        target = 256.0 / span;
        $display("span %.2f from the preset, %s: target %.1f", span, pattern.name(), target);
        start();
        run_loop(cycles, span, pattern);
        $display("  fine gain %0d at the end, %.2f over the last quarter, %0d to %0d throughout",
                 fine_gain, settled, lowest, highest);
        check_listed($sformatf("span %.2f, %s: settles within 2%% of 256/s", span, pattern.name()),
                     settled >= 0.98 * target && settled <= 1.02 * target, "rtl_listed_misses");
    endtask

    // the code two periods after eighths e are forced into the code's second stage
    task code_of(input int e);
        force check_code_unit.eighths = 14'(e);
        repeat (2) @(posedge clk_fb);
        #1;
    endtask

    initial begin
        bit ok;
        int expected;
        int held;

        // every eighth and offset with a gain of 256 gives today's code, two
        // periods after the eighths
        rst_n = 1'b1;
        @(negedge clk_fb);
        $display("fine gain 256 against today's code");
        ok = 1'b1;
        check_gain = 9'd256;
        for (int eighths = 0; eighths < 2048 + 8; eighths++) begin
            for (int offset = -64; offset < 64; offset++) begin
                check_offset = 7'(offset);
                code_of(eighths);
                expected = plain_code(eighths, offset);
                if (check_code != 8'(expected)
                    || (!check_clamped && check_position != 7'((eighths + offset) % 128))
                    || check_clamped != (eighths >= 2048 || eighths + offset < 0 || eighths + offset >= 2048)) begin
                    if (ok) $display("  eighths %0d offset %0d: code %0d position %0d clamped %0d, expected code %0d",
                                     eighths, offset, check_code, check_position, check_clamped, expected);
                    ok = 1'b0;
                end
            end
        end
        check("fine gain 256 gives today's code, position and clamp", ok);

        // past the top, whatever the offset
        ok = 1'b1;
        foreach (past_top[k]) begin
            check_offset = -7'sd64;
            code_of(int'(past_top[k]));
            if (check_code != 8'd255 || !check_clamped) ok = 1'b0;
        end
        check("code past 255 clamps at 255", ok);

        // a gain of 128 halves the fine position, and the tap stays
        $display("fine gain 128 and 200");
        ok = 1'b1;
        check_offset = 7'sd0;
        check_gain   = 9'd128;
        for (int eighths = 0; eighths < 2048; eighths++) begin
            code_of(eighths);
            if (check_code != 8'((eighths / 128) * 16 + (eighths % 128) / 16)) ok = 1'b0;
        end
        check("fine gain 128 halves the position", ok);

        // a gain of 200 on three positions of tap 5
        check_gain = 9'd200;
        code_of(5 * 128 + 127);
        ok = check_code == 8'h5c;
        code_of(5 * 128 + 96);
        ok &= check_code == 8'h59;
        code_of(5 * 128 + 31);
        ok &= check_code == 8'h53;
        check("fine gain 200 gives 12, 9 and 3 at positions 127, 96 and 31", ok);
        release check_code_unit.eighths;

        // adaptation from the preset, up and down, at crossings and jumps
        settle(1.13, SWEEP, 24000);
        settle(1.55, SWEEP, 24000);
        settle(1.13, JUMP, 24000);
        settle(1.55, JUMP, 24000);

        // held with the enable low
        $display("enable low");
        held = fine_gain;
        enable = 1'b0;
        run_loop(4000, 1.13, SWEEP);
        check("fine gain holds with the enable low", lowest == held && highest == held);
        enable = 1'b1;

        // no use of a channel of two residues or of the middle half of a jump
        $display("two residues in turn, and jumps into the middle half");
        held = fine_gain;
        run_loop(4000, 2.5, PAIR);
        check("a channel of two residues is not used", lowest == held && highest == held);
        run_loop(4000, 2.5, MIDDLE);
        check("jumps into the middle half of a tap are not used", lowest == held && highest == held);

        // clear returns the preset
        $display("clear");
        @(negedge clk_fb);
        clear = 1'b1;
        @(negedge clk_fb);
        clear = 1'b0;
        $display("  fine gain %0d after the clear", fine_gain);
        check("clear returns the preset", fine_gain == PRESET);

        // The clamp at both ends, without the jitter, which would step the
        // gain off the limit now and then
        $display("span 2.50 and 0.80 from the preset");
        start();
        run_loop(16000, 2.5, JUMP, 0.0);
        $display("  span 2.50: fine gain %0d, %0d to %0d", fine_gain, lowest, highest);
        check("span 2.50 clamps at 128", fine_gain == 128 && lowest == 128);
        start();
        run_loop(16000, 0.8, JUMP, 0.0);
        $display("  span 0.80: fine gain %0d, %0d to %0d", fine_gain, lowest, highest);
        check("span 0.80 clamps at 256", fine_gain == 256 && highest == 256);

        $display("%0d listed misses", listed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
