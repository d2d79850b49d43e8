// Trim search of the dauclockref clock macro, with its READY monitor.
module dauclockref_trim (
    input  logic       clk_ref,            // 16 MHz reference
    input  logic       rst_n,
    input  logic       start,              // rising edge, synchronous to clk_ref
    input  logic       osc_clk,            // CLK of the macro
    output logic [5:0] code,               // CODE of the macro
    output logic [5:0] result,
    output logic       done,
    output logic       fail,
    output logic       ready
);

    // An interval is the number of reference cycles between two rising edges
    // of the synchronised clock. The accepted intervals are 6 to 11 cycles,
    // so a steady clock from 1.45 to 2.67 MHz qualifies, including 1.5 MHz
    // (10 and 11 cycles in turn) and 2.5 MHz (6 and 7).
    localparam int INTERVAL_MIN = 6;
    localparam int INTERVAL_MAX = 11;
    localparam int QUALIFY_PERIODS = 16;
    localparam int QUALIFY_TIMEOUT = 1024;
    localparam int SETTLE_CYCLES = 64;
    localparam int WINDOW_CYCLES = 8192;
    localparam logic [10:0] TARGET_COUNT = 11'd1024;
    localparam logic [10:0] MIN_COUNT = 11'd512;
    localparam logic [10:0] MAX_ERROR = 11'd9;
    localparam logic [5:0] FIRST_CODE = 6'd32;

    typedef enum logic [2:0] {IDLE, QUALIFY, SETTLE, COUNT, DECIDE} state_t;

    // RESET SYNCHRONISER
    logic reset_meta, reset_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // OSCILLATOR EDGES
    logic osc_meta, osc_sync, osc_last;
    logic osc_rise;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) {osc_last, osc_sync, osc_meta} <= 3'b000;
        else          {osc_last, osc_sync, osc_meta} <= {osc_sync, osc_meta, osc_clk};

    assign osc_rise = osc_sync && !osc_last;

    // READY
    // READY rises after 16 accepted intervals in a row. It falls, and the
    // count starts again, when 12 cycles pass with no edge. Short intervals
    // only hold off qualification, because the search itself drives the
    // macro up to 3.5 MHz (code 0 at ff_hot) once READY is high.
    logic [3:0] interval;                  // cycles since the last edge, saturating
    logic [4:0] periods;                   // accepted intervals in a row
    logic       stalled;

    assign stalled = interval > 4'(INTERVAL_MAX);

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            interval <= 4'(INTERVAL_MAX + 1);
            periods <= '0;
            ready <= 1'b0;
        end else begin
            if (osc_rise) interval <= 4'd1;
            else if (!stalled) interval <= interval + 4'd1;

            if (stalled) begin
                periods <= '0;
                ready <= 1'b0;
            end else if (osc_rise) begin
                if (interval >= 4'(INTERVAL_MIN)) begin
                    if (periods != 5'(QUALIFY_PERIODS)) periods <= periods + 5'd1;
                    if (periods == 5'(QUALIFY_PERIODS - 1)) ready <= 1'b1;
                end else if (!ready) begin
                    periods <= '0;
                end
            end
        end

    // SEARCH
    // Six successive-approximation steps from the MSB keep a bit while the
    // count is above 1,024 (too fast, so more capacitance). Step 6 measures
    // the neighbour of the last trial on the other side of the target, and
    // the count nearer 1,024 wins, the last trial on a tie. A timeout, a
    // count under 512 or READY falling ends the search with result 0, code 0.
    state_t      state;
    logic        start_last;
    logic [12:0] timer;
    logic [10:0] edges;                    // saturating edge count of one window
    logic [2:0]  step;
    logic [5:0]  last_code;
    logic [10:0] last_error;

    logic [5:0]  bit_mask;
    logic        keep;
    logic [5:0]  kept_code;
    logic [5:0]  neighbour;
    logic [10:0] count_error;
    logic        neighbour_wins;
    logic [5:0]  winner;
    logic [10:0] winner_error;

    assign bit_mask = FIRST_CODE >> step;
    assign keep = edges > TARGET_COUNT;
    assign kept_code = keep ? code : code & ~bit_mask;
    assign neighbour = !keep ? kept_code : code == 6'd63 ? 6'd62 : code + 6'd1;
    assign count_error = edges >= TARGET_COUNT ? edges - TARGET_COUNT : TARGET_COUNT - edges;
    assign neighbour_wins = count_error < last_error;
    assign winner = neighbour_wins ? code : last_code;
    assign winner_error = neighbour_wins ? count_error : last_error;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            start_last <= 1'b0;
            timer <= '0;
            edges <= '0;
            step <= '0;
            last_code <= '0;
            last_error <= '0;
            code <= FIRST_CODE;
            result <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE:
                    if (start && !start_last) begin
                        code <= FIRST_CODE;
                        result <= '0;
                        done <= 1'b0;
                        fail <= 1'b0;
                        step <= '0;
                        timer <= '0;
                        state <= QUALIFY;
                    end

                QUALIFY:
                    if (ready) begin
                        timer <= '0;
                        state <= SETTLE;
                    end else if (timer == 13'(QUALIFY_TIMEOUT - 1)) begin
                        code <= '0;
                        fail <= 1'b1;
                        state <= IDLE;
                    end else begin
                        timer <= timer + 13'd1;
                    end

                SETTLE:
                    if (timer == 13'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        edges <= '0;
                        state <= COUNT;
                    end else begin
                        timer <= timer + 13'd1;
                    end

                COUNT: begin
                    if (osc_rise && edges != 11'h7ff) edges <= edges + 11'd1;
                    if (timer == 13'(WINDOW_CYCLES - 1)) state <= DECIDE;
                    else timer <= timer + 13'd1;
                end

                DECIDE: begin
                    timer <= '0;
                    if (edges < MIN_COUNT) begin
                        code <= '0;
                        fail <= 1'b1;
                        state <= IDLE;
                    end else if (step < 3'd5) begin
                        code <= kept_code | (bit_mask >> 1);
                        step <= step + 3'd1;
                        state <= SETTLE;
                    end else if (step == 3'd5) begin
                        last_code <= code;
                        last_error <= count_error;
                        code <= neighbour;
                        step <= 3'd6;
                        state <= SETTLE;
                    end else begin
                        code <= winner;
                        result <= winner;
                        done <= !(winner_error > MAX_ERROR);
                        fail <= winner_error > MAX_ERROR;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase

            // A clock that stops late in a window still counts above the
            // 512 floor, and one that stops and restarts can count near
            // 1,024, so the search also fails when READY falls from the
            // first settle to the last count.
            if (!ready && (state == SETTLE || state == COUNT)) begin
                code <= '0;
                fail <= 1'b1;
                state <= IDLE;
            end
        end

endmodule
