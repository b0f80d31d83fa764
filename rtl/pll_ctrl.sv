// Tekquad loop controller

module pll_ctrl #(
    parameter int BIAS_CYCLES = 100,
    parameter int RING_CYCLES = 50,
    parameter int HOLD_CYCLES = 4,
    parameter int LOCK_RUN = 32,
    parameter int LOSS_LIMIT = 8,
    parameter int LOST_CYCLES = 64,
    parameter int ACQUIRE_LIMIT = 1000,
    parameter logic [7:0] SEARCH_LEN_RESET = 8'd64,
    parameter logic [7:0] GAIN_LEN_RESET = 8'd48,
    parameter logic [11:0] TRIM_RESET = 12'd825, // middle of 824 to 826, which keep both bandwidth rows 5 % inside (logic description, trim)
    parameter logic [7:0] SETTLE_RESET = 8'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic       enable,
    input  logic       inwin,

    input  logic       sel,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    output logic       bias_en,
    output logic       ring_en,
    output logic       filter_bypass,
    output logic       loop_en,
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic [1:0] nsel,
    output logic       \force ,
    output logic [1:0] vsel,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        BIAS      = 4'd1,
        RING      = 4'd2,
        SEARCH    = 4'd3,
        ZERO      = 4'd4,
        GAIN_LOW  = 4'd5,
        GAIN_HIGH = 4'd6,
        TRIM      = 4'd7,
        ACQUIRE   = 4'd8,
        LOCKED    = 4'd9,
        LOST      = 4'd10,
        FAILED    = 4'd11
    } state_t;

    typedef enum logic [1:0] {
        SETTLE = 2'd0,
        COUNT  = 2'd1,
        HOLD   = 2'd2,
        JUDGE  = 2'd3
    } phase_t;

    localparam logic [1:0] VMID = 2'b00;
    localparam logic [1:0] VLOW = 2'b01;
    localparam logic [1:0] VHIGH = 2'b10;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Registers
    logic [1:0]  rate;
    logic [7:0]  search_len;
    logic [7:0]  gain_len;
    logic [11:0] trim;
    logic [7:0]  settle;
    logic        rate_write;

    assign rate_write = sel && we && addr == 4'h0 && wdata[1:0] != 2'b11;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            rate       <= 2'b10;
            search_len <= SEARCH_LEN_RESET;
            gain_len   <= GAIN_LEN_RESET;
            trim       <= TRIM_RESET;
            settle     <= SETTLE_RESET;
        end else if (sel && we) begin
            case (addr)
                4'h0: if (wdata[1:0] != 2'b11) rate <= wdata[1:0];
                4'h8: search_len <= wdata;
                4'h9: gain_len <= wdata;
                4'hA: trim[7:0] <= wdata;
                4'hB: trim[11:8] <= wdata[3:0];
                4'hC: settle <= wdata;
                default: ;
            endcase
        end

    assign nsel = rate;

    // Frequency counters in the fdiv domain
    logic        gate;
    logic        count_clear;
    logic        counter_reset_n;
    logic [1:0]  gate_sync;
    logic [1:0]  gate_sync_fall;
    logic [11:0] fdiv_count;
    logic [11:0] fdiv_count_fall;
    logic [12:0] edge_sum;

    // The clear is asynchronous so that a stopped fdiv cannot leave a stale
    // count. It is released a cycle before the gate opens, so the counter holds.
    assign counter_reset_n = reset_n && !count_clear;

    always_ff @(posedge fdiv or negedge reset_n)
        if (!reset_n) gate_sync <= 2'b00;
        else          gate_sync <= {gate_sync[0], gate};

    always_ff @(posedge fdiv or negedge counter_reset_n)
        if (!counter_reset_n)  fdiv_count <= '0;
        else if (gate_sync[1]) fdiv_count <= fdiv_count + 12'd1;

    // Count falling edges
    // The falling counter has its own synchroniser on the falling edge. Taking gate_sync
    // would open and close both counters on rising edges, and the sum would be exactly
    // twice the rising count.
    always_ff @(negedge fdiv or negedge reset_n)
        if (!reset_n) gate_sync_fall <= 2'b00;
        else          gate_sync_fall <= {gate_sync_fall[0], gate};

    always_ff @(negedge fdiv or negedge counter_reset_n)
        if (!counter_reset_n)       fdiv_count_fall <= '0;
        else if (gate_sync_fall[1]) fdiv_count_fall <= fdiv_count_fall + 12'd1;

    // Sum both edges, saturating
    assign edge_sum = {1'b0, fdiv_count} + {1'b0, fdiv_count_fall};

    // Sequencer
    state_t      state;
    phase_t      phase;
    logic [9:0]  timer;
    logic [3:0]  bit_mask;
    logic [3:0]  fast_band;
    logic        fast_found;
    logic        slow_found;
    logic [11:0] fast_count;
    logic [11:0] slow_count;
    logic [11:0] count;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic [9:0]  window;
    logic [11:0] target;
    logic        inwin_q;
    logic [5:0]  run;
    logic [63:0] history;
    logic [6:0]  outside;
    logic        outside_now;
    logic [6:0]  outside_next;
    logic        restart;
    logic        measuring;
    logic        band_zero_nearer;
    logic [11:0] search_target;
    logic [11:0] gain_target;
    logic        gain_step;

    // The gain counts take both edges, so their target is two edges a reference cycle.
    assign search_target = {4'd0, search_len};
    assign gain_target = {1'd0, gain_len, 3'd0};
    assign gain_step = state == GAIN_LOW || state == GAIN_HIGH;
    assign measuring = state == SEARCH || state == ZERO || gain_step;
    assign window = gain_step ? {gain_len, 2'd0} : {2'd0, search_len};
    assign target = gain_step ? gain_target : search_target;
    assign count = !gain_step ? fdiv_count : edge_sum[12] ? 12'hFFF : edge_sum[11:0];

    // Pick the nearer of the bracketing bands
    function automatic logic nearer_fast(input logic [11:0] fast, input logic [11:0] slow,
                                         input logic [11:0] goal);
        nearer_fast = (fast - goal) <= (goal - slow);
    endfunction

    assign band_zero_nearer = nearer_fast(count, slow_count, search_target);

    // Track the outside cycles of the last 64
    assign outside_now = !inwin_q;
    assign outside_next = outside + {6'd0, outside_now} - {6'd0, history[63]};

    // Restart at the band search on a rate write, bias left on
    assign restart = rate_write && state != IDLE && state != BIAS && state != RING;

    // Divider for the pump code
    logic [13:0] dividend;
    logic [17:0] divisor;
    logic [4:0]  quotient;
    logic [2:0]  div_step;
    logic        div_done;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) inwin_q <= 1'b0;
        else          inwin_q <= inwin;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state       <= IDLE;
            phase       <= SETTLE;
            timer       <= '0;
            bit_mask    <= 4'b1000;
            band        <= 4'd8;
            fast_band   <= 4'd0;
            fast_found  <= 1'b0;
            slow_found  <= 1'b0;
            fast_count  <= '0;
            slow_count  <= '0;
            count_low   <= '0;
            count_high  <= '0;
            icp         <= 5'd1;
            gate        <= 1'b0;
            count_clear <= 1'b1;
            run         <= '0;
            history     <= '0;
            outside     <= '0;
            lock        <= 1'b0;
            lol         <= 1'b0;
            cal_fail    <= 1'b0;
            dividend    <= '0;
            divisor     <= '0;
            quotient    <= '0;
            div_step    <= '0;
            div_done    <= 1'b0;
        end else if (!enable) begin
            state       <= IDLE;
            phase       <= SETTLE;
            timer       <= '0;
            band        <= 4'd8;
            gate        <= 1'b0;
            count_clear <= 1'b1;
            run         <= '0;
            history     <= '0;
            outside     <= '0;
            lock        <= 1'b0;
            lol         <= 1'b0;
            cal_fail    <= 1'b0;
        end else if (restart || (state == LOST && timer == LOST_CYCLES[9:0] - 10'd1)
                     || (state == ACQUIRE && timer == ACQUIRE_LIMIT[9:0] - 10'd1)) begin
            state       <= SEARCH;
            phase       <= SETTLE;
            timer       <= '0;
            bit_mask    <= 4'b1000;
            band        <= 4'd8;
            fast_found  <= 1'b0;
            slow_found  <= 1'b0;
            gate        <= 1'b0;
            count_clear <= 1'b1;
            run         <= '0;
            history     <= '0;
            outside     <= '0;
            lock        <= 1'b0;
            cal_fail    <= 1'b0;
            // a rate write is deliberate, a timeout is a loss of lock
            lol         <= restart ? 1'b0 : 1'b1;
        end else begin
            timer <= timer + 10'd1;

            case (state)
                IDLE: begin
                    timer <= '0;
                    state <= BIAS;
                end

                BIAS:
                    if (timer == BIAS_CYCLES[9:0] - 10'd1) begin
                        timer <= '0;
                        state <= RING;
                    end

                RING:
                    if (timer == RING_CYCLES[9:0] - 10'd1) begin
                        timer       <= '0;
                        state       <= SEARCH;
                        phase       <= SETTLE;
                        bit_mask    <= 4'b1000;
                        band        <= 4'd8;
                        fast_found  <= 1'b0;
                        slow_found  <= 1'b0;
                    end

                SEARCH, ZERO, GAIN_LOW, GAIN_HIGH:
                    case (phase)
                        SETTLE: begin
                            if (timer >= {2'd0, settle}) count_clear <= 1'b0;
                            if (timer > {2'd0, settle}) begin
                                timer <= '0;
                                phase <= COUNT;
                                gate  <= 1'b1;
                            end
                        end

                        COUNT:
                            if (timer == window - 10'd1) begin
                                timer <= '0;
                                phase <= HOLD;
                                gate  <= 1'b0;
                            end

                        // read the count once the gate has been closed for HOLD_CYCLES
                        HOLD:
                            if (timer == HOLD_CYCLES[9:0] - 10'd1) begin
                                timer <= '0;
                                phase <= JUDGE;
                            end

                        JUDGE: begin
                            timer <= '0;
                            phase <= SETTLE;
                            count_clear <= 1'b1;
                            case (state)
                                SEARCH: begin
                                    // successive approximation: keep a bit while the band is fast enough
                                    if (count >= target) begin
                                        fast_found <= 1'b1;
                                        fast_band  <= band;
                                        fast_count <= count;
                                    end else begin
                                        slow_found <= 1'b1;
                                        slow_count <= count;
                                    end
                                    if (bit_mask != 4'b0001) begin
                                        bit_mask <= bit_mask >> 1;
                                        band     <= (count >= target ? band : band & ~bit_mask) | (bit_mask >> 1);
                                    end else if (count >= target) begin
                                        // band is the fast one, band + 1 was counted unless band is 15
                                        if (slow_found && !nearer_fast(count, slow_count, search_target))
                                            band <= band + 4'd1;
                                        state <= GAIN_LOW;
                                    end else if (band == 4'd1 && !fast_found) begin
                                        band  <= 4'd0;
                                        state <= ZERO;
                                    end else begin
                                        // band + 1 is too slow, so the last fast band is band - 1
                                        band  <= nearer_fast(fast_count, count, search_target) ? fast_band : band;
                                        state <= GAIN_LOW;
                                    end
                                end

                                ZERO: begin
                                    // band 1 was too slow, keep band 0 unless band 1 is nearer
                                    if (count >= target && !band_zero_nearer)
                                        band <= 4'd1;
                                    else
                                        band <= 4'd0;
                                    state <= GAIN_LOW;
                                end

                                GAIN_LOW: begin
                                    count_low <= count;
                                    state     <= GAIN_HIGH;
                                end

                                default: begin
                                    count_high <= count;
                                    if (count_low > target || count < target) begin
                                        cal_fail <= 1'b1;
                                        state    <= FAILED;
                                    end else begin
                                        // round(trim / (high - low)) = floor((2 trim + d) / 2d)
                                        dividend <= {1'b0, trim, 1'b0} + {2'd0, count - count_low};
                                        divisor  <= {5'd0, count - count_low, 1'b0} << 5;
                                        quotient <= '0;
                                        div_step <= '0;
                                        div_done <= 1'b0;
                                        state    <= TRIM;
                                    end
                                end
                            endcase
                        end
                    endcase

                TRIM: begin
                    if (!div_done) begin
                        div_step <= div_step + 3'd1;
                        if (div_step == 3'd0) begin
                            // quotients of 32 and more saturate
                            if ({4'd0, dividend} >= divisor) begin
                                quotient <= 5'd31;
                                div_done <= 1'b1;
                            end
                            divisor <= divisor >> 1;
                        end else begin
                            if ({4'd0, dividend} >= divisor) begin
                                dividend <= dividend - divisor[13:0];
                                quotient <= quotient | (5'd1 << (3'd5 - div_step));
                            end
                            divisor <= divisor >> 1;
                            if (div_step == 3'd5) div_done <= 1'b1;
                        end
                    end

                    if (div_done && timer >= {2'd0, settle}) begin
                        icp   <= quotient == 5'd0 ? 5'd1 : quotient;
                        timer <= '0;
                        run   <= '0;
                        state <= ACQUIRE;
                    end
                end

                ACQUIRE, LOCKED, LOST: begin
                    if (inwin_q) begin
                        if (run != LOCK_RUN[5:0]) run <= run + 6'd1;
                    end else begin
                        run <= '0;
                    end

                    history <= {history[62:0], outside_now};
                    outside <= outside_next;

                    if (state == LOCKED) begin
                        timer <= '0;
                        if (outside_next >= LOSS_LIMIT[6:0]) begin
                            lock  <= 1'b0;
                            lol   <= 1'b1;
                            state <= LOST;
                        end
                    end else if (inwin_q && run == LOCK_RUN[5:0] - 6'd1) begin
                        lock    <= 1'b1;
                        lol     <= 1'b0;
                        history <= '0;
                        outside <= '0;
                        timer   <= '0;
                        state   <= LOCKED;
                    end
                end

                FAILED:
                    timer <= '0;

                default:
                    state <= IDLE;
            endcase
        end

    // Filter bypass
    // The bypass is registered from the next state rather than decoded from state, because a restart changes
    // several state bits at once and a decode could pulse vtoi's filter switches.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) filter_bypass <= 1'b0;
        else          filter_bypass <= enable && (state == IDLE || state == BIAS
                                                  || (state == RING && timer != RING_CYCLES[9:0] - 10'd1));

    // Outputs by state
    always_comb begin
        bias_en = state != IDLE;
        ring_en = state != IDLE && state != BIAS;
        \force = state == RING || measuring || state == TRIM;
        vsel = state == GAIN_LOW ? VLOW : state == GAIN_HIGH ? VHIGH : VMID;
        loop_en = state == ACQUIRE || state == LOCKED || state == LOST;
    end

    // Register reads
    logic [7:0] words [16];

    assign words[4'h0] = {6'd0, rate};
    assign words[4'h1] = {state, 1'b0, cal_fail, lol, lock};
    assign words[4'h2] = {4'd0, band};
    assign words[4'h3] = {3'd0, icp};
    assign words[4'h4] = count_low[7:0];
    assign words[4'h5] = {4'd0, count_low[11:8]};
    assign words[4'h6] = count_high[7:0];
    assign words[4'h7] = {4'd0, count_high[11:8]};
    assign words[4'h8] = search_len;
    assign words[4'h9] = gain_len;
    assign words[4'hA] = trim[7:0];
    assign words[4'hB] = {4'd0, trim[11:8]};
    assign words[4'hC] = settle;
    assign words[4'hD] = 8'd0;
    assign words[4'hE] = 8'd0;
    assign words[4'hF] = 8'd0;

    assign rdata = sel ? words[addr] : 8'd0;

endmodule
