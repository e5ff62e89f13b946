// Fractional accumulator

module veera_accumulator #(
    parameter int MOD_LATENCY = 0
) (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        rst_early_n,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic [15:0] frac_kept,
    input  logic [15:0] frac_loaded,
    input  logic        load,
    output logic [3:0]  mod,
    output logic [15:0] residue_lead
);

    logic [15:0] acc;
    logic        carry;
    logic [16:0] sum;
    logic [15:0] lead;
    logic [15:0] lead_kept;
    logic [15:0] lead_loaded;
    logic [15:0] lead_next;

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

    // Keep a copy of acc + frac, stepped by the fraction of the coming
    // period, so that the DTC code can start one period early. It leaves
    // reset one edge before acc, and so holds acc + frac when acc starts.
    // The coming fraction is frac_loaded when load is set, else frac_kept.
    // Both sums are formed before the choice, which is late.
    assign lead_kept   = lead + frac_kept;
    assign lead_loaded = lead + frac_loaded;
    assign lead_next   = load ? lead_loaded : lead_kept;

    always_ff @(posedge clk_fb or negedge rst_early_n) begin
        if (!rst_early_n) lead <= '0;
        else              lead <= lead_next;
    end

    // The fb edge whose period holds this carry comes early by the new
    // accumulator value, so the reference must be delayed by its complement.
    // The bitwise complement keeps the delay linear at acc = 0, where
    // (65536 - acc) mod 65536 would jump by a whole VCO period. The code's
    // pipeline takes this residue one fb period early.
    generate
        if (MOD_LATENCY == 0) begin : g_current_period
            assign residue_lead = ~lead_next;
        end else begin : g_next_period
            assign residue_lead = ~lead;
        end
    endgenerate

endmodule
