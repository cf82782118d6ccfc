// ==============================================================================
// blep_cal_reset_tb.sv : reset test of the calibration logic
// ==============================================================================

`timescale 1ns / 1ps

module blep_cal_reset_tb;

    localparam real CLK_NS = 62.5;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       en      = 1'b1;
    logic       cal_req = 1'b0;
    logic       sym     = 1'b0;
    logic       data    = 1'b0;
    logic       div;
    logic       cal;
    logic [4:0] code;
    logic       busy;
    logic       cal_ok;
    real        vout;
    real        ring_ghz;
    string      params_path;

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

    blep_tx_model tx (
        .en      (en),
        .cal     (cal),
        .sym     (sym),
        .data    (data),
        .code    (code),
        .div     (div),
        .vout    (vout),
        .ring_ghz(ring_ghz)
    );

    task automatic sample_outputs();
        samples++;
        if ($isunknown(cal))    cal_unknown    = 1'b1;
        if ($isunknown(code))   code_unknown   = 1'b1;
        if ($isunknown(busy))   busy_unknown   = 1'b1;
        if ($isunknown(cal_ok)) cal_ok_unknown = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "blep_cal_reset_tb: no +params=PATH");
        tx.load(params_path);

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
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
