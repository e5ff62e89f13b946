// Operating-point table

module veera_op_table (
    input  logic             clk_ref,
    input  logic             rst_n,

    // register port writes
    input  logic             write_freq,
    input  logic             write_band,
    input  logic             write_gain,
    input  logic [1:0]       write_index,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]      write_data,
    /* verilator lint_on UNUSEDSIGNAL */

    // calibration and gain write-back
    input  logic             store_band,
    input  logic [1:0]       store_band_index,
    input  logic [4:0]       store_band_value,
    input  logic             store_gain,
    input  logic [1:0]       store_gain_index,
    input  logic [15:0]      store_gain_value,
    input  logic             store_gain_converged,

    output logic [3:0]       valid,
    output logic [3:0][3:0]  n_int,
    output logic [3:0][15:0] frac,
    output logic [3:0][4:0]  band,
    output logic [3:0]       calibrated,
    output logic [3:0][15:0] gain,
    output logic [3:0]       converged
);

    // write each entry from the register port or the sequencer
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            valid      <= '0;
            n_int      <= '0;
            frac       <= '0;
            band       <= '0;
            calibrated <= '0;
            gain       <= '0;
            converged  <= '0;
        end else begin
            if (write_freq) begin
                valid[write_index] <= write_data[31];
                n_int[write_index] <= write_data[19:16];
                frac[write_index]  <= write_data[15:0];
                calibrated[write_index] <= 1'b0;
                converged[write_index]  <= 1'b0;
            end
            if (write_band) begin
                band[write_index]       <= write_data[4:0];
                calibrated[write_index] <= write_data[8];
            end
            if (write_gain) begin
                gain[write_index]      <= write_data[15:0];
                converged[write_index] <= write_data[16];
            end

            // internal stores win over a port write in the same cycle
            if (store_band) begin
                band[store_band_index]       <= store_band_value;
                calibrated[store_band_index] <= 1'b1;
            end
            if (store_gain) begin
                gain[store_gain_index]      <= store_gain_value;
                converged[store_gain_index] <= store_gain_converged;
            end
        end
    end

endmodule
