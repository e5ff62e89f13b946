// Band search

module veera_band_search #(
    parameter int COUNT_CYCLES  = 256,
    parameter int SETTLE_CYCLES = 16,
    parameter int FAIL_SHIFT    = 4
) (
    input  logic              clk_ref,
    input  logic              clk_fb,
    input  logic              rst_ref_n,
    input  logic              rst_fb_n,
    input  logic              enable,
    input  logic              start,
    input  logic [3:0]        n_int,
    input  logic [15:0]       frac,
    output logic              busy,
    output logic              done,
    output logic              fail,
    output logic [4:0]        band,
    output logic signed [23:0] error
);

    localparam int COUNT_BITS = 11;
    localparam int TIMER_BITS = $clog2(COUNT_CYCLES + SETTLE_CYCLES + 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        COUNT,
        JUDGE
    } state_t;

    typedef enum logic [1:0] {
        TRIAL,
        LOWER,
        UPPER
    } step_t;

    state_t                  state;
    step_t                   step;
    logic [COUNT_BITS-1:0]   fb_binary;
    logic [COUNT_BITS-1:0]   fb_gray;
    logic [COUNT_BITS-1:0]   gray_meta;
    logic [COUNT_BITS-1:0]   gray_sync;
    logic [COUNT_BITS-1:0]   fb_seen;
    logic [COUNT_BITS-1:0]   fb_at_start;
    logic [COUNT_BITS-1:0]   fb_at_end;
    logic [COUNT_BITS-1:0]   fb_counted;
    logic [TIMER_BITS-1:0]   timer;
    logic [2:0]              bit_index;
    logic [4:0]              kept;
    logic [4:0]              trial;
    logic [3:0]              modulus;
    logic [19:0]             target;
    logic [14:0]             scaled;
    logic signed [23:0]      measured;
    logic signed [23:0]      lower_error;
    logic [23:0]             lower_size;
    logic [23:0]             upper_size;
    logic [23:0]             fail_limit;

    // count fb edges in Gray code
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary + 1'b1;
            fb_gray   <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
        end
    end

    // bring the count across to clk_ref
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        fb_seen[COUNT_BITS-1] = gray_sync[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--) fb_seen[i] = fb_seen[i+1] ^ gray_sync[i];
    end

    // The divider runs at the rounded modulus while the search counts, so
    // the error compares count x modulus with 256 N, in 1/256 of a count.
    assign modulus    = n_int + {3'b000, frac[15]};
    assign target     = {n_int, frac};
    assign fb_counted = fb_at_end - fb_at_start;
    assign scaled     = 15'(fb_counted * modulus);
    assign measured   = $signed({1'b0, scaled, 8'b0}) - $signed({4'b0, target});

    // take the size of an error
    function automatic logic [23:0] size_of(input logic signed [23:0] value);
        return value[23] ? 24'(-value) : 24'(value);
    endfunction

    assign lower_size  = size_of(lower_error);
    assign upper_size  = size_of(measured);
    assign fail_limit  = 24'(target >> FAIL_SHIFT);

    // The trial band under test sets bit_index on top of the bits kept.
    assign trial = kept | (5'b00001 << bit_index);

    always_comb begin
        case (step)
            TRIAL:   band = trial;
            LOWER:   band = kept;
            default: band = kept + 5'd1;
        endcase
    end

    // search five bits, then the band kept and its slower neighbour
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state       <= IDLE;
            step        <= TRIAL;
            timer       <= '0;
            bit_index   <= 3'd4;
            kept        <= '0;
            fb_at_start <= '0;
            fb_at_end   <= '0;
            lower_error <= '0;
            error       <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= SETTLE;
                        step      <= TRIAL;
                        timer     <= '0;
                        bit_index <= 3'd4;
                        kept      <= '0;
                        busy      <= 1'b1;
                        fail      <= 1'b0;
                    end
                end

                // let the band and the count settle
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                        state       <= COUNT;
                        timer       <= '0;
                        fb_at_start <= fb_seen;
                    end
                end

                // close the window exactly COUNT_CYCLES after it opened
                COUNT: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(COUNT_CYCLES - 1)) begin
                        state     <= JUDGE;
                        fb_at_end <= fb_seen;
                    end
                end

                JUDGE: begin
                    state <= SETTLE;
                    timer <= '0;
                    case (step)
                        // keep the bit while the trial band runs fast
                        TRIAL: begin
                            if (measured > 0) kept <= trial;
                            if (bit_index == 3'd0) step <= LOWER;
                            else bit_index <= bit_index - 3'd1;
                        end

                        // Band 31 has no slower neighbour to count.
                        LOWER: begin
                            lower_error <= measured;
                            if (kept == 5'd31) begin
                                error <= measured;
                                fail  <= size_of(measured) > fail_limit;
                                state <= IDLE;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                            end else begin
                                step <= UPPER;
                            end
                        end

                        // keep the nearer of the two
                        default: begin
                            if (upper_size < lower_size) begin
                                kept  <= kept + 5'd1;
                                error <= measured;
                                fail  <= upper_size > fail_limit;
                            end else begin
                                error <= lower_error;
                                fail  <= lower_size > fail_limit;
                            end
                            step  <= LOWER;
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase

            // drop a search that the sequencer has left
            if (!enable && state != IDLE) begin
                state <= IDLE;
                step  <= LOWER;
                busy  <= 1'b0;
            end
        end
    end

endmodule
