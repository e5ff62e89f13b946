// Standby controller

module veera_standby #(
    parameter int FREEZE_CYCLES  = 4,
    parameter int POWER_CYCLES   = 24,
    parameter int RESTART_CYCLES = 2
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic sleep,
    output logic freeze,
    output logic hold,
    output logic power_down,
    output logic divider_reset,
    output logic asleep,
    output logic woken
);

    localparam int TIMER_BITS = 5;

    typedef enum logic [2:0] {
        AWAKE,
        FREEZING,
        ASLEEP,
        POWERING,
        RESTARTING
    } state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;

    // Freeze the adaptation and open the filter switch a few cycles before
    // the clocks stop, so that the clk_fb side sees the freeze and no late
    // pump pulse reaches the capacitor.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= AWAKE;
            timer <= '0;
            woken <= 1'b0;
        end else begin
            woken <= 1'b0;
            timer <= timer + 1'b1;
            case (state)
                AWAKE: begin
                    timer <= '0;
                    if (sleep) state <= FREEZING;
                end

                FREEZING: begin
                    if (timer == TIMER_BITS'(FREEZE_CYCLES - 1)) state <= ASLEEP;
                end

                ASLEEP: begin
                    timer <= '0;
                    if (!sleep) state <= POWERING;
                end

                // start the oscillator with the divider still in reset
                POWERING: begin
                    if (timer == TIMER_BITS'(POWER_CYCLES - 1)) begin
                        state <= RESTARTING;
                        timer <= '0;
                    end
                end

                // Keep the filter switch open until the first fb edges have
                // cleared the detector, which ran alone during power-up.
                RESTARTING: begin
                    if (timer == TIMER_BITS'(RESTART_CYCLES - 1)) begin
                        state <= AWAKE;
                        woken <= 1'b1;
                    end
                end

                default: state <= AWAKE;
            endcase
        end
    end

    assign freeze        = (state != AWAKE);
    assign hold          = (state != AWAKE);
    assign power_down    = (state == ASLEEP);
    assign divider_reset = (state == ASLEEP) || (state == POWERING);
    assign asleep        = (state == ASLEEP);

endmodule
