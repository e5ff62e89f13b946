// Fractional accumulator

module veera_accumulator #(
    parameter int MOD_LATENCY = 0
) (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        rst_lead_n,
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

    // Keep a copy of acc three periods ahead, stepped by the fraction that
    // acc takes three edges later, so that the DTC code can start three
    // periods early. It leaves reset three edges before acc, and so holds
    // acc + 3 frac when acc starts. That fraction is frac_loaded while load
    // is set (the three edges before acc takes a new point's fraction),
    // else frac_kept. Both sums are formed before the choice, which is late.
    assign lead_kept   = lead + frac_kept;
    assign lead_loaded = lead + frac_loaded;
    assign lead_next   = load ? lead_loaded : lead_kept;

    always_ff @(posedge clk_fb or negedge rst_lead_n) begin
        if (!rst_lead_n) lead <= '0;
        else             lead <= lead_next;
    end

    // The fb edge whose period holds this carry comes early by the new
    // accumulator value, so the reference must be delayed by its complement.
    // The bitwise complement keeps the delay linear at acc = 0, where
    // (65536 - acc) mod 65536 would jump by a whole VCO period. The code's
    // pipeline takes this residue three fb periods early.
    generate
        if (MOD_LATENCY == 0) begin : g_current_period
            assign residue_lead = ~lead_next;
        end else begin : g_next_period
            assign residue_lead = ~lead;
        end
    endgenerate

endmodule
