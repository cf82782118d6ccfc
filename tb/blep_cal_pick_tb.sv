// ==============================================================================
// blep_cal_pick_tb.sv : calibration of one code-to-frequency table
// ==============================================================================

`timescale 1ns / 1ps

module blep_cal_pick_tb;

    localparam real CLK_NS     = 62.5;
    localparam int  DONE_LIMIT = 1000;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       en      = 1'b1;
    logic       cal_req = 1'b0;
    logic       div;
    logic       cal;
    logic [4:0] code;
    logic       busy;
    logic       cal_ok;

    string table_file;
    int    file;
    int    fields;
    int    table_code;
    real   freq_ghz;
    int    cycles;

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

    ring_model ring (
        .en  (en),
        .cal (cal),
        .code(code),
        .div (div)
    );

    // Each code that the search counts, in order
    always @(posedge dut.window)
        $display("visit = %0d", code);

    initial begin

        // Table of exactly 32 lines "code freq_ghz"
        if (!$value$plusargs("table=%s", table_file)) begin
            $display("error: no +table= given");
            $fatal(1);
        end
        file = $fopen(table_file, "r");
        if (file == 0) begin
            $display("error: cannot open %s", table_file);
            $fatal(1);
        end
        for (int i = 0; i < 32; i++) begin
            fields = $fscanf(file, "%d %f\n", table_code, freq_ghz);
            if (fields != 2 || table_code != i) begin
                $display("error: line %0d of %s is not code %0d", i + 1, table_file, i);
                $fatal(1);
            end
            ring.freq_ghz[i] = freq_ghz;
        end
        $fclose(file);

        // Calibrate after reset with en high
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        cycles = 0;
        while ((busy !== 1'b0 || cal !== 1'b0) && cycles < DONE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (busy !== 1'b0 || cal !== 1'b0 || $isunknown(code)) begin
            $display("error: calibration did not end");
            $fatal(1);
        end

        $display("code = %0d", code);
        $display("count = %0d", dut.best_count);
        $display("cal_ok = %0d", cal_ok);
        $finish;
    end

endmodule
