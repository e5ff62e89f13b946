// Reset testbench

`timescale 1ns / 1ps

module tb_reset;

    logic        clk_ref = 1'b0;
    logic        clk_fb = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  mod;
    logic [7:0]  code;
    logic [4:0]  trim;
    logic [15:0] gain;
    logic        lock;
    logic        freq_lock;
    bit          running = 1'b0;

    int passed = 0;
    int failed = 0;

    veera_loop_logic dut (
        .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .sign(1'b0), .window(1'b1),
        .n_int(4'd7), .frac(16'd63766), .gain_preset(16'd5955), .trim_preset(5'd16), .fine_preset(9'd256),
        .lms_enable(1'b1), .offset_enable(1'b1),
        .mod(mod), .code(code), .trim(trim), .gain(gain), .lock(lock), .freq_lock(freq_lock));

    always #5 if (running) clk_ref = ~clk_ref;
    always #5.1 if (running) clk_fb = ~clk_fb;

    `include "check.svh"

    function automatic bit all_known();
        return (^{mod, code, trim, gain, lock, freq_lock}) !== 1'bx;
    endfunction

    initial begin
        $display("assert reset with both clocks stopped");
        #1 rst_n = 1'b0;
        #1;
        check("outputs known in reset without clocks", all_known());
        check("presets on the outputs in reset", mod == 4'd8 && trim == 5'd16 && gain == 16'd5955 && code == 8'd93);

        $display("start clocks and release reset");
        running = 1'b1;
        #50 rst_n = 1'b1;
        repeat (200) begin
            @(posedge clk_fb);
            if (!all_known()) break;
        end
        check("outputs known for 200 fb cycles", all_known());

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
