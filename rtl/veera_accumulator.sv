// Fractional accumulator

module veera_accumulator #(
    parameter int MOD_LATENCY = 0
) (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    output logic [3:0]  mod,
    output logic [15:0] residue_ahead
);

    logic [15:0] acc;
    logic        carry;
    logic [16:0] sum;

    assign sum = {1'b0, acc} + {1'b0, frac};

    // accumulate the fraction at every fb edge
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= '0;
            carry <= 1'b0;
        end else begin
            acc   <= sum[15:0];
            carry <= sum[16];
        end
    end

    // add the carry to the integer modulus
    assign mod = n_int + {3'b000, carry};

    // The fb edge whose period holds this carry comes early by the new
    // accumulator value, so the reference must be delayed by its complement.
    // The bitwise complement keeps the delay linear at acc = 0, where
    // (65536 - acc) mod 65536 would jump by a whole VCO period.
    generate
        if (MOD_LATENCY == 0) begin : g_current_period
            assign residue_ahead = ~sum[15:0];
        end else begin : g_next_period
            assign residue_ahead = ~acc;
        end
    endgenerate

endmodule
