// ==============================================================================
// ring_model.sv : table-driven ring and divide-by-32 prescaler
// ==============================================================================

`timescale 1ns / 1ps

module ring_model #(
    parameter real SETTLE_NS = 20.0
) (
    input  logic       en,
    input  logic       cal,
    input  logic [4:0] code,
    output logic       div
);

    real        freq_ghz [0:31];
    logic       stopped;
    logic [4:0] settled_code;
    real        half_period_ns;

    initial begin
        div          = 1'b0;
        stopped      = 1'b0;
        settled_code = 5'd0;
        for (int i = 0; i < 32; i++)
            freq_ghz[i] = 0.0;
    end

    always @(code)
        settled_code <= #(SETTLE_NS) code;

    // Ring enable as the glue gates it with no symbol window; div holds its
    // last level while the ring is in reset.
    always begin
        if (en === 1'b1 && cal === 1'b1 && !stopped && freq_ghz[settled_code] > 0.0) begin
            half_period_ns = 16.0 / freq_ghz[settled_code];
            #(half_period_ns);
            if (en === 1'b1 && cal === 1'b1 && !stopped)
                div = ~div;
        end else begin
            #1;
        end
    end

endmodule
