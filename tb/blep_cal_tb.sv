// ==============================================================================
// blep_cal_tb.sv : self-checking bench of the calibration logic
// ==============================================================================

`timescale 1ns / 1ps

module blep_cal_tb;

    localparam real CLK_NS       = 62.5;
    localparam real TARGET       = 500.0;
    localparam real COUNT_PER_GHZ = 4000.0 / 32.0;
    localparam int  STEP_CYCLES  = 69;
    localparam int  RUN_CYCLES   = 9 * STEP_CYCLES;
    localparam int  DONE_LIMIT   = 800;
    localparam logic [4:0] RESET_CODE = 5'd16;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       en      = 1'b0;
    logic       cal_req = 1'b0;
    logic       sym     = 1'b0;
    logic       data    = 1'b0;
    wire        div;
    logic       cal;
    logic [4:0] code;
    logic       busy;
    logic       cal_ok;
    real        vout;
    real        ring_ghz;

    int checks        = 0;
    int failures      = 0;
    int case_failures = 0;
    int cases         = 0;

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

    // ------------------------------------------------------------------------------
    // Checks and case reports
    // ------------------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            $display("    failed: %s", what);
        end
    endtask

    task automatic begin_case(input string name);
        case_failures = 0;
        $display("case %s", name);
    endtask

    task automatic end_case(input string name);
        cases++;
        $display("%s %s", (case_failures == 0) ? "PASS" : "FAIL", name);
    endtask

    // ------------------------------------------------------------------------------
    // Tables and expected answers
    // ------------------------------------------------------------------------------

    real   freq_ghz [0:31];
    string params_path;
    string work_dir;
    int    tables = 0;

    // Each table goes to the model as a parameter file, with the start, window
    // and tank of the case file given in +params
    task automatic apply_table();
        string path;
        int    file;
        tables++;
        path = $sformatf("%s/table_%0d.txt", work_dir, tables);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "blep_cal_tb: cannot write %s", path);
        for (int i = 0; i < 32; i++)
            $fdisplay(file, "f_ghz       %2d  %.6f", i, freq_ghz[i]);
        $fdisplay(file, "start_code  %0d", tx.start_code);
        for (int i = 0; i < tx.start_count; i++)
            $fdisplay(file, "start_ns    %2d  %.6f", i, tx.start_ns[i]);
        $fdisplay(file, "window_ns   %.6f", tx.window_ns);
        $fdisplay(file, "tank_l_nh   %.6f", tx.tank_l_nh);
        $fdisplay(file, "tank_c_pf   %.6f", tx.tank_c_pf);
        $fdisplay(file, "tank_r_ohm  %.6f", tx.tank_r_ohm);
        $fdisplay(file, "load_ohm    %.6f", tx.load_ohm);
        $fdisplay(file, "tail_ma     %.6f", tx.tail_ma);
        $fdisplay(file, "settle_ns   %.6f", tx.settle_ns);
        $fclose(file);
        tx.load(path);
    endtask

    task automatic linear_table(input real start_ghz, input real step_ghz);
        for (int i = 0; i < 32; i++)
            freq_ghz[i] = start_ghz + step_ghz * i;
        apply_table();
    endtask

    int random_state = 7;

    function automatic real uniform();
        int value;
        value = $random(random_state);
        return ((value < 0) ? -(value + 1) : value) / 2147483648.0;
    endfunction

    function automatic real ideal_count(input int table_code);
        return freq_ghz[table_code] * COUNT_PER_GHZ;
    endfunction

    function automatic real error(input int table_code);
        real offset;
        offset = ideal_count(table_code) - TARGET;
        return (offset < 0.0) ? -offset : offset;
    endfunction

    function automatic int nearest_code();
        int best;
        best = 0;
        for (int i = 1; i < 32; i++)
            if (error(i) < error(best))
                best = i;
        return best;
    endfunction

    // Search reference on ideal counts, for tables where the search cannot
    // reach the nearest code
    function automatic int reference_code(input bit dead);
        int trial;
        int best;
        int candidate;
        trial = 0;
        for (int b = 4; b >= 0; b--) begin
            trial = trial | (1 << b);
            if (!dead && ideal_count(trial) >= TARGET)
                trial = trial & ~(1 << b);
        end
        best = (trial > 0) ? trial - 1 : 0;
        for (int k = 0; k <= 1; k++) begin
            candidate = (trial + k > 31) ? 31 : trial + k;
            if (!dead && error(candidate) < error(best))
                best = candidate;
        end
        return best;
    endfunction

    // ------------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------------

    task automatic apply_reset(input logic en_level);
        @(negedge clk);
        rst_n = 1'b0;
        en    = en_level;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // A dead prescaler: div holds its level whatever the ring does
    bit   div_stopped = 1'b0;
    logic div_level;

    task automatic stop_div();
        div_level   = div;
        div_stopped = 1'b1;
        force div = div_level;
    endtask

    task automatic pulse_request();
        @(negedge clk);
        cal_req = 1'b1;
        repeat (4) @(negedge clk);
        cal_req = 1'b0;
    endtask

    task automatic wait_search(output int cycles);
        cycles = 0;
        while (dut.searching !== 1'b1 && cycles < 200) begin
            @(posedge clk);
            #1;
            cycles++;
        end
    endtask

    task automatic wait_done(output bit done, output int cycles);
        cycles = 0;
        while ((busy !== 1'b0 || cal !== 1'b0) && cycles < DONE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        done = (busy === 1'b0 && cal === 1'b0);
    endtask

    // Checks a finished calibration against an expected code
    task automatic check_result(input int expected, input bit expect_ok);
        check(code === expected[4:0],
              $sformatf("code %0d, expected %0d", code, expected));
        check(cal_ok === expect_ok,
              $sformatf("cal_ok %b, expected %b", cal_ok, expect_ok));
        check(busy === 1'b0 && cal === 1'b0, "busy and cal low at the end");
        if (!div_stopped)
            check(dut.best_count >= ideal_count(code) - 2.0 &&
                  dut.best_count <= ideal_count(code) + 2.0,
                  $sformatf("final count %0d against %0.1f", dut.best_count, ideal_count(code)));
        $display("    code %0d, count %0d, cal_ok %b", code, dut.best_count, cal_ok);
    endtask

    task automatic calibrate_after_reset(input int expected, input bit expect_ok);
        bit done;
        int cycles;
        apply_reset(1'b1);
        wait_search(cycles);
        check(cal === 1'b1 && dut.searching === 1'b1, "calibration starts after reset");
        wait_done(done, cycles);
        check(done, "calibration ends");
        check_result(expected, expect_ok);
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    task automatic case_monotonic();
        bit done;
        int cycles;
        int expected;
        begin_case("monotonic_table");
        linear_table(2.9, 0.085);
        expected = nearest_code();
        apply_reset(1'b1);
        wait_search(cycles);
        check(cal === 1'b1 && busy === 1'b1 && dut.searching === 1'b1,
              "search running with cal and busy high after reset with en high");
        cycles = 0;
        while (cal === 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(cycles == RUN_CYCLES, $sformatf("calibration lasts %0d cycles, expected %0d",
                                               cycles, RUN_CYCLES));
        wait_done(done, cycles);
        check(done, "calibration ends");
        check_result(expected, 1'b1);
        end_case("monotonic_table");
    endtask

    task automatic case_monotonic_random();
        int expected;
        int second;
        real start_ghz;
        bit done;
        int cycles;
        bit pass;
        begin_case("monotonic_random_tables");
        for (int t = 0; t < 6; t++) begin
            start_ghz = 2.6 + 0.8 * uniform();
            freq_ghz[0] = start_ghz;
            for (int i = 1; i < 32; i++)
                freq_ghz[i] = freq_ghz[i - 1] + 0.02 + 0.1 * uniform();
            apply_table();
            expected = nearest_code();

            // A code within two counts of the nearest is also accepted,
            // because a count is quantised by one edge at each end
            second = -1;
            for (int i = 0; i < 32; i++)
                if (i != expected && error(i) <= error(expected) + 2.0)
                    second = i;
            apply_reset(1'b1);
            wait_search(cycles);
            wait_done(done, cycles);
            check(done, "calibration ends");
            pass = (code === expected[4:0]) || (second >= 0 && code === second[4:0]);
            check(pass, $sformatf("table %0d: code %0d, nearest %0d", t, code, expected));
            $display("    table %0d: code %0d, nearest %0d, count %0d", t, code, expected,
                     dut.best_count);
        end
        end_case("monotonic_random_tables");
    endtask

    task automatic case_below_range();
        begin_case("target_below_code_0");
        linear_table(4.3, 0.05);
        calibrate_after_reset(0, 1'b0);
        end_case("target_below_code_0");
    endtask

    task automatic case_above_range();
        begin_case("target_above_code_31");
        linear_table(2.5, 0.04);
        calibrate_after_reset(31, 1'b0);
        end_case("target_above_code_31");
    endtask

    task automatic case_step_near_target();
        begin_case("non_monotonic_step_near_target");
        linear_table(2.9, 0.085);
        freq_ghz[13] = 3.90;
        freq_ghz[14] = 4.02;
        apply_table();
        check(nearest_code() == 14, "table has its nearest code at 14");
        calibrate_after_reset(nearest_code(), 1'b1);
        end_case("non_monotonic_step_near_target");
    endtask

    task automatic case_step_mid_code();
        begin_case("non_monotonic_step_mid_code");
        linear_table(2.9, 0.085);
        freq_ghz[16] = 3.95;
        apply_table();
        check(reference_code(1'b0) == 16, "reference search ends at 16");
        calibrate_after_reset(reference_code(1'b0), 1'b1);
        end_case("non_monotonic_step_mid_code");
    endtask

    task automatic case_en_low_at_reset();
        bit done;
        int cycles;
        bit cal_seen;
        bit code_moved;
        int div_edges;
        logic div_last;
        begin_case("en_low_at_reset");
        linear_table(2.9, 0.085);
        apply_reset(1'b0);
        cal_seen   = 1'b0;
        code_moved = 1'b0;
        div_edges  = 0;
        div_last   = div;
        repeat (300) begin
            @(posedge clk);
            #1;
            if (cal !== 1'b1)
                cal_seen = 1'b1;
            if (code !== RESET_CODE)
                code_moved = 1'b1;
            if (div !== div_last)
                div_edges++;
            div_last = div;
        end
        check(!cal_seen, "cal stays high while en is low");
        check(!code_moved, "code holds its reset value while en is low");
        check(div_edges == 0, "ring stays stopped while en is low");
        check(busy === 1'b1, "busy shows the calibration pending");

        #20;
        en = 1'b1;
        wait_search(cycles);
        check(cycles == 16, $sformatf("search starts %0d cycles after en, expected 16", cycles));
        wait_done(done, cycles);
        check(done, "calibration ends");
        check_result(nearest_code(), 1'b1);
        end_case("en_low_at_reset");
    endtask

    task automatic case_en_fall_in_window();
        bit done;
        int cycles;
        bit cal_seen;
        begin_case("en_fall_in_window");
        linear_table(2.9, 0.085);
        calibrate_after_reset(nearest_code(), 1'b1);

        // A drifted ring, so the answer must come from the restarted counts
        linear_table(2.8, 0.085);
        pulse_request();
        wait_search(cycles);
        check(cal === 1'b1 && dut.searching === 1'b1, "calibration starts on request");
        cycles = 0;
        while (dut.window !== 1'b1 && cycles < 10) begin
            @(posedge clk);
            cycles++;
        end
        check(dut.window === 1'b1, "first counting window opens");
        repeat (48) @(posedge clk);
        #20;
        en = 1'b0;
        cycles = 0;
        while (dut.searching !== 1'b0 && cycles < 10) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(dut.searching === 1'b0 && cycles <= 3,
              $sformatf("search stops %0d cycles after en", cycles));
        check(cal === 1'b1, "cal stays high after en falls");
        check(code === 5'd13, $sformatf("code returns to %0d, expected 13", code));
        check(busy === 1'b1, "busy stays high while the calibration is pending");

        cal_seen = 1'b0;
        repeat (100) begin
            @(posedge clk);
            #1;
            if (cal !== 1'b1)
                cal_seen = 1'b1;
        end
        check(!cal_seen, "cal stays high while en is low");

        #20;
        en = 1'b1;
        wait_search(cycles);
        check(cycles == 16, $sformatf("search starts %0d cycles after en, expected 16", cycles));
        wait_done(done, cycles);
        check(done, "calibration ends");
        check(nearest_code() == 14, "drifted table has its nearest code at 14");
        check_result(nearest_code(), 1'b1);
        end_case("en_fall_in_window");
    endtask

    task automatic case_en_cycle();
        bit done;
        int cycles;
        bit moved;
        begin_case("en_rise_recalibration");
        linear_table(2.9, 0.085);
        calibrate_after_reset(nearest_code(), 1'b1);

        #20;
        en = 1'b0;
        #1;
        check(cal === 1'b1 && busy === 1'b1, "cal and busy rise with en low, before any clk edge");
        moved = 1'b0;
        repeat (50) begin
            @(posedge clk);
            #1;
            if (code !== 5'd13 || cal !== 1'b1 || busy !== 1'b1)
                moved = 1'b1;
        end
        check(!moved, "code holds and cal and busy stay high while en is low");

        linear_table(2.7, 0.085);
        #20;
        en = 1'b1;
        wait_search(cycles);
        check(cycles == 16, $sformatf("search starts %0d cycles after en, expected 16", cycles));
        wait_done(done, cycles);
        check(done, "calibration ends");
        check_result(nearest_code(), 1'b1);
        end_case("en_rise_recalibration");
    endtask

    task automatic case_stopped_div();
        bit done;
        int cycles;
        begin_case("stopped_div");
        linear_table(2.9, 0.085);
        calibrate_after_reset(nearest_code(), 1'b1);

        stop_div();
        pulse_request();
        wait_done(done, cycles);
        check(done, "search ends with div stopped");
        check(dut.best_count === 11'd0, $sformatf("count reads %0d, expected 0", dut.best_count));
        check_result(reference_code(1'b1), 1'b0);
        release div;
        div_stopped = 1'b0;
        end_case("stopped_div");
    endtask

    task automatic case_request();
        bit done;
        int cycles;
        bit moved;
        begin_case("cal_req_recalibration");
        linear_table(2.9, 0.085);
        calibrate_after_reset(nearest_code(), 1'b1);

        moved = 1'b0;
        repeat (200) begin
            @(posedge clk);
            #1;
            if (code !== 5'd13 || cal !== 1'b0 || busy !== 1'b0)
                moved = 1'b1;
        end
        check(!moved, "code holds and cal and busy stay low between calibrations");

        linear_table(2.7, 0.085);
        @(negedge clk);
        cal_req = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check(busy === 1'b0 && cal === 1'b0, "busy and cal low while the request is synchronised");
        @(posedge clk);
        #1;
        check(busy === 1'b1 && cal === 1'b1, "busy and cal high three cycles after the request");
        @(negedge clk);
        cal_req = 1'b0;
        wait_done(done, cycles);
        check(done, "calibration ends");
        check(nearest_code() == 15, "new table has its nearest code at 15");
        check_result(nearest_code(), 1'b1);
        end_case("cal_req_recalibration");
    endtask

    task automatic case_cal_ok();
        begin_case("cal_ok_good_table");
        linear_table(2.55, 0.2);
        calibrate_after_reset(nearest_code(), 1'b1);
        end_case("cal_ok_good_table");

        begin_case("cal_ok_coarse_table");
        linear_table(2.48, 0.2);
        check(error(nearest_code()) > 9.0, "coarse table misses by more than 8 counts");
        calibrate_after_reset(nearest_code(), 1'b0);
        end_case("cal_ok_coarse_table");
    endtask

    task automatic case_en_pulse();
        bit done;
        int cycles;
        begin_case("en_low_30ns_between_clk_edges");
        linear_table(2.9, 0.085);
        calibrate_after_reset(nearest_code(), 1'b1);

        // Idle: the pulse misses every clk edge
        @(posedge clk);
        #15;
        en = 1'b0;
        #1;
        check(cal === 1'b1 && busy === 1'b1, "cal and busy high within 1 ns of en falling");
        #29;
        en = 1'b1;
        wait_search(cycles);
        check(dut.searching === 1'b1 && cycles >= 16 && cycles <= 20,
              $sformatf("search starts again %0d cycles after en returns", cycles));
        wait_done(done, cycles);
        check(done, "calibration ends");
        check_result(nearest_code(), 1'b1);

        // Inside a counting window of a running search
        linear_table(2.8, 0.085);
        pulse_request();
        wait_search(cycles);
        repeat (30) @(posedge clk);
        #15;
        en = 1'b0;
        #30;
        en = 1'b1;
        cycles = 0;
        while (dut.searching === 1'b1 && cycles < 6) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(dut.searching === 1'b0, "search stops after an en pulse between clk edges");
        check(cal === 1'b1, "cal stays high after the en pulse");
        wait_search(cycles);
        wait_done(done, cycles);
        check(done, "calibration ends");
        check_result(nearest_code(), 1'b1);
        end_case("en_low_30ns_between_clk_edges");
    endtask

    task automatic case_pick_counted();
        bit done;
        int cycles;
        int expected;
        begin_case("pick_counted_before_cal_falls");
        linear_table(2.9, 0.085);
        expected = nearest_code();
        apply_reset(1'b1);
        wait_search(cycles);
        wait (dut.step == 4'd8);
        #1;
        check(code === expected[4:0] && cal === 1'b1,
              $sformatf("pick %0d applied with cal high, expected %0d", code, expected));

        // Moved by 5 %, the pick's own count misses by 25 and cal_ok must say so
        freq_ghz[expected] = freq_ghz[expected] * 1.05;
        apply_table();
        wait_done(done, cycles);
        check(done, "calibration ends");
        check(code === expected[4:0], $sformatf("code %0d, expected %0d", code, expected));
        check(cal_ok === 1'b0, "cal_ok comes from the pick's own count");
        check(dut.best_count >= ideal_count(expected) - 2.0 &&
              dut.best_count <= ideal_count(expected) + 2.0,
              $sformatf("final count %0d against %0.1f", dut.best_count, ideal_count(expected)));
        end_case("pick_counted_before_cal_falls");
    endtask

    task automatic case_fast_div();
        bit done;
        int cycles;
        begin_case("div_at_250_mhz");

        // Code 16, the first trial, runs at 7.98 GHz, so div runs at 249 MHz
        linear_table(0.3, 0.48);
        apply_reset(1'b1);
        wait_search(cycles);
        wait (dut.step == 4'd0 && dut.timer == 7'd68);
        #1;
        check(dut.count >= ideal_count(16) - 2.0 && dut.count <= ideal_count(16) + 2.0,
              $sformatf("count %0d at 249 MHz against %0.1f", dut.count, ideal_count(16)));
        wait_done(done, cycles);
        check(done, "calibration ends");
        check_result(nearest_code(), 1'b0);
        end_case("div_at_250_mhz");
    endtask

    // ------------------------------------------------------------------------------
    // Monitors of cal, through every case
    // ------------------------------------------------------------------------------

    realtime last_code_change = 0.0;
    bit      final_seen       = 1'b0;

    always @(code)
        last_code_change = $realtime;

    always @(posedge clk)
        if (dut.searching === 1'b1 && dut.step == 4'd8)
            final_seen = 1'b1;

    always @(negedge rst_n or negedge en) begin
        final_seen = 1'b0;
        #0.1;
        check(cal === 1'b1, "cal high at once when en or rst_n falls");
    end

    always @(negedge cal) begin
        check(en === 1'b1 && rst_n === 1'b1, "cal falls only with en high and out of reset");
        check(final_seen, "cal falls only at the end of a whole search");
        check($realtime - last_code_change >= 2.0 * CLK_NS,
              $sformatf("code constant for %0.1f ns before cal falls", $realtime - last_code_change));
        final_seen = 1'b0;
    end

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "blep_cal_tb: no +params=PATH");
        tx.load(params_path);
        if (!$value$plusargs("work=%s", work_dir))
            $fatal(1, "blep_cal_tb: no +work=DIR");

        case_monotonic();
        case_monotonic_random();
        case_below_range();
        case_above_range();
        case_step_near_target();
        case_step_mid_code();
        case_en_low_at_reset();
        case_en_fall_in_window();
        case_en_cycle();
        case_stopped_div();
        case_request();
        case_cal_ok();
        case_en_pulse();
        case_pick_counted();
        case_fast_div();

        $display("table_cases = %0d", cases);
        $display("table_checks = %0d", checks);
        $display("table_failures = %0d", failures);
        $finish;
    end

    initial begin
        #20_000_000;
        $display("error: bench timed out");
        $fatal(1);
    end

endmodule
