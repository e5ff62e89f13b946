// Operating-point switch

module veera_point_switch #(
    parameter int CONVERGE_CYCLES = 16384,
    parameter int WAIT_CYCLES     = 255
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             core_running,
    input  logic             stage,
    input  logic             switch_point,
    input  logic [1:0]       index,
    input  logic [4:0]       trim_preset,
    input  logic             lms_active,

    // table contents
    input  logic [3:0][3:0]  table_n_int,
    input  logic [3:0][15:0] table_frac,
    input  logic [3:0][4:0]  table_band,
    input  logic [3:0][15:0] table_gain,
    input  logic [3:0]       table_converged,

    // gain write-back
    output logic             store_gain,
    output logic [1:0]       store_gain_index,
    output logic [15:0]      store_gain_value,
    output logic             store_gain_converged,

    // handshake with the clk_fb core
    output logic             request,
    output logic             request_load,
    input  logic             acknowledge,
    input  logic [15:0]      gain_snapshot,

    output logic [4:0]       next_band,
    output logic [3:0]       next_n_int,
    output logic [15:0]      next_frac,
    output logic [15:0]      next_gain,
    output logic [4:0]       next_trim,
    output logic [1:0]       active_index,
    output logic             busy,
    output logic             done,
    output logic             timeout
);

    localparam int CONVERGE_BITS = $clog2(CONVERGE_CYCLES + 1);
    localparam int WAIT_BITS     = $clog2(WAIT_CYCLES + 1);

    typedef enum logic [2:0] {
        IDLE,
        SNAPSHOT,
        DIVIDE,
        LOAD
    } state_t;

    state_t                   state;
    logic                     acknowledge_ref;
    logic [1:0]               new_index;
    logic [CONVERGE_BITS-1:0] adapted;
    logic [WAIT_BITS-1:0]     waited;
    logic [35:0]              dividend;
    logic [35:0]              quotient;
    logic [19:0]              remainder;
    logic [20:0]              remainder_shifted;
    logic [19:0]              divisor;
    logic [5:0]               step;
    logic                     answered;

    veera_sync acknowledge_sync (.clk(clk_ref), .rst_n(rst_n), .data(acknowledge), .synced(acknowledge_ref));

    assign answered = (acknowledge_ref == request);

    // count reference cycles of LMS adaptation on the active point
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            adapted <= '0;
        end else if (stage || (state == LOAD && answered)) begin
            adapted <= '0;
        end else if (lms_active && adapted != CONVERGE_BITS'(CONVERGE_CYCLES)) begin
            adapted <= adapted + 1'b1;
        end
    end

    // one restoring division step
    assign remainder_shifted = {remainder, dividend[35]};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state                <= IDLE;
            request              <= 1'b0;
            request_load         <= 1'b0;
            next_band            <= '0;
            next_n_int           <= '0;
            next_frac            <= '0;
            next_gain            <= '0;
            next_trim            <= 5'd16;
            active_index         <= '0;
            new_index            <= '0;
            waited               <= '0;
            dividend             <= '0;
            quotient             <= '0;
            remainder            <= '0;
            divisor              <= '0;
            step                 <= '0;
            store_gain           <= 1'b0;
            store_gain_index     <= '0;
            store_gain_value     <= '0;
            store_gain_converged <= 1'b0;
            busy                 <= 1'b0;
            done                 <= 1'b0;
            timeout              <= 1'b0;
        end else begin
            done       <= 1'b0;
            store_gain <= 1'b0;

            case (state)
                // copy an entry while the core is held in reset
                IDLE: begin
                    if (stage) begin
                        next_band    <= table_band[index];
                        next_n_int   <= table_n_int[index];
                        next_frac    <= table_frac[index];
                        next_gain    <= table_gain[index];
                        next_trim    <= trim_preset;
                        active_index <= index;
                    end else if (switch_point) begin
                        new_index    <= index;
                        request_load <= 1'b0;
                        request      <= !request;
                        waited       <= '0;
                        busy         <= 1'b1;
                        timeout      <= 1'b0;
                        state        <= SNAPSHOT;
                    end
                end

                // read the running gain and write it back to its entry
                SNAPSHOT: begin
                    waited <= waited + 1'b1;
                    if (answered) begin
                        store_gain           <= 1'b1;
                        store_gain_index     <= active_index;
                        store_gain_value     <= gain_snapshot;
                        store_gain_converged <= table_converged[active_index]
                                                || adapted == CONVERGE_BITS'(CONVERGE_CYCLES);
                        dividend  <= 36'(gain_snapshot * {next_n_int, next_frac});
                        divisor   <= {table_n_int[new_index], table_frac[new_index]};
                        remainder <= '0;
                        quotient  <= '0;
                        step      <= '0;
                        state     <= DIVIDE;
                    end else if (waited == WAIT_BITS'(WAIT_CYCLES)) begin
                        timeout <= 1'b1;
                        busy    <= 1'b0;
                        done    <= 1'b1;
                        state   <= IDLE;
                    end
                end

                // scale the gain by N_old / N_new unless the new point has its own
                DIVIDE: begin
                    if (step == 6'd36 || table_converged[new_index]) begin
                        next_band    <= table_band[new_index];
                        next_n_int   <= table_n_int[new_index];
                        next_frac    <= table_frac[new_index];
                        if (table_converged[new_index]) next_gain <= table_gain[new_index];
                        else if (quotient[35:16] != '0) next_gain <= 16'hffff;
                        else next_gain <= quotient[15:0];
                        request_load <= 1'b1;
                        request      <= !request;
                        waited       <= '0;
                        state        <= LOAD;
                    end else begin
                        step     <= step + 6'd1;
                        dividend <= {dividend[34:0], 1'b0};
                        if (remainder_shifted >= {1'b0, divisor}) begin
                            remainder <= 20'(remainder_shifted - {1'b0, divisor});
                            quotient  <= {quotient[34:0], 1'b1};
                        end else begin
                            remainder <= remainder_shifted[19:0];
                            quotient  <= {quotient[34:0], 1'b0};
                        end
                    end
                end

                // wait for the fb edge that loads the new point
                LOAD: begin
                    waited <= waited + 1'b1;
                    if (answered) begin
                        active_index <= new_index;
                        busy         <= 1'b0;
                        done         <= 1'b1;
                        state        <= IDLE;
                    end else if (waited == WAIT_BITS'(WAIT_CYCLES)) begin
                        timeout <= 1'b1;
                        busy    <= 1'b0;
                        done    <= 1'b1;
                        state   <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase

            // A core in reset answers nothing and restarts its toggle from zero.
            if (!core_running) begin
                request <= 1'b0;
                if (state != IDLE) begin
                    busy  <= 1'b0;
                    state <= IDLE;
                end
            end
        end
    end

endmodule
