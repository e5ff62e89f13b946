// Register block

module veera_regs (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic [5:0]       addr,
    input  logic [31:0]      wdata,
    input  logic             we,
    output logic [31:0]      rdata,

    // control
    output logic             lms_enable,
    output logic             offset_enable,
    output logic             standby_request,
    output logic [1:0]       target,
    output logic [4:0]       trim_preset,

    // commands
    output logic             start,
    output logic             switch_point,
    output logic             stop,
    output logic             clear_flags,
    output logic             clear_taps,

    // table writes
    output logic             write_freq,
    output logic             write_band,
    output logic             write_gain,
    output logic [1:0]       write_index,
    output logic [31:0]      write_data,

    // coarse-tap table
    output logic [3:0]       read_tap,
    input  logic [6:0]       read_offset,

    // fine-span gain
    input  logic [8:0]       fine_gain,

    // status
    input  logic [31:0]      status,
    input  logic [31:0]      search_result,
    input  logic [3:0]       valid,
    input  logic [3:0][3:0]  n_int,
    input  logic [3:0][15:0] frac,
    input  logic [3:0][4:0]  band,
    input  logic [3:0]       calibrated,
    input  logic [3:0][15:0] gain,
    input  logic [3:0]       converged
);

    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] COMMAND = 6'h01;
    localparam logic [5:0] STATUS  = 6'h02;
    localparam logic [5:0] SEARCH  = 6'h03;
    localparam logic [5:0] TAPS    = 6'h04;
    localparam logic [5:0] FINE    = 6'h05;

    logic       table_space;
    logic [1:0] entry;

    assign table_space = (addr[5:4] == 2'b01);
    assign entry       = addr[3:2];

    // decode writes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lms_enable      <= 1'b1;
            offset_enable   <= 1'b1;
            standby_request <= 1'b0;
            target          <= '0;
            trim_preset     <= 5'd16;
        end else if (we && addr == CONTROL) begin
            lms_enable      <= wdata[0];
            offset_enable   <= wdata[1];
            standby_request <= wdata[2];
            target          <= wdata[5:4];
            trim_preset     <= wdata[12:8];
        end
    end

    // turn command bits into one-cycle pulses
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            switch_point <= 1'b0;
            stop         <= 1'b0;
            clear_flags  <= 1'b0;
            clear_taps   <= 1'b0;
            write_freq   <= 1'b0;
            write_band   <= 1'b0;
            write_gain   <= 1'b0;
        end else begin
            start        <= we && addr == COMMAND && wdata[0];
            switch_point <= we && addr == COMMAND && wdata[1];
            stop         <= we && addr == COMMAND && wdata[2];
            clear_flags  <= we && addr == COMMAND && wdata[3];
            clear_taps   <= we && addr == COMMAND && wdata[4];
            write_freq   <= we && table_space && addr[1:0] == 2'd0;
            write_band   <= we && table_space && addr[1:0] == 2'd1;
            write_gain   <= we && table_space && addr[1:0] == 2'd2;
        end
    end

    // select the coarse tap to read
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)                  read_tap <= '0;
        else if (we && addr == TAPS) read_tap <= wdata[3:0];
    end

    // hold the data and entry for the table write
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            write_data  <= '0;
            write_index <= '0;
        end else if (we) begin
            write_data  <= wdata;
            write_index <= entry;
        end
    end

    // register the read data
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else if (table_space) begin
            case (addr[1:0])
                2'd0:    rdata <= {valid[entry], 11'd0, n_int[entry], frac[entry]};
                2'd1:    rdata <= {23'd0, calibrated[entry], 3'd0, band[entry]};
                2'd2:    rdata <= {15'd0, converged[entry], gain[entry]};
                default: rdata <= '0;
            endcase
        end else begin
            case (addr)
                CONTROL: rdata <= {19'd0, trim_preset, 2'd0, target, 1'b0, standby_request,
                                   offset_enable, lms_enable};
                STATUS:  rdata <= status;
                SEARCH:  rdata <= search_result;
                TAPS:    rdata <= {{17{read_offset[6]}}, read_offset, 4'd0, read_tap};
                FINE:    rdata <= {23'd0, fine_gain};
                default: rdata <= '0;
            endcase
        end
    end

endmodule
