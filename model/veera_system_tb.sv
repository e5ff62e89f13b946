// Model and logic top testbench

`timescale 1ns / 1fs

module veera_system_tb;

    localparam real REF_PERIOD = 10.0;
    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] COMMAND = 6'h01;
    localparam logic [31:0] START = 32'h1;
    localparam logic [31:0] SWITCH = 32'h2;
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
    logic        sign;
    logic        window;
    logic        clk_out;
    logic        phase_strobe;
    real         vctrl;
    real         phase_error;
    real         frequency;

    string       mode;
    string       path;
    int          record;
    int          value;
    int          n_int [2];
    int          frac [2];
    int          gain [2];
    int          standby_cycles;
    int          watch_cycles;
    bit          watching = 1'b0;
    int          section = 0;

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

    veera_logic logic_top (
        .clk_ref    (clk_ref),
        .clk_fb     (fb),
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

    always #(REF_PERIOD / 2.0) reference = ~reference;

    // count output cycles up to each fb edge, for the output's own time error
    int          output_cycles = 0;
    int          cycles_at_fb = 0;
    real         fb_time = 0.0;

    always @(posedge clk_out) output_cycles++;

    always @(posedge fb) begin
        cycles_at_fb = output_cycles;
        fb_time      = $realtime;
    end

    // log every comparison while a transition is watched
    always @(phase_strobe) begin
        if (watching) $fwrite(record, "compare %0d %0.6f %0.6e %0d %0.6f %0d\n", section, $realtime, phase_error, lock,
                              fb_time, cycles_at_fb);
    end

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

    task automatic wait_for(input string name, input int limit, ref logic flag);
        int cycles;
        cycles = 0;
        while (!flag && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
        end
        if (!flag) begin
            $display("veera_system_tb: error: no %s within %0d reference cycles", name, limit);
            $fatal(1, "veera_system_tb: %s failed", name);
        end
        $display("veera_system_tb: %s after %0d reference cycles", name, cycles);
    endtask

    // watch one transition: mark its start, then log the comparisons
    task automatic watch(input string name, input logic [31:0] control, input logic [31:0] command);
        section++;
        write_register(CONTROL, control);
        if (command != 0) write_register(COMMAND, command);
        $fwrite(record, "start %0d %0.6f\n", section, $realtime);
        $display("veera_system_tb: %s at %0.1f ns", name, $realtime);
        watching = 1'b1;
        repeat (watch_cycles) @(posedge clk_ref);
        watching = 1'b0;
    endtask

    initial begin
        mode           = "switch";
        n_int          = '{7, 4};
        frac           = '{63766, 24248};
        gain           = '{6164, 11243};
        standby_cycles = 100000;
        watch_cycles   = 1000;
        void'($value$plusargs("mode=%s", mode));
        if ($value$plusargs("n_int_a=%d", value)) n_int[0] = value;
        if ($value$plusargs("frac_a=%d", value)) frac[0] = value;
        if ($value$plusargs("gain_a=%d", value)) gain[0] = value;
        if ($value$plusargs("n_int_b=%d", value)) n_int[1] = value;
        if ($value$plusargs("frac_b=%d", value)) frac[1] = value;
        if ($value$plusargs("gain_b=%d", value)) gain[1] = value;
        if ($value$plusargs("standby_cycles=%d", value)) standby_cycles = value;
        if ($value$plusargs("watch_cycles=%d", value)) watch_cycles = value;
        if (!$value$plusargs("record=%s", path)) $fatal(1, "veera_system_tb: no +record=FILE");
        record = $fopen(path, "w");
        if (record == 0) $fatal(1, "veera_system_tb: can't open %s", path);

        // reset the logic
        repeat (4) @(posedge reference);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);

        // store the points and lock on the first from cold
        for (int index = 0; index < 2; index++) begin
            write_register(6'h10 + 6'(4 * index), {1'b1, 11'd0, 4'(n_int[index]), 16'(frac[index])});
            write_register(6'h12 + 6'(4 * index), {16'd0, 16'(gain[index])});
        end
        write_register(CONTROL, RUN_CONTROL);
        write_register(COMMAND, START);
        wait_for("calibration", 8000, cal_done);
        wait_for("lock", 3000, lock);
        repeat (2000) @(posedge clk_ref);

        // switch there and back, or sleep and wake
        if (mode == "switch") begin
            watch("switch to the second point", RUN_CONTROL | (32'd1 << 4), SWITCH);
            repeat (1000) @(posedge clk_ref);
            watch("switch to the first point", RUN_CONTROL, SWITCH);
        end else begin
            write_register(CONTROL, RUN_CONTROL | STANDBY_BIT);
            wait_for("standby", 64, in_standby);
            repeat (standby_cycles) @(posedge clk_ref);
            $display("veera_system_tb: vctrl %0.4f V after %0d cycles in standby", vctrl, standby_cycles);
            watch("wake", RUN_CONTROL, 0);
        end

        $fclose(record);
        $display("veera_system_tb: done at %0.1f ns", $realtime);
        $finish;
    end

endmodule
