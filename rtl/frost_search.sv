// ----------------------------------------------------------------------------
// frost_search.sv : successive-approximation search of the frequency supply
// ----------------------------------------------------------------------------

module frost_search #(
    parameter int KICK_CYCLES      = 2,
    // The coarse trial waits 4 and settles 4 cycles after the start kick.
    parameter int WAIT_CYCLES      = 4,
    // One kick cycle opens each bit trial, and its window opens 4 cycles
    // (160 ns) after the code step. At the slow corner the master's swing
    // dips under the slicer's reach 80 to 160 ns after an upward step, and a
    // window opening at 120 ns took that dip in and read slow.
    parameter int SETTLE_CYCLES    = 4,
    parameter int TRIAL_KICKS      = 1,
    parameter int COARSE_CYCLES    = 4,
    parameter int COUNT_CYCLES     = 8,
    parameter int TARGET_COUNT     = 128,   // 200 MHz, both edges, 320 ns
    // Half of the largest DAC step (1.6 %, 2.0 counts) is added to the target, so
    // the search keeps the code nearest 200 MHz instead of the last one below it.
    parameter int ROUND_OFFSET     = 1,
    // mean frequency shift of the master at its nominal amplitude, in counts
    parameter int AMPLITUDE_OFFSET = 0,
    // The segments stay in only with the coarse count this many edges above
    // the scaled threshold, so a master that barely reaches the target at the
    // top code still leaves the bit trials room above it.
    parameter int COARSE_MARGIN    = 3,
    parameter int DEAD_COUNT       = TARGET_COUNT / 4,
    // The first and the last two cycles of each window are counted apart as
    // well. A master that runs steadily gives counts at most one edge apart
    // for each edge, two in all; a stop or dip that overlaps the window's
    // start or end shows as a larger difference and sets error.
    parameter int SPLIT_CYCLES     = 2,
    parameter int SPLIT_LIMIT      = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       vco_clk,
    output logic [5:0] code,
    output logic       coarse,
    output logic       done,
    output logic       error,
    output logic       kick
);

    localparam int THRESHOLD   = TARGET_COUNT + ROUND_OFFSET + AMPLITUDE_OFFSET;
    localparam int COARSE_KEEP = (THRESHOLD * COARSE_CYCLES + COARSE_MARGIN * COUNT_CYCLES
                                  + COUNT_CYCLES - 1) / COUNT_CYCLES;
    localparam int COARSE_DEAD = DEAD_COUNT * COARSE_CYCLES / COUNT_CYCLES;
    localparam logic signed [8:0] SPLIT_MAX = 9'(SPLIT_LIMIT);

    typedef enum logic [2:0] {
        IDLE,
        KICKING,
        WAITING,
        SETTLING,
        COUNTING,
        READING,
        FINISHED
    } state_t;

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    // ------------------------------------------------------------------------
    // clk domain
    // ------------------------------------------------------------------------

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // enable synchroniser and edge
    // An enable that is already high when reset releases counts as an edge.
    logic [2:0] enable_sync;
    logic       start;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) enable_sync <= '0;
        else          enable_sync <= {enable_sync[1:0], enable};

    assign start = enable_sync[1] & ~enable_sync[2];

    // window result
    logic [7:0] rise_gray, fall_gray;
    logic [5:0] rise_head, fall_head, rise_tail_gray, fall_tail_gray;
    logic       running_before;
    logic [8:0] count;
    logic [7:0]        head_count, tail_count;
    logic signed [8:0] split;
    logic              split_failed;
    logic       coarse_trial;
    logic       window_failed;
    logic       too_slow;
    logic [5:0] final_code;
    logic       rail;

    assign count = {1'b0, gray_to_binary(rise_gray)} + {1'b0, gray_to_binary(fall_gray)};

    // first two cycles' edges less the last two cycles', both edges
    assign head_count   = 8'(rise_head) + 8'(fall_head);
    assign tail_count   = gray_to_binary(8'(rise_tail_gray)) + gray_to_binary(8'(fall_tail_gray));
    assign split        = $signed({1'b0, head_count}) - $signed({1'b0, tail_count});
    assign split_failed = split > SPLIT_MAX || split < -SPLIT_MAX;

    always_comb begin
        if (coarse_trial) begin
            window_failed = !running_before || split_failed || count < 9'(COARSE_DEAD);
            too_slow      = window_failed || count < 9'(COARSE_KEEP);
        end else begin
            window_failed = !running_before || split_failed || count < 9'(DEAD_COUNT);
            too_slow      = window_failed || count < 9'(THRESHOLD);
        end
    end

    // A search railed at the top with the segments out, or at the bottom with
    // them in, ends outside what the range can reach.
    assign final_code = {code[5:1], too_slow};
    assign rail       = coarse ? (final_code == 6'b111111) : (final_code == 6'b000000);

    // sequencer
    state_t     state;
    logic [3:0] timer;
    logic [2:0] bit_index;
    logic       gate;
    logic       head;   // first SPLIT_CYCLES of the window
    logic       tail;   // last SPLIT_CYCLES of the window
    logic       clear;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            timer        <= '0;
            bit_index    <= 3'd5;
            code         <= 6'b100000;
            coarse       <= 1'b0;
            coarse_trial <= 1'b0;
            done         <= 1'b0;
            error        <= 1'b0;
            kick         <= 1'b0;
            gate         <= 1'b0;
            head         <= 1'b0;
            tail         <= 1'b0;
            clear        <= 1'b0;
        end else begin
            clear <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        state        <= KICKING;
                        code         <= 6'b111111;
                        coarse       <= 1'b0;
                        coarse_trial <= 1'b1;
                        kick         <= 1'b1;
                        timer        <= 4'(KICK_CYCLES - 1);
                    end

                KICKING:
                    if (timer == 0) begin
                        state <= WAITING;
                        kick  <= 1'b0;
                        timer <= 4'(WAIT_CYCLES - 1);
                    end else begin
                        timer <= timer - 4'd1;
                    end

                // The coarse trial's settle needs no kick, since the start
                // kick already left the master running at this code.
                WAITING:
                    if (timer == 0) begin
                        state <= SETTLING;
                        clear <= 1'b1;
                        timer <= 4'(SETTLE_CYCLES - 1);
                    end else begin
                        timer <= timer - 4'd1;
                    end

                SETTLING:
                    if (timer == 0) begin
                        state <= COUNTING;
                        kick  <= 1'b0;
                        gate  <= 1'b1;
                        head  <= 1'b1;
                        timer <= coarse_trial ? 4'(COARSE_CYCLES - 1) : 4'(COUNT_CYCLES - 1);
                    end else begin
                        if (timer == 4'(SETTLE_CYCLES - TRIAL_KICKS))
                            kick <= 1'b0;
                        timer <= timer - 4'd1;
                    end

                // The timer reads the cycles left, so head falls after the
                // first SPLIT_CYCLES and tail rises for the last ones.
                COUNTING: begin
                    if (timer == 4'((coarse_trial ? COARSE_CYCLES : COUNT_CYCLES) - SPLIT_CYCLES))
                        head <= 1'b0;
                    if (timer == 4'(SPLIT_CYCLES))
                        tail <= 1'b1;
                    if (timer == 0) begin
                        state <= READING;
                        gate  <= 1'b0;
                        tail  <= 1'b0;
                    end else begin
                        timer <= timer - 4'd1;
                    end
                end

                // The count is taken one cycle after the gate falls. The vco_clk side
                // needs three VCO periods to stop and update its Gray copies, which
                // fits for any VCO above about 90 MHz, the bottom of its range. A
                // slower VCO can miss its last edges. That only lowers a count far
                // below the target, and the Gray copies keep it within one edge.
                READING: begin
                    if (window_failed)
                        error <= 1'b1;

                    if (coarse_trial) begin
                        coarse       <= too_slow;
                        coarse_trial <= 1'b0;
                        code         <= 6'b100000;
                        bit_index    <= 3'd5;
                    end else begin
                        code[bit_index] <= too_slow;
                        if (bit_index != 3'd0) begin
                            code[bit_index - 1] <= 1'b1;
                            bit_index           <= bit_index - 3'd1;
                        end
                    end

                    if (!coarse_trial && bit_index == 3'd0) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                        if (rail)
                            error <= 1'b1;
                    end else begin
                        // Each bit trial opens with a kick, which holds the
                        // master Q supply at vf while vf settles. A step of vf
                        // up by 16 LSB otherwise leaves the VCO damped and
                        // dead for the whole window.
                        state <= SETTLING;
                        kick  <= 1'b1;
                        clear <= 1'b1;
                        timer <= 4'(SETTLE_CYCLES - 1);
                    end
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // vco_clk domain
    // ------------------------------------------------------------------------

    // Clear is applied at once and released on vco_clk, so a dead VCO still
    // reads zero and never a count left from the previous window. Each edge
    // releases its own flops, which keeps every recovery path a full period.
    logic       clear_n;
    logic [1:0] rise_clear_sync, fall_clear_sync;
    logic       rise_reset_n, fall_reset_n;

    assign clear_n = rst_n & ~clear;

    always_ff @(posedge vco_clk or negedge clear_n)
        if (!clear_n) rise_clear_sync <= '0;
        else          rise_clear_sync <= {rise_clear_sync[0], 1'b1};

    always_ff @(negedge vco_clk or negedge clear_n)
        if (!clear_n) fall_clear_sync <= '0;
        else          fall_clear_sync <= {fall_clear_sync[0], 1'b1};

    assign rise_reset_n = rise_clear_sync[1];
    assign fall_reset_n = fall_clear_sync[1];

    // Each edge has its own gate synchroniser, so the two windows end on
    // independent edges and the sum resolves one edge, not a pair.
    // head and tail pass through the same two flops as gate, so the three
    // windows are delayed alike.
    logic [1:0] rise_sync, fall_sync;
    logic [1:0] rise_head_sync, fall_head_sync, rise_tail_sync, fall_tail_sync;
    logic       rise_gate, fall_gate;

    always_ff @(posedge vco_clk or negedge rst_n)
        if (!rst_n) begin
            rise_sync      <= '0;
            rise_head_sync <= '0;
            rise_tail_sync <= '0;
        end else begin
            rise_sync      <= {rise_sync[0], gate};
            rise_head_sync <= {rise_head_sync[0], head};
            rise_tail_sync <= {rise_tail_sync[0], tail};
        end

    always_ff @(negedge vco_clk or negedge rst_n)
        if (!rst_n) begin
            fall_sync      <= '0;
            fall_head_sync <= '0;
            fall_tail_sync <= '0;
        end else begin
            fall_sync      <= {fall_sync[0], gate};
            fall_head_sync <= {fall_head_sync[0], head};
            fall_tail_sync <= {fall_tail_sync[0], tail};
        end

    assign rise_gate = rise_sync[1];
    assign fall_gate = fall_sync[1];

    // Edge counters, saturating, each with a Gray copy for the clk domain.
    // The head and tail counters beside them count the window's first and
    // last two cycles. Two cycles at 450 MHz give 36 edges of each kind, and
    // they hold at 63. The head counters stop at least three clk cycles
    // before the read, so they need no Gray copies.
    logic [7:0] rise_count, fall_count;
    logic [5:0] rise_tail, fall_tail;

    always_ff @(posedge vco_clk or negedge rise_reset_n)
        if (!rise_reset_n) begin
            rise_count     <= '0;
            rise_gray      <= '0;
            rise_head      <= '0;
            rise_tail      <= '0;
            rise_tail_gray <= '0;
        end else begin
            if (rise_gate && !(&rise_count))
                rise_count <= rise_count + 8'd1;
            if (rise_head_sync[1] && !(&rise_head))
                rise_head <= rise_head + 6'd1;
            if (rise_tail_sync[1] && !(&rise_tail))
                rise_tail <= rise_tail + 6'd1;
            rise_gray      <= rise_count ^ (rise_count >> 1);
            rise_tail_gray <= rise_tail ^ (rise_tail >> 1);
        end

    always_ff @(negedge vco_clk or negedge fall_reset_n)
        if (!fall_reset_n) begin
            fall_count     <= '0;
            fall_gray      <= '0;
            fall_head      <= '0;
            fall_tail      <= '0;
            fall_tail_gray <= '0;
        end else begin
            if (fall_gate && !(&fall_count))
                fall_count <= fall_count + 8'd1;
            if (fall_head_sync[1] && !(&fall_head))
                fall_head <= fall_head + 6'd1;
            if (fall_tail_sync[1] && !(&fall_tail))
                fall_tail <= fall_tail + 6'd1;
            fall_gray      <= fall_count ^ (fall_count >> 1);
            fall_tail_gray <= fall_tail ^ (fall_tail >> 1);
        end

    // Edges between the clear and the window show that the VCO ran for the
    // whole window. One that starts inside the window reads low and is flagged.
    logic window_seen;

    always_ff @(posedge vco_clk or negedge rise_reset_n)
        if (!rise_reset_n) begin
            window_seen    <= 1'b0;
            running_before <= 1'b0;
        end else if (rise_gate) begin
            window_seen <= 1'b1;
        end else if (!window_seen) begin
            running_before <= 1'b1;
        end

endmodule
