// Offset loop testbench

`timescale 1ns / 1ps

module tb_offset_loop;

    logic       clk_fb = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b1;
    logic       sign_sample = 1'b0;
    logic [4:0] trim_preset = 5'd16;
    logic [4:0] trim;

    int passed = 0;
    int failed = 0;

    veera_offset_loop dut (
        .clk_fb(clk_fb), .rst_n(rst_n), .enable(enable), .sign_sample(sign_sample),
        .trim_preset(trim_preset), .trim(trim));

    always #5 clk_fb = ~clk_fb;

    `include "check.svh"

    // drive one block with a given number of leading comparisons
    task automatic block(input int leads);
        for (int i = 0; i < 1024; i++) begin
            @(negedge clk_fb);
            sign_sample = (i < leads);
        end
        @(negedge clk_fb);
    endtask

    initial begin
        repeat (2) @(negedge clk_fb);
        rst_n = 1'b1;

        $display("reference leads in 600 of 1024");
        block(600);
        check("trim steps down", trim == 5'd15);

        $display("reference leads in 420 of 1024");
        block(420);
        check("trim steps up", trim == 5'd16);

        $display("reference leads in 520 of 1024, inside the margin");
        block(520);
        check("trim holds", trim == 5'd16);

        $display("disabled with every comparison leading");
        enable = 1'b0;
        block(1024);
        check("disabled trim holds", trim == 5'd16);

        $display("trim preset 0 with every comparison leading");
        enable      = 1'b1;
        trim_preset = 5'd0;
        rst_n       = 1'b0;
        @(negedge clk_fb);
        rst_n = 1'b1;
        block(1024);
        check("trim saturates at 0", trim == 5'd0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
