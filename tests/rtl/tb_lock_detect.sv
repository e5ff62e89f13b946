// Lock detector testbench

`timescale 1ns / 1ps

module tb_lock_detect;

    logic clk_ref = 1'b0;
    logic clk_fb = 1'b0;
    logic rst_n = 1'b0;
    logic window = 1'b0;
    logic lock;
    logic freq_lock;
    real  fb_half_period = 5.0;

    int passed = 0;
    int failed = 0;

    veera_lock_detect dut (
        .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_ref_n(rst_n), .rst_fb_n(rst_n),
        .window(window), .lock(lock), .freq_lock(freq_lock));

    always #5 clk_ref = ~clk_ref;

    initial begin
        #2.5;
        forever #(fb_half_period) clk_fb = ~clk_fb;
    end

    `include "check.svh"

    // change window just after a reference edge
    task automatic hold_window(input bit value, input int cycles);
        for (int i = 0; i < cycles; i++) begin
            @(posedge clk_ref);
            #1 window = value;
        end
    endtask

    initial begin
        int cycles_to_lock;

        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;

        $display("equal frequencies, window held high");
        hold_window(1'b0, 70);
        check("no lock while out of window", !lock);
        check("freq_lock with equal counts", freq_lock);
        cycles_to_lock = 0;
        while (!lock && cycles_to_lock < 100) begin
            hold_window(1'b1, 1);
            cycles_to_lock++;
        end
        $display("  lock after %0d cycles in window", cycles_to_lock);
        check("lock after 32 to 34 cycles in window", cycles_to_lock >= 32 && cycles_to_lock <= 34);

        $display("three misses spread over 32 cycles");
        hold_window(1'b0, 1);
        hold_window(1'b1, 10);
        hold_window(1'b0, 1);
        hold_window(1'b1, 10);
        hold_window(1'b0, 1);
        hold_window(1'b1, 3);
        check("lock kept after three misses", lock);

        $display("fourth miss inside the same 32 cycles");
        hold_window(1'b0, 1);
        hold_window(1'b1, 3);
        check("lock lost after four misses", !lock);

        $display("relock, then slow fb by 1%%");
        hold_window(1'b1, 40);
        check("relocked", lock);
        fb_half_period = 5.05;
        hold_window(1'b1, 100);
        check("freq_lock lost on a count slip", !freq_lock);
        check("lock lost on a count slip", !lock);

        $display("restore fb");
        fb_half_period = 5.0;
        hold_window(1'b1, 120);
        check("freq_lock regained", freq_lock);
        check("lock regained", lock);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
