// ==============================================================================
// blep_record_tb.sv : calibration and pulse record of the model
// ==============================================================================

`timescale 1ns / 1ps

module blep_record_tb;

    localparam real CLK_NS         = 62.5;
    localparam real SYMBOL_NS      = 20.0;
    localparam real HIGH_NS        = 10.0;
    localparam real DATA_LEAD_NS   = 1.0;
    localparam real BURST_LIMIT_NS = 19.0;
    localparam real SAMPLE_NS      = 0.005;
    localparam real LEAD_NS        = 1.0;
    localparam real TAIL_NS        = 20.0;
    localparam real CAL_LIMIT_NS   = 200_000.0;
    localparam real FREQ_LIMIT_NS  = 20_000.0;
    localparam int  PRESCALE       = 32;
    localparam int  FREQ_PERIODS   = 10;
    localparam int  HISTORY        = 13;

    logic       clk         = 1'b0;
    logic       rst_n       = 1'b0;
    logic       en          = 1'b0;
    logic       cal_req     = 1'b0;
    logic       sym         = 1'b0;
    logic       data        = 1'b0;
    logic       hold        = 1'b0;
    logic       forced      = 1'b0;
    logic [4:0] forced_code = 5'd0;
    logic       cal;
    logic [4:0] code;
    logic       busy;
    logic       cal_ok;
    logic       div;
    logic       model_cal;
    logic [4:0] model_code;
    real        vout;
    real        ring_ghz;

    always #(CLK_NS / 2.0) clk = ~clk;

    // The frequency measurement holds the model in calibration mode after the search
    assign model_cal  = cal | hold;
    assign model_code = forced ? forced_code : code;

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
        .cal     (model_cal),
        .sym     (sym),
        .data    (data),
        .code    (model_code),
        .div     (div),
        .vout    (vout),
        .ring_ghz(ring_ghz)
    );

    // ------------------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------------------

    string params_path;
    string record_path;
    string trace_path;
    string text;
    int    seed;
    int    pulses = 64;
    int    record_file = 0;
    int    trace_file  = 0;

    function automatic bit whole_number(input string value);
        if (value.len() == 0 || value.len() > 9)
            return 1'b0;
        for (int i = 0; i < value.len(); i++)
            if (value[i] < "0" || value[i] > "9")
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic number_plusarg(input string name, output int value, output bit given);
        string found;
        given = $value$plusargs({name, "=%s"}, found);
        if (!given)
            return;
        if (!whole_number(found))
            $fatal(1, "blep_record_tb: +%s=%s is not a whole number", name, found);
        value = found.atoi();
    endtask

    task automatic read_plusargs();
        bit given;
        int value;

        if (!$value$plusargs("params=%s", params_path) || params_path.len() == 0)
            $fatal(1, "blep_record_tb: no +params=PATH");
        number_plusarg("seed", seed, given);
        if (!given)
            $fatal(1, "blep_record_tb: no +seed=N");
        number_plusarg("pulses", value, given);
        if (given) begin
            if (value < 1)
                $fatal(1, "blep_record_tb: +pulses must be at least 1");
            pulses = value;
        end
        number_plusarg("force_code", value, given);
        if (given) begin
            if (value > 31)
                $fatal(1, "blep_record_tb: +force_code=%0d is outside 0..31", value);
            forced      = 1'b1;
            forced_code = value[4:0];
        end

        // No pulses are sent with a forced code, so the record is not needed then
        if (!forced) begin
            if (!$value$plusargs("record=%s", record_path) || record_path.len() == 0)
                $fatal(1, "blep_record_tb: no +record=PATH");
            record_file = $fopen(record_path, "w");
            if (record_file == 0)
                $fatal(1, "blep_record_tb: cannot write record %s", record_path);
            if ($value$plusargs("trace=%s", trace_path)) begin
                trace_file = $fopen(trace_path, "w");
                if (trace_file == 0)
                    $fatal(1, "blep_record_tb: cannot write trace %s", trace_path);
            end
        end
    endtask

    // ------------------------------------------------------------------------------
    // Calibration trace
    // ------------------------------------------------------------------------------

    bit      tracing    = 1'b0;
    realtime trace_last = -1.0;
    real     trace_us;

    // Strobed, so a line holds the values after every change of its time step
    task automatic trace_line();
        if (tracing && trace_file != 0 && $realtime != trace_last) begin
            trace_last = $realtime;
            trace_us   = $realtime / 1000.0;
            $fstrobe(trace_file, "%.6f %0d %0d %0d %0d", trace_us, code, cal, busy, dut.count);
        end
    endtask

    always @(code or cal or busy or dut.count)
        trace_line();

    // ------------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------------

    realtime deadline = CAL_LIMIT_NS + 10_000.0;
    string   stage    = "calibration";

    always #1000.0
        if ($realtime > deadline)
            $fatal(1, "blep_record_tb: %s did not end in time", stage);

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------

    realtime en_time;
    realtime cal_fall;
    real     model_freq_ghz;
    real     carrier_sum = 0.0;

    always @(negedge cal)
        cal_fall = $realtime;

    task automatic calibrate();
        rst_n   = 1'b1;
        tracing = 1'b1;
        trace_line();
        @(negedge clk);
        en      = 1'b1;
        en_time = $realtime;
        @(posedge clk);
        while ((cal !== 1'b0 || busy !== 1'b0) && $realtime - en_time < CAL_LIMIT_NS)
            @(posedge clk);
        if (cal !== 1'b0 || busy !== 1'b0 || $isunknown(code))
            $fatal(1, "blep_record_tb: calibration did not end within %0.0f us",
                   CAL_LIMIT_NS / 1000.0);
        tracing = 1'b0;
        #1;
        if (trace_file != 0)
            $fclose(trace_file);
        $display("code = %0d", code);
        $display("cal_ok = %0d", cal_ok);
        $display("cal_time_us = %.3f", (cal_fall - en_time) / 1000.0);
    endtask

    // Continuous frequency over whole div periods, after the ring's start
    task automatic measure_frequency();
        realtime first;
        stage    = "frequency measurement";
        deadline = $realtime + FREQ_LIMIT_NS;
        hold     = 1'b1;
        @(posedge div);
        @(posedge div);
        first = $realtime;
        repeat (FREQ_PERIODS) @(posedge div);
        model_freq_ghz = PRESCALE * FREQ_PERIODS / ($realtime - first);
        hold = 1'b0;
        $display("model_freq_ghz = %.5f", model_freq_ghz);
    endtask

    // Mean frequency over the burst's last six cycles, from the model's crossings
    function automatic real burst_carrier_ghz(input int pulse);
        int  count;
        real last;
        real first;
        count = tx.crossings;
        if (count < HISTORY)
            $fatal(1, "blep_record_tb: burst %0d has %0d ring crossings, fewer than %0d",
                   pulse, count, HISTORY);
        last  = tx.crossing_ns[(count - 1) % HISTORY];
        first = tx.crossing_ns[(count - HISTORY) % HISTORY];
        return (HISTORY - 1) / (2.0 * (last - first));
    endfunction

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    task automatic send_pulses(input realtime first_edge);
        realtime rise;
        int      state;
        state = seed;
        for (int p = 0; p < pulses; p++) begin
            rise = first_edge + p * SYMBOL_NS;
            wait_until(rise - DATA_LEAD_NS);
            data = $random(state) & 1;
            wait_until(rise);
            sym = 1'b1;
            wait_until(rise + HIGH_NS);
            sym = 1'b0;
            wait_until(rise + BURST_LIMIT_NS);
            if (ring_ghz != 0.0)
                $fatal(1, "blep_record_tb: burst %0d still runs %0.1f ns after sym", p,
                       BURST_LIMIT_NS);
            carrier_sum += burst_carrier_ghz(p);
        end
    endtask

    task automatic write_record(input realtime first_edge);
        int samples;
        samples = $rtoi(((pulses - 1) * SYMBOL_NS + TAIL_NS + LEAD_NS) / SAMPLE_NS + 0.5) + 1;
        wait_until(first_edge - LEAD_NS);
        for (int i = 0; i < samples; i++) begin
            $fstrobe(record_file, "%.3f %.6e", $realtime, vout);
            #(SAMPLE_NS);
        end
        $fclose(record_file);
    endtask

    task automatic record_pulses();
        realtime first_edge;
        first_edge = $realtime + 100.0;
        stage      = "pulse record";
        deadline   = first_edge + pulses * SYMBOL_NS + 10_000.0;
        fork
            send_pulses(first_edge);
            write_record(first_edge);
        join
        $display("model_carrier_ghz = %.5f", carrier_sum / pulses);
        $display("pulses = %0d", pulses);
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        read_plusargs();
        tx.load(params_path);
        repeat (3) @(negedge clk);

        if (forced) begin
            en = 1'b1;
            $display("code = %0d", forced_code);
            measure_frequency();
        end else begin
            calibrate();
            measure_frequency();
            record_pulses();
        end
        $finish;
    end

endmodule
