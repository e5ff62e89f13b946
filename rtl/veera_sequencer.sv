// Start-up and mode sequencer

module veera_sequencer #(
    parameter int BIAS_CYCLES  = 32,
    parameter int CLOSE_CYCLES = 2
) (
    input  logic       clk_ref,
    input  logic       rst_n,

    // commands and control
    input  logic       start,
    input  logic       stop,
    input  logic       switch_point,
    input  logic       standby_request,
    input  logic [1:0] target,
    input  logic [3:0] valid,
    input  logic [3:0] calibrated,
    input  logic       lms_enable,
    input  logic       offset_enable,

    // band search
    output logic       search_start,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [4:0] search_band,
    output logic       searching,
    output logic       store_band,
    output logic [1:0] store_band_index,
    output logic [4:0] store_band_value,

    // operating points
    output logic       stage,
    output logic       switch_start,
    output logic [1:0] point_index,
    input  logic       switch_done,
    input  logic       switch_timeout,

    // standby
    output logic       sleep,
    input  logic       standby_freeze,
    input  logic       standby_hold,
    input  logic       standby_power_down,
    input  logic       standby_divider_reset,
    input  logic       standby_woken,

    // lock
    input  logic       lock,
    input  logic       freq_lock,
    output logic       lock_reset,

    // analog controls and the clk_fb core
    output logic       en,
    output logic       guard_en,
    output logic       hold,
    output logic       vmid_en,
    output logic       mmd_rst,
    output logic       core_run,
    output logic       lms_run,
    output logic       offset_run,

    // status
    output logic [3:0] state_code,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [1:0] fail_index,
    output logic       switch_error,
    output logic       lock_lost,
    input  logic       clear_flags
);

    localparam int TIMER_BITS = $clog2(BIAS_CYCLES + 1);

    typedef enum logic [3:0] {
        OFF         = 4'd0,
        BIAS        = 4'd1,
        PICK        = 4'd2,
        SEARCH_GO   = 4'd3,
        SEARCH      = 4'd4,
        CLOSE_STAGE = 4'd5,
        CLOSE       = 4'd6,
        RUN         = 4'd7,
        SWITCH      = 4'd8,
        STANDBY     = 4'd9
    } state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [3:0]            search_mask;
    logic [1:0]            search_index;
    logic [1:0]            target_held;
    logic                  switch_pending;
    logic [1:0]            switch_index;
    logic                  had_lock;
    logic                  en_next;
    logic                  guard_en_next;
    logic                  hold_next;
    logic                  vmid_en_next;
    logic                  mmd_rst_next;

    assign state_code = state;
    assign searching  = (state == PICK) || (state == SEARCH_GO) || (state == SEARCH);
    assign sleep      = (state == STANDBY) && standby_request;

    // latch a switch command until the loop runs
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            switch_pending <= 1'b0;
            switch_index   <= '0;
        end else if (switch_point) begin
            switch_pending <= 1'b1;
            switch_index   <= target;
        end else if (state == OFF || (state == RUN && !standby_request && !stop)) begin
            switch_pending <= 1'b0;
        end
    end

    // step through the start-up, run, switch and standby states
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state            <= OFF;
            timer            <= '0;
            search_mask      <= '0;
            search_index     <= '0;
            target_held      <= '0;
            search_start     <= 1'b0;
            store_band       <= 1'b0;
            store_band_index <= '0;
            store_band_value <= '0;
            stage            <= 1'b0;
            switch_start     <= 1'b0;
            point_index      <= '0;
            core_run         <= 1'b0;
            cal_done         <= 1'b0;
            cal_fail         <= 1'b0;
            fail_index       <= '0;
            switch_error     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            store_band   <= 1'b0;
            stage        <= 1'b0;
            switch_start <= 1'b0;
            timer        <= timer + 1'b1;
            if (clear_flags) switch_error <= 1'b0;

            if (stop) begin
                state    <= OFF;
                core_run <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        core_run <= 1'b0;
                        if (start) begin
                            state       <= BIAS;
                            timer       <= '0;
                            cal_done    <= 1'b0;
                            cal_fail    <= 1'b0;
                            target_held <= target;
                        end
                    end

                    // let the bias settle with VCTRL forced to VMID
                    BIAS: begin
                        if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
                            state        <= PICK;
                            search_mask  <= valid | (4'b0001 << target_held);
                            search_index <= '0;
                        end
                    end

                    // search every valid entry and the target
                    PICK: begin
                        if (search_mask[search_index]) begin
                            stage       <= 1'b1;
                            point_index <= search_index;
                            state       <= SEARCH_GO;
                        end else if (search_index == 2'd3) begin
                            state <= CLOSE_STAGE;
                        end else begin
                            search_index <= search_index + 2'd1;
                        end
                    end

                    SEARCH_GO: begin
                        search_start <= 1'b1;
                        state        <= SEARCH;
                    end

                    // A failed entry ends the start-up with everything off.
                    SEARCH: begin
                        if (search_done) begin
                            if (search_fail) begin
                                cal_fail   <= 1'b1;
                                fail_index <= search_index;
                                state      <= OFF;
                            end else begin
                                store_band       <= 1'b1;
                                store_band_index <= search_index;
                                store_band_value <= search_band;
                                if (search_index == 2'd3) begin
                                    state <= CLOSE_STAGE;
                                end else begin
                                    search_index <= search_index + 2'd1;
                                    state        <= PICK;
                                end
                            end
                        end
                    end

                    CLOSE_STAGE: begin
                        stage       <= 1'b1;
                        point_index <= target_held;
                        timer       <= '0;
                        state       <= CLOSE;
                    end

                    // restart the divider on a reference edge as the loop closes
                    CLOSE: begin
                        if (timer == TIMER_BITS'(CLOSE_CYCLES - 1)) begin
                            core_run <= 1'b1;
                            cal_done <= 1'b1;
                            state    <= RUN;
                        end
                    end

                    RUN: begin
                        if (standby_request) begin
                            state <= STANDBY;
                        end else if (switch_pending) begin
                            if (calibrated[switch_index]) begin
                                switch_start <= 1'b1;
                                point_index  <= switch_index;
                                state        <= SWITCH;
                            end else begin
                                switch_error <= 1'b1;
                            end
                        end
                    end

                    SWITCH: begin
                        if (switch_done) begin
                            if (switch_timeout) switch_error <= 1'b1;
                            state <= RUN;
                        end
                    end

                    STANDBY: begin
                        if (standby_woken) state <= RUN;
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // Drive the analog controls from flops, so that the divider reset and
    // the enables change only just after a reference edge.
    always_comb begin
        en_next       = 1'b1;
        guard_en_next = 1'b1;
        hold_next     = 1'b0;
        vmid_en_next  = 1'b0;
        mmd_rst_next  = 1'b0;
        case (state)
            OFF: begin
                en_next       = 1'b0;
                guard_en_next = 1'b0;
                mmd_rst_next  = 1'b1;
            end
            BIAS, CLOSE_STAGE: begin
                hold_next    = 1'b1;
                vmid_en_next = 1'b1;
                mmd_rst_next = 1'b1;
            end
            PICK, SEARCH_GO, SEARCH: begin
                hold_next    = 1'b1;
                vmid_en_next = 1'b1;
            end
            CLOSE: begin
                hold_next    = 1'b1;
                vmid_en_next = 1'b1;
                mmd_rst_next = 1'b1;
            end
            STANDBY: begin
                en_next      = !standby_power_down;
                hold_next    = standby_hold;
                mmd_rst_next = standby_divider_reset;
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            en       <= 1'b0;
            guard_en <= 1'b0;
            hold     <= 1'b0;
            vmid_en  <= 1'b0;
            mmd_rst  <= 1'b1;
        end else begin
            en       <= en_next;
            guard_en <= guard_en_next;
            hold     <= hold_next;
            vmid_en  <= vmid_en_next;
            mmd_rst  <= mmd_rst_next;
        end
    end

    // let the LMS and the offset loop adapt only in frequency lock
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lms_run    <= 1'b0;
            offset_run <= 1'b0;
        end else begin
            lms_run    <= lms_enable && freq_lock && state == RUN && !standby_freeze;
            offset_run <= offset_enable && freq_lock && state == RUN && !standby_freeze;
        end
    end

    // Hold the lock detector in reset outside the run state, so that lock
    // is earned again after a switch or a wake. It is driven from a flop
    // because it is an asynchronous reset and a state decode can glitch.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) lock_reset <= 1'b1;
        else        lock_reset <= (state != RUN);
    end

    // flag a lock that falls while the loop runs
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            had_lock  <= 1'b0;
            lock_lost <= 1'b0;
        end else begin
            if (lock_reset) had_lock <= 1'b0;
            else if (lock)  had_lock <= 1'b1;

            if (clear_flags) lock_lost <= 1'b0;
            else if (state == RUN && had_lock && !lock && !lock_reset) lock_lost <= 1'b1;
        end
    end

endmodule
