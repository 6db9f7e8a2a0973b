// ---------------------------------------------------------------------------
// trim_search.sv   Most efficient bank code by exhaustive search
// ---------------------------------------------------------------------------
// The search drives TRIM with each code from 0 to 15 in turn, waits
// SETTLE_CYCLES for the stage and the metric to settle, then adds SAMPLES
// readings of the efficiency metric. A code replaces the best only with a
// strictly larger sum, so a tie keeps the lower code. A start request
// while searching begins again from code 0.

module trim_search #(
    parameter int SETTLE_CYCLES = 64,
    parameter int SAMPLES       = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] metric,
    output logic [3:0] trim,
    output logic       busy,
    output logic       done
);

    localparam int SUM_BITS    = 10 + $clog2(SAMPLES);
    localparam int COUNT_BITS  = $clog2(SETTLE_CYCLES + SAMPLES + 1);
    localparam logic [3:0] MID = 4'd8;

    typedef enum logic [1:0] {IDLE, MEASURE, FINISHED} state_t;

    state_t                state;
    logic                  start_seen;
    logic [3:0]            code;
    logic [3:0]            best_code;
    logic [SUM_BITS-1:0]   sum;
    logic [SUM_BITS-1:0]   best_sum;
    logic [COUNT_BITS-1:0] count;

    wire request     = start & ~start_seen;
    wire sampling    = count >= COUNT_BITS'(SETTLE_CYCLES);
    wire last_sample = count == COUNT_BITS'(SETTLE_CYCLES + SAMPLES - 1);
    wire [SUM_BITS-1:0] total = sum + SUM_BITS'(metric);

    // ======================================================================
    // Start edge
    // ======================================================================

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_seen <= 1'b0;
        else        start_seen <= start;

    // ======================================================================
    // Search
    // ======================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            code      <= MID;
            best_code <= MID;
            sum       <= '0;
            best_sum  <= '0;
            count     <= '0;
        end else if (request) begin
            state     <= MEASURE;
            code      <= 4'd0;
            best_code <= 4'd0;
            sum       <= '0;
            best_sum  <= '0;
            count     <= '0;
        end else if (state == MEASURE) begin
            if (!sampling) begin
                count <= count + 1'b1;
            end else if (!last_sample) begin
                sum   <= total;
                count <= count + 1'b1;
            end else begin
                if (code == 4'd0 || total > best_sum) begin
                    best_sum  <= total;
                    best_code <= code;
                end
                sum   <= '0;
                count <= '0;
                if (code == 4'd15) state <= FINISHED;
                else               code  <= code + 1'b1;
            end
        end
    end

    // ======================================================================
    // Outputs
    // ======================================================================

    assign trim = (state == FINISHED) ? best_code : code;
    assign busy = state == MEASURE;
    assign done = state == FINISHED;

endmodule
