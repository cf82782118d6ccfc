// ==============================================================================
// blep_cal.sv : successive-approximation calibration of the ring code
// ==============================================================================

module blep_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_req,
    input  logic       div,
    output logic       cal,
    output logic [4:0] code,
    output logic       busy,
    output logic       cal_ok
);

    // ------------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------------

    localparam logic [10:0] TARGET       = 11'd500;
    localparam logic [10:0] TOLERANCE    = 11'd8;
    localparam logic [4:0]  RESET_CODE   = 5'd16;
    localparam logic [4:0]  FIRST_TRIAL  = 5'b10000;
    localparam logic [2:0]  LAST_SAR     = 3'd4;
    localparam logic [3:0]  LOWER_STEP   = 4'd5;
    localparam logic [3:0]  CENTER_STEP  = 4'd6;
    localparam logic [3:0]  UPPER_STEP   = 4'd7;
    localparam logic [3:0]  FINAL_STEP   = 4'd8;

    // The search starts on the 16th clk edge after en rises: three edges
    // through the en and dropped synchronisers, twelve of delay and one to
    // start.
    localparam logic [3:0]  START_DELAY  = 4'd12;

    // Step timing in clk cycles from the edge that applies the trial code
    localparam logic [6:0]  RELEASE      = 7'd0;
    localparam logic [6:0]  OPEN         = 7'd1;
    localparam logic [6:0]  CLOSE        = 7'd65;
    localparam logic [6:0]  SAMPLE       = 7'd67;
    localparam logic [6:0]  DECIDE       = 7'd68;

    // ------------------------------------------------------------------------------
    // Reset and input synchronisers
    // ------------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [1:0] en_sync;
    logic [1:0] request_sync;
    logic       request_last;
    logic [3:0] delay;
    logic       enabled;
    logic       request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en_sync      <= 2'b00;
            request_sync <= 2'b00;
            request_last <= 1'b0;
        end else begin
            en_sync      <= {en_sync[0], en};
            request_sync <= {request_sync[0], cal_req};
            request_last <= request_sync[1];
        end

    assign enabled = en_sync[1];
    assign request = request_sync[1] & ~request_last;

    // ------------------------------------------------------------------------------
    // Asynchronous hold
    // ------------------------------------------------------------------------------

    // en low or reset sets cal at once, without a clk edge, so the glue sends
    // no burst on a bias that en has cut. dropped catches an en low pulse that
    // falls between two clk edges; it clears on the first edge after en returns
    // and is seen through a two-stage synchroniser.
    logic       hold_n;
    logic       search_done;
    logic       dropped;
    logic [1:0] dropped_sync;
    logic       restart;

    assign hold_n = reset_n & en;

    always_ff @(posedge clk or negedge hold_n)
        if (!hold_n)          cal <= 1'b1;
        else if (request)     cal <= 1'b1;
        else if (search_done) cal <= 1'b0;

    always_ff @(posedge clk or negedge hold_n)
        if (!hold_n) dropped <= 1'b1;
        else         dropped <= 1'b0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) dropped_sync <= 2'b11;
        else          dropped_sync <= {dropped_sync[0], dropped};

    assign restart = dropped_sync[1] | ~enabled;

    // ------------------------------------------------------------------------------
    // Edge counter in the div domain
    // ------------------------------------------------------------------------------

    // clear comes from a clk-domain register and resets the div domain
    // asynchronously, so the count returns to zero even when div is stopped.
    // window is low whenever clear is released, so the release cannot race a
    // div edge.
    logic        clear;
    logic        window;
    logic [1:0]  window_sync;
    logic [10:0] edges;
    logic [10:0] edges_next;
    logic [10:0] edges_gray;
    logic        counting;

    assign counting = window_sync[1];

    always_comb begin
        edges_next = edges;
        if (counting && edges != 11'h7ff)
            edges_next = edges + 11'd1;
    end

    always_ff @(posedge div or posedge clear)
        if (clear) begin
            window_sync <= 2'b00;
            edges       <= 11'd0;
            edges_gray  <= 11'd0;
        end else begin
            window_sync <= {window_sync[0], window};
            edges       <= edges_next;
            edges_gray  <= edges_next ^ (edges_next >> 1);
        end

    // ------------------------------------------------------------------------------
    // Count readback
    // ------------------------------------------------------------------------------

    // The count is read in Gray code, so a div too slow to have settled two
    // cycles after the window reads one step off rather than any value.
    logic [10:0] sample_gray;
    logic [10:0] count;

    always_comb
        for (int i = 0; i < 11; i++)
            count[i] = ^(sample_gray >> i);

    function automatic logic [10:0] distance(input logic [10:0] value);
        return (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

    // ------------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------------

    logic [3:0]  step;
    logic [6:0]  timer;
    logic [4:0]  held;
    logic [4:0]  center;
    logic [4:0]  best_code;
    logic [10:0] best_count;
    logic [4:0]  sar_next;
    logic [2:0]  bit_index;
    logic        better;
    logic [4:0]  pick_code;
    logic [10:0] pick_count;
    logic        searching;
    logic        pending;

    assign bit_index = 3'(LAST_SAR - step);

    always_comb begin
        sar_next = code;
        if (count >= TARGET)
            sar_next[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            sar_next[bit_index - 3'd1] = 1'b1;
    end

    // Candidates come in rising code order, so a tie keeps the lower code
    assign better     = distance(count) < distance(best_count);
    assign pick_code  = better ? code  : best_code;
    assign pick_count = better ? count : best_count;

    assign busy        = cal | pending;
    assign search_done = searching && step == FINAL_STEP && timer == DECIDE;

    // ------------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            delay       <= 4'd0;
            searching   <= 1'b0;
            pending     <= 1'b1;
            cal_ok      <= 1'b0;
            code        <= RESET_CODE;
            held        <= RESET_CODE;
            clear       <= 1'b1;
            window      <= 1'b0;
            step        <= 4'd0;
            timer       <= 7'd0;
            sample_gray <= 11'd0;
            center      <= 5'd0;
            best_code   <= 5'd0;
            best_count  <= 11'd0;
        end else begin
            if (restart)
                delay <= 4'd0;
            else if (delay != START_DELAY)
                delay <= delay + 4'd1;

            // Stop on en low, and start again once en has been high for the delay
            if (restart) begin
                searching <= 1'b0;
                pending   <= 1'b1;
                clear     <= 1'b1;
                window    <= 1'b0;
                timer     <= 7'd0;
                code      <= held;

            // Wait for a request and a settled enable
            end else if (!searching) begin
                if (request)
                    pending <= 1'b1;
                if ((pending || request) && delay == START_DELAY) begin
                    searching <= 1'b1;
                    pending   <= 1'b0;
                    cal_ok    <= 1'b0;
                    code      <= FIRST_TRIAL;
                    step      <= 4'd0;
                    timer     <= 7'd0;
                end

            // Measure the current code
            end else begin
                timer <= timer + 7'd1;

                case (timer)
                    RELEASE: clear       <= 1'b0;
                    OPEN:    window      <= 1'b1;
                    CLOSE:   window      <= 1'b0;
                    SAMPLE:  sample_gray <= edges_gray;
                    default: ;
                endcase

                if (timer == DECIDE) begin
                    clear <= 1'b1;
                    timer <= 7'd0;
                    step  <= step + 4'd1;

                    if (step < 4'(LAST_SAR)) begin
                        code <= sar_next;
                    end else if (step == 4'(LAST_SAR)) begin
                        center <= sar_next;
                        code   <= (sar_next == 5'd0) ? 5'd0 : sar_next - 5'd1;
                    end else if (step == LOWER_STEP) begin
                        best_code  <= code;
                        best_count <= count;
                        code       <= center;
                    end else if (step == CENTER_STEP) begin
                        best_code  <= pick_code;
                        best_count <= pick_count;
                        code       <= (center == 5'd31) ? 5'd31 : center + 5'd1;
                    end else if (step == UPPER_STEP) begin
                        best_code  <= pick_code;
                        best_count <= pick_count;
                        code       <= pick_code;

                    // The pick is counted once more with cal still high, so
                    // no burst sees the step from the last candidate
                    end else begin
                        best_count <= count;
                        held       <= code;
                        searching  <= 1'b0;
                        cal_ok     <= distance(count) <= TOLERANCE;
                    end
                end
            end
        end

endmodule
