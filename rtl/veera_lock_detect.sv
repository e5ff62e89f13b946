// Lock and frequency-lock detector

module veera_lock_detect #(
    parameter int BLOCK      = 32,
    parameter int LOCK_RUN   = 32,
    parameter int MISS_LIMIT = 4
) (
    input  logic clk_ref,
    input  logic clk_fb,
    input  logic rst_ref_n,
    input  logic rst_fb_n,
    input  logic window,
    output logic lock,
    output logic freq_lock
);

    localparam int GRAY_BITS  = $clog2(BLOCK) + 1;
    localparam int BLOCK_BITS = $clog2(BLOCK);
    localparam int RUN_BITS   = $clog2(LOCK_RUN + 1);
    localparam int MISS_BITS  = $clog2(BLOCK + 1);

    logic [GRAY_BITS-1:0]  fb_binary;
    logic [GRAY_BITS-1:0]  fb_gray;
    logic [GRAY_BITS-1:0]  gray_meta;
    logic [GRAY_BITS-1:0]  gray_sync;
    logic [GRAY_BITS-1:0]  fb_seen;
    logic [GRAY_BITS-1:0]  fb_at_start;
    logic [GRAY_BITS-1:0]  fb_in_block;
    logic [BLOCK_BITS-1:0] ref_count;
    logic                  block_end;
    logic                  primed;
    logic                  slip;
    logic                  window_sample;
    logic [RUN_BITS-1:0]   run;
    logic [BLOCK-1:0]      miss_history;
    logic [MISS_BITS-1:0]  misses;
    logic [MISS_BITS-1:0]  misses_next;
    logic                  miss_limit_hit;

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

    // convert Gray to binary
    always_comb begin
        fb_seen[GRAY_BITS-1] = gray_sync[GRAY_BITS-1];
        for (int i = GRAY_BITS - 2; i >= 0; i--) fb_seen[i] = fb_seen[i+1] ^ gray_sync[i];
    end

    // Compare fb and reference counts over each block. The first block after
    // reset only records its start count, because the two domains leave
    // reset a few edges apart.
    assign block_end   = (ref_count == BLOCK_BITS'(BLOCK - 1));
    assign fb_in_block = fb_seen - fb_at_start;
    assign slip        = block_end && primed && (fb_in_block != GRAY_BITS'(BLOCK));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_count   <= '0;
            fb_at_start <= '0;
            primed      <= 1'b0;
            freq_lock   <= 1'b0;
        end else begin
            ref_count <= ref_count + 1'b1;
            if (block_end) begin
                fb_at_start <= fb_seen;
                primed      <= 1'b1;
                freq_lock   <= primed && !slip;
            end
        end
    end

    // sample the window flag of the previous comparison
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) window_sample <= 1'b0;
        else            window_sample <= window;
    end

    // count misses over the last BLOCK reference cycles
    assign misses_next = misses + MISS_BITS'(!window_sample) - MISS_BITS'(miss_history[BLOCK-1]);
    assign miss_limit_hit = (misses_next >= MISS_BITS'(MISS_LIMIT));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            miss_history <= '0;
            misses       <= '0;
        end else begin
            miss_history <= {miss_history[BLOCK-2:0], !window_sample};
            misses       <= misses_next;
        end
    end

    // assert lock after a run in window, drop it on misses or a slip
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            run  <= '0;
            lock <= 1'b0;
        end else begin
            if (slip || !window_sample) run <= '0;
            else if (run != RUN_BITS'(LOCK_RUN)) run <= run + 1'b1;

            if (slip || miss_limit_hit) lock <= 1'b0;
            else if (window_sample && run >= RUN_BITS'(LOCK_RUN - 1)) lock <= 1'b1;
        end
    end

endmodule
