// Reset testbench of the loop logic top

`timescale 1ns / 1ps

module tb_reset_logic;

    logic        clk_ref = 1'b0;
    logic        clk_fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        sign = 1'bx;
    logic        window = 1'bx;
    logic [5:0]  addr = 'x;
    logic [31:0] wdata = 'x;
    logic        we = 1'bx;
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
    bit          running = 1'b0;
    bit          toggling = 1'b0;
    int          seed = 7;

    int passed = 0;
    int failed = 0;

    veera_logic dut (
        .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .sign(sign), .window(window),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .en(en), .guard_en(guard_en), .hold(hold), .vmid_en(vmid_en), .mmd_rst(mmd_rst),
        .band(band), .code(code), .mod(mod), .trim(trim),
        .lock(lock), .freq_lock(freq_lock), .cal_done(cal_done), .cal_fail(cal_fail),
        .in_standby(in_standby), .busy(busy));

    // run both clocks, fb a little slower than the reference
    always #5 if (running) clk_ref = ~clk_ref;
    always #5.3 if (running) clk_fb = ~clk_fb;

    // toggle the sampler outputs from a fixed seed once they are driven
    always @(negedge clk_ref) begin
        if (toggling) begin
            sign   = $random(seed);
            window = $random(seed);
        end
    end

    `include "check.svh"

    // count output bits that are X or Z
    function automatic int unknown_bits();
        logic [81:0] outputs;
        int          count;
        outputs = {rdata, en, guard_en, hold, vmid_en, mmd_rst, band, code, mod, trim,
                   lock, freq_lock, cal_done, cal_fail, in_standby, busy};
        count = 0;
        for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    task automatic write_register(input logic [5:0] address, input logic [31:0] data);
        @(negedge clk_ref);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    initial begin
        int unknown;
        int worst;

        $display("assert reset with the clocks stopped and the inputs unknown");
        #1 rst_n = 1'b0;
        #1;
        unknown = unknown_bits();
        $display("unknown bits in reset without clocks: %0d", unknown);
        check("outputs known in reset without clocks", unknown == 0);

        $display("run both clocks in reset");
        running = 1'b1;
        repeat (20) @(posedge clk_ref);
        unknown = unknown_bits();
        $display("unknown bits in reset with clocks: %0d", unknown);
        check("outputs known in reset with clocks", unknown == 0);

        $display("release reset, then drive the register port and start");
        @(negedge clk_ref);
        rst_n    = 1'b1;
        we       = 1'b0;
        addr     = '0;
        wdata    = '0;
        toggling = 1'b1;
        repeat (50) @(posedge clk_ref);
        unknown = unknown_bits();
        worst   = unknown;
        $display("unknown bits 50 cycles after reset: %0d", unknown);
        check("outputs known after reset", unknown == 0);

        write_register(6'h10, 32'h8007_f916);
        write_register(6'h12, 32'h0000_1804);
        write_register(6'h01, 32'h0000_0001);
        repeat (400) @(posedge clk_ref);
        write_register(6'h02, 32'h0000_0000);
        repeat (100) @(posedge clk_fb);

        unknown = unknown_bits();
        if (unknown > worst) worst = unknown;
        $display("unknown bits after a start: %0d", unknown);
        check("outputs known after reset and start", unknown == 0);
        $display("unknown_outputs = %0d", worst);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
