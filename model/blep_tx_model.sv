// ==============================================================================
// blep_tx_model.sv : real-number model of the blep_tx macro
// ==============================================================================

`timescale 1ns / 1ps

module blep_tx_model (
    input  logic       en,
    input  logic       cal,
    input  logic       sym,
    input  logic       data,
    input  logic [4:0] code,
    output logic       div,
    output real        vout,
    output real        ring_ghz
);

    localparam int  MAX_START  = 16;
    localparam int  PRESCALE   = 32;
    localparam int  HISTORY    = 13;
    localparam real STEP_NS    = 0.001;
    localparam real ALARM_NS   = 0.0006;
    localparam real QUIET_V2   = 1.0e-12;

    // ------------------------------------------------------------------------------
    // Parameters from the file
    // ------------------------------------------------------------------------------

    real freq_ghz [0:31];
    real start_ns [0:MAX_START-1];
    int  start_count = 0;
    int  start_code  = 0;
    real window_ns   = 0.0;
    real tank_l_nh   = 0.0;
    real tank_c_pf   = 0.0;
    real tank_r_ohm  = 0.0;
    real load_ohm    = 0.0;
    real tail_ma     = 0.0;
    real settle_ns   = 0.0;
    bit  loaded      = 1'b0;

    // ------------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------------

    logic [4:0] settled;
    logic [4:0] code_delayed;

    bit  win         = 1'b0;
    bit  burst       = 1'b0;
    int  data_sign   = 1;
    real win_close   = 0.0;

    bit  running     = 1'b0;
    bit  drive_on    = 1'b0;
    real phase       = 0.0;
    real phase_time  = 0.0;

    real crossing_ns [0:HISTORY-1];
    int  crossings   = 0;

    real div_next    = PRESCALE;
    real div_due     = 0.0;
    int  start_next  = 0;
    real start_due   = 0.0;

    int  alarm_id    = 0;
    int  div_alarm   = 0;
    int  start_alarm = 0;
    int  win_alarm   = 0;

    real tank_i      = 0.0;
    real tank_v      = 0.0;
    real tank_time   = 0.0;
    bit  tank_awake  = 1'b0;

    // State matrix in mA, V, ns, with R in kohm, L in uH and C in pF
    real a11, a12, a21, a22;
    real alpha, omega2;
    real step11, step12, step21, step22;

    initial begin
        div      = 1'b0;
        vout     = 0.0;
        ring_ghz = 0.0;
    end

    // ------------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------------

    string fields [0:7];
    int    field_count;

    task automatic split(input string line);
        int  first;
        byte c;
        field_count = 0;
        first = -1;
        for (int i = 0; i <= line.len(); i++) begin
            c = (i < line.len()) ? line[i] : 8'h20;
            if (c == "#")
                c = 8'h20;
            if (c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d) begin
                if (first >= 0) begin
                    if (field_count < 8)
                        fields[field_count] = line.substr(first, i - 1);
                    field_count++;
                    first = -1;
                end
                if (i < line.len() && line[i] == "#")
                    break;
            end else if (first < 0) begin
                first = i;
            end
        end
    endtask

    function automatic bit is_number(input string text, input bit whole);
        int i;
        int digits;
        int n;
        n = text.len();
        i = 0;
        digits = 0;
        if (n > 0 && (text[0] == "+" || text[0] == "-"))
            i++;
        while (i < n && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (!whole && i < n && text[i] == ".") begin
            i++;
            while (i < n && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (!whole && i < n && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < n && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < n && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return i == n;
    endfunction

    task automatic bad_line(input string path, input int number, input string why);
        $display("error: %s line %0d: %s", path, number, why);
        $fatal(1, "blep_tx_model: bad parameter file %s", path);
    endtask

    task automatic take_index(input string path, input int number, input string text,
                              input int limit, output int value);
        if (!is_number(text, 1'b1))
            bad_line(path, number, {"not an index: ", text});
        value = text.atoi();
        if (value < 0 || value >= limit)
            bad_line(path, number, $sformatf("index %0d outside 0..%0d", value, limit - 1));
    endtask

    task automatic take_value(input string path, input int number, input string text,
                              output real value);
        if (!is_number(text, 1'b0))
            bad_line(path, number, {"not a number: ", text});
        value = text.atoreal();
        if (!(value > 0.0))
            bad_line(path, number, {"value must be positive: ", text});
    endtask

    task load(input string path);
        int    file;
        int    number;
        int    index;
        int    count;
        real   value;
        string line;
        string key;
        real   given_ghz   [0:31];
        bit    given_seen [0:31];
        real   start   [0:MAX_START-1];
        bit    start_seen [0:MAX_START-1];
        real   scalar  [0:6];
        bit    scalar_seen [0:6];
        int    code_value;
        bit    code_seen;
        string names   [0:6];

        names = '{"window_ns", "tank_l_nh", "tank_c_pf", "tank_r_ohm", "load_ohm",
                  "tail_ma", "settle_ns"};
        for (int i = 0; i < 32; i++)
            given_seen[i] = 1'b0;
        for (int i = 0; i < MAX_START; i++)
            start_seen[i] = 1'b0;
        for (int i = 0; i < 7; i++)
            scalar_seen[i] = 1'b0;
        code_seen = 1'b0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "blep_tx_model: cannot open parameter file '%s'", path);

        // One entry a line
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            split(line);
            if (field_count == 0)
                continue;
            key = fields[0];

            if (key == "f_ghz" || key == "start_ns") begin
                if (field_count != 3)
                    bad_line(path, number, {key, " takes an index and a value"});
                if (key == "f_ghz") begin
                    take_index(path, number, fields[1], 32, index);
                    if (given_seen[index])
                        bad_line(path, number, $sformatf("f_ghz %0d given twice", index));
                    take_value(path, number, fields[2], given_ghz[index]);
                    given_seen[index] = 1'b1;
                end else begin
                    take_index(path, number, fields[1], MAX_START, index);
                    if (start_seen[index])
                        bad_line(path, number, $sformatf("start_ns %0d given twice", index));
                    take_value(path, number, fields[2], start[index]);
                    start_seen[index] = 1'b1;
                end

            end else if (key == "start_code") begin
                if (field_count != 2)
                    bad_line(path, number, "start_code takes one code");
                if (code_seen)
                    bad_line(path, number, "start_code given twice");
                take_index(path, number, fields[1], 32, code_value);
                code_seen = 1'b1;

            end else begin
                index = -1;
                for (int i = 0; i < 7; i++)
                    if (key == names[i])
                        index = i;
                if (index < 0)
                    bad_line(path, number, {"unknown key ", key});
                if (field_count != 2)
                    bad_line(path, number, {key, " takes one value"});
                if (scalar_seen[index])
                    bad_line(path, number, {key, " given twice"});
                take_value(path, number, fields[1], scalar[index]);
                scalar_seen[index] = 1'b1;
            end
        end
        $fclose(file);

        // Completeness
        for (int i = 0; i < 32; i++)
            if (!given_seen[i])
                bad_line(path, number, $sformatf("no f_ghz for code %0d", i));
        if (!code_seen)
            bad_line(path, number, "no start_code");
        count = 0;
        while (count < MAX_START && start_seen[count])
            count++;
        if (count == 0)
            bad_line(path, number, "no start_ns");
        for (int i = count; i < MAX_START; i++)
            if (start_seen[i])
                bad_line(path, number, $sformatf("start_ns %0d follows a gap", i));
        for (int i = 0; i < 6; i++)
            if (!scalar_seen[i])
                bad_line(path, number, {"no ", names[i]});
        if (!scalar_seen[6])
            scalar[6] = 20.0;

        // A load while the ring runs takes effect from now on
        if (loaded)
            sync($realtime);
        for (int i = 0; i < 32; i++)
            freq_ghz[i] = given_ghz[i];
        for (int i = 0; i < MAX_START; i++)
            start_ns[i] = start_seen[i] ? start[i] : 0.0;
        start_count = count;
        start_code  = code_value;
        window_ns   = scalar[0];
        tank_l_nh   = scalar[1];
        tank_c_pf   = scalar[2];
        tank_r_ohm  = scalar[3];
        load_ohm    = scalar[4];
        tail_ma     = scalar[5];
        settle_ns   = scalar[6];
        tank_setup();
        loaded = 1'b1;
        update();
        if (running) begin
            ring_ghz = 0.5 / half_ns($rtoi(phase));
            plan_div();
            plan_start();
        end
    endtask

    // ------------------------------------------------------------------------------
    // Tank
    // ------------------------------------------------------------------------------

    task automatic tank_setup();
        real l_uh;
        real r_kohm;
        real load_kohm;
        l_uh      = tank_l_nh * 1.0e-3;
        r_kohm    = tank_r_ohm * 1.0e-3;
        load_kohm = load_ohm * 1.0e-3;
        a11    = -r_kohm / l_uh;
        a12    = 1.0 / l_uh;
        a21    = -1.0 / tank_c_pf;
        a22    = -1.0 / (load_kohm * tank_c_pf);
        alpha  = -(a11 + a22) / 2.0;
        omega2 = (a11 * a22 - a12 * a21) - alpha * alpha;
        propagator(STEP_NS, step11, step12, step21, step22);
    endtask

    // exp(A t) = exp(-alpha t) (c I + s (A + alpha I))
    task automatic propagator(input real t, output real p11, output real p12,
                              output real p21, output real p22);
        real w;
        real e;
        real c;
        real s;
        e = $exp(-alpha * t);
        if (omega2 > 0.0) begin
            w = $sqrt(omega2);
            c = $cos(w * t);
            s = $sin(w * t) / w;
        end else if (omega2 < 0.0) begin
            w = $sqrt(-omega2);
            c = $cosh(w * t);
            s = $sinh(w * t) / w;
        end else begin
            c = 1.0;
            s = t;
        end
        p11 = e * (c + s * (a11 + alpha));
        p12 = e * s * a12;
        p21 = e * s * a21;
        p22 = e * (c + s * (a22 + alpha));
    endtask

    // The pair steers the tail between txp and txn, so the current across the
    // floating tank is half the tail, which gives 0.64 x tail x 35 ohm in steady state.
    function automatic real drive_ma();
        if (!drive_on || !running)
            return 0.0;
        return (($rtoi(phase) % 2 == 0) ? 0.5 : -0.5) * data_sign * tail_ma;
    endfunction

    task automatic tank_to(input real t);
        real dt;
        real drive;
        real i_steady;
        real v_steady;
        real di;
        real dv;
        real p11;
        real p12;
        real p21;
        real p22;
        dt = t - tank_time;
        if (dt <= 0.0)
            return;
        tank_time = t;
        drive = drive_ma();
        if (drive == 0.0 && tank_i == 0.0 && tank_v == 0.0)
            return;
        if (dt > STEP_NS * 0.999999 && dt < STEP_NS * 1.000001) begin
            p11 = step11;
            p12 = step12;
            p21 = step21;
            p22 = step22;
        end else begin
            propagator(dt, p11, p12, p21, p22);
        end

        // Constant drive over the interval, exact response about its steady state
        i_steady = drive / (1.0 + tank_r_ohm / load_ohm);
        v_steady = tank_r_ohm * 1.0e-3 * i_steady;
        di = tank_i - i_steady;
        dv = tank_v - v_steady;
        tank_i = i_steady + p11 * di + p12 * dv;
        tank_v = v_steady + p21 * di + p22 * dv;
    endtask

    // The free tank between bursts takes the cached step directly
    real free_i;
    real free_dt;

    always begin
        wait (tank_awake);
        #(STEP_NS);
        free_dt = $realtime - tank_time;
        if (!running && phase_time == tank_time &&
            free_dt > STEP_NS * 0.999999 && free_dt < STEP_NS * 1.000001) begin
            free_i     = step11 * tank_i + step12 * tank_v;
            tank_v     = step21 * tank_i + step22 * tank_v;
            tank_i     = free_i;
            tank_time  = $realtime;
            phase_time = tank_time;
        end else begin
            sync($realtime);
        end
        vout = tank_v;
        if (!drive_on &&
            tank_v * tank_v + (tank_l_nh / tank_c_pf) * 1.0e-3 * tank_i * tank_i < QUIET_V2) begin
            tank_i     = 0.0;
            tank_v     = 0.0;
            vout       = 0.0;
            tank_awake = 1'b0;
        end
    end

    // ------------------------------------------------------------------------------
    // Ring
    // ------------------------------------------------------------------------------

    // The start half periods were measured at start_code and scale with the code
    function automatic real half_ns(input int index);
        if (index < start_count)
            return start_ns[index] * freq_ghz[start_code] / freq_ghz[settled];
        return 0.5 / freq_ghz[settled];
    endfunction

    function automatic real time_to(input real target);
        real t;
        real p;
        int  k;
        t = phase_time;
        p = phase;
        while (p < target) begin
            k = $rtoi(p);
            if (k >= start_count || target <= k + 1)
                return t + (target - p) * half_ns(k);
            t = t + (k + 1 - p) * half_ns(k);
            p = k + 1;
        end
        return t;
    endfunction

    // Brings the ring phase and the tank up to time t. Every half period is
    // stepped while the driver is on or the ring starts; otherwise the phase
    // advances in one step.
    task automatic sync(input real t);
        int  k;
        real half;
        real boundary;
        while (phase_time < t) begin
            if (!running) begin
                tank_to(t);
                phase_time = t;
            end else begin
                k    = $rtoi(phase);
                half = half_ns(k);
                boundary = phase_time + (k + 1 - phase) * half;
                if (boundary <= t && (drive_on || k < start_count)) begin
                    tank_to(boundary);
                    phase      = k + 1;
                    phase_time = boundary;
                    crossing_ns[crossings % HISTORY] = boundary;
                    crossings++;
                end else begin
                    tank_to(t);
                    phase      = phase + (t - phase_time) / half;
                    phase_time = t;
                end
            end
        end
    endtask

    task automatic start_ring();
        if ($isunknown(settled))
            settled = code;
        if ($isunknown(settled))
            $fatal(1, "blep_tx_model: ring enabled with an unknown code at %0t", $realtime);
        running    = 1'b1;
        phase      = 0.0;
        phase_time = $realtime;
        crossings  = 0;
        start_next = 0;
        ring_ghz   = 0.5 / half_ns(0);
    endtask

    // The prescaler keeps its count while the ring is held
    task automatic stop_ring();
        while (div_next <= phase) begin
            div      = ~div;
            div_next = div_next + PRESCALE;
        end
        div_next = div_next - $floor(phase);
        running  = 1'b0;
        phase    = 0.0;
        ring_ghz = 0.0;
    endtask

    // ------------------------------------------------------------------------------
    // Alarms
    // ------------------------------------------------------------------------------

    // An alarm cannot be cancelled, so each handler acts only when its own due
    // time has come; a delay is rounded to 1 ps, while every due time is exact.
    task automatic plan_div();
        real delay;
        if (!running)
            return;
        div_due = time_to(div_next);
        delay   = div_due - $realtime;
        alarm_id++;
        div_alarm <= #((delay > 0.0) ? delay : 0.0) alarm_id;
    endtask

    task automatic plan_start();
        real delay;
        if (!running || start_next >= start_count)
            return;
        start_due = time_to(start_next + 1);
        delay     = start_due - $realtime;
        alarm_id++;
        start_alarm <= #((delay > 0.0) ? delay : 0.0) alarm_id;
    endtask

    always @(div_alarm)
        if (running && $realtime >= div_due - ALARM_NS) begin
            div      = ~div;
            div_next = div_next + PRESCALE;
            plan_div();
        end

    always @(start_alarm)
        if (running && start_next < start_count && $realtime >= start_due - ALARM_NS) begin
            start_next++;
            ring_ghz = 0.5 / half_ns(start_next);
            plan_start();
        end

    always @(win_alarm)
        if (win && $realtime >= win_close - ALARM_NS) begin
            win = 1'b0;
            update();
        end

    // ------------------------------------------------------------------------------
    // Glue
    // ------------------------------------------------------------------------------

    task automatic update();
        bit ring_next;
        bit drive_next;
        ring_next  = loaded && en === 1'b1 && (cal === 1'b1 || win);
        drive_next = ring_next && win && burst;
        if (ring_next == running && drive_next == drive_on)
            return;
        sync($realtime);
        if (ring_next && !running)
            start_ring();
        else if (!ring_next && running)
            stop_ring();
        drive_on = drive_next;
        if (drive_on)
            tank_awake = 1'b1;
        plan_div();
        plan_start();
    endtask

    always @(en or cal)
        update();

    always @(posedge sym)
        if (loaded) begin
            sync($realtime);
            burst = (cal === 1'b0);
            if (burst && en === 1'b1 && $isunknown(data))
                $fatal(1, "blep_tx_model: data unknown at the edge of sym at %0t", $realtime);
            data_sign = (data === 1'b1) ? 1 : -1;
            win       = 1'b1;
            win_close = $realtime + window_ns;
            alarm_id++;
            win_alarm <= #(window_ns) alarm_id;
            update();
        end

    // ------------------------------------------------------------------------------
    // Code settling
    // ------------------------------------------------------------------------------

    task automatic apply_code(input logic [4:0] next);
        if (next === settled)
            return;
        sync($realtime);
        settled = next;
        if (running) begin
            if ($isunknown(settled))
                $fatal(1, "blep_tx_model: code unknown while the ring runs at %0t", $realtime);
            ring_ghz = 0.5 / half_ns($rtoi(phase));
            plan_div();
            plan_start();
        end
    endtask

    always @(code) begin
        if ($isunknown(settled) || $isunknown(code))
            apply_code(code);
        code_delayed <= #(settle_ns) code;
    end

    always @(code_delayed)
        apply_code(code_delayed);

endmodule
