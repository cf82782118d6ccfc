// ==============================================================================
// blep_cal_gate_reset_tb.sv : reset test of the synthesised calibration logic
// ==============================================================================

`timescale 1ns / 1ps

module blep_cal_gate_reset_tb;

    localparam real CLK_NS    = 62.5;
    localparam real BASE_GHZ  = 2.9;
    localparam real STEP_GHZ  = 0.085;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       en      = 1'b1;
    logic       cal_req = 1'b0;
    logic       div     = 1'b0;
    logic       cal;
    logic [4:0] code;
    logic       busy;
    logic       cal_ok;
    real        half_period_ns;

    bit cal_unknown    = 1'b0;
    bit code_unknown   = 1'b0;
    bit busy_unknown   = 1'b0;
    bit cal_ok_unknown = 1'b0;
    int samples        = 0;
    int unknown;

    always #(CLK_NS / 2.0) clk = ~clk;

    blep_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .cal_req(cal_req),
        .div    (div),
        .cal    (cal),
        .code   (code),
        .busy   (busy),
        .cal_ok (cal_ok)
    );

    // ------------------------------------------------------------------------------
    // Ring and prescaler
    // ------------------------------------------------------------------------------

    // A linear ring stands in for the model, which stops the run on an unknown
    // code. The netlist sets cal and clears code in the same time step of the
    // reset, so the ring holds div until the code is known.
    always begin
        if (en === 1'b1 && cal === 1'b1 && !$isunknown(code)) begin
            half_period_ns = 16.0 / (BASE_GHZ + STEP_GHZ * code);
            #(half_period_ns);
            if (en === 1'b1 && cal === 1'b1)
                div = ~div;
        end else begin
            #1;
        end
    end

    // ------------------------------------------------------------------------------
    // Test
    // ------------------------------------------------------------------------------

    task automatic sample_outputs();
        samples++;
        if ($isunknown(cal))    cal_unknown    = 1'b1;
        if ($isunknown(code))   code_unknown   = 1'b1;
        if ($isunknown(busy))   busy_unknown   = 1'b1;
        if ($isunknown(cal_ok)) cal_ok_unknown = 1'b1;
    endtask

    initial begin
        // Reset from power-up with every input driven
        repeat (4) @(negedge clk);
        rst_n = 1'b0;
        #1;
        sample_outputs();
        repeat (4) begin
            @(negedge clk);
            sample_outputs();
        end

        // Through a whole calibration after release
        rst_n = 1'b1;
        repeat (800) begin
            @(negedge clk);
            sample_outputs();
        end

        unknown = cal_unknown + code_unknown + busy_unknown + cal_ok_unknown;
        if (cal_unknown)    $display("unknown output: cal");
        if (code_unknown)   $display("unknown output: code");
        if (busy_unknown)   $display("unknown output: busy");
        if (cal_ok_unknown) $display("unknown output: cal_ok");
        if (cal !== 1'b0 || busy !== 1'b0)
            $display("note: calibration still running at the end of the reset test");
        $display("code = %0d", code);
        $display("cal_ok = %0d", cal_ok);
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
