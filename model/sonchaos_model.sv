// real-number model of the macro: chaos oscillator, multivibrator, ring, sampler and period counter

module sonchaos_model;

    localparam int BLOCK = 20000;
    localparam int HISTORY = 1024;
    localparam real CLOCK_PERIOD = 20e-9;
    localparam real SETTLE = 10e-6;
    localparam int COUNT_LIMIT = 2047;

    // coefficients, read by name
    real bias_unit, bias_offset, tail_ratio;
    real chaos_kxy, chaos_lx, chaos_kyz, chaos_ly;
    real chaos_kzx, chaos_kzy, chaos_kzz, chaos_ks, chaos_sat_width;
    real sign_offset, sign_width, sign_delay;
    real steer_gain, steer_width, steer_bias, steer_tail;
    real steer_scale;
    real mvib_charge, mvib_delay;
    real ring_freq, ring_duty;

    // chaos state and the history of x for the sign stage's delay
    real x, y, z;
    real history [HISTORY];
    int newest;
    real step;
    real lag;
    real sign_now;

    // a width of zero stands for pairs that stay linear over the swing
    function automatic real sat(input real value);
        if (chaos_sat_width == 0.0)
            return value;
        return chaos_sat_width * $tanh(value / chaos_sat_width);
    endfunction

    function automatic real sign_stage(input real value);
        return $tanh((value - sign_offset) / sign_width);
    endfunction

    // share of the output pair's tail steered into a; the pair's overdrive, and so its width, goes as the root of the tail
    function automatic real steering(input real value);
        real share;
        share = steer_gain * $tanh(value / (steer_width * steer_scale)) + steer_bias;
        return share > 1.0 ? 1.0 : (share < -1.0 ? -1.0 : share);
    endfunction

    // x at a time `back` before the newest history point, linearly interpolated
    function automatic real x_before(input real back);
        real shift, part;
        int whole, first, second;
        shift = back / step;
        whole = int'($floor(shift));
        part = shift - whole;
        first = (newest - whole + HISTORY) % HISTORY;
        second = (first - 1 + HISTORY) % HISTORY;
        return history[first] + part * (history[second] - history[first]);
    endfunction

    task automatic derivative(input real u, input real v, input real w, input real s,
                              output real du, output real dv, output real dw);
        real satu, satv, satw;
        satu = sat(u);
        satv = sat(v);
        satw = sat(w);
        du = chaos_kxy * satv - chaos_lx * u;
        dv = chaos_kyz * satw - chaos_ly * v;
        dw = -(chaos_kzx * satu + chaos_kzy * satv + chaos_kzz * satw) + chaos_ks * s;
    endtask

    // one RK4 step; the delayed sign term is an input known from the history
    task automatic chaos_step;
        real s0, s1, s2;
        real k1x, k1y, k1z, k2x, k2y, k2z, k3x, k3y, k3z, k4x, k4y, k4z;
        if (lag < step) begin
            // a delay shorter than the step reads x back along its own slope
            s0 = sign_stage(x - lag * (chaos_kxy * sat(y) - chaos_lx * x));
            derivative(x, y, z, s0, k1x, k1y, k1z);
            s1 = sign_stage(x + 0.5 * step * k1x - lag * k1x);
            derivative(x + 0.5 * step * k1x, y + 0.5 * step * k1y, z + 0.5 * step * k1z, s1, k2x, k2y, k2z);
            s1 = sign_stage(x + 0.5 * step * k2x - lag * k2x);
            derivative(x + 0.5 * step * k2x, y + 0.5 * step * k2y, z + 0.5 * step * k2z, s1, k3x, k3y, k3z);
            s2 = sign_stage(x + step * k3x - lag * k3x);
            derivative(x + step * k3x, y + step * k3y, z + step * k3z, s2, k4x, k4y, k4z);
        end else begin
            s0 = sign_now;
            s1 = sign_stage(x_before(lag - 0.5 * step));
            s2 = sign_stage(x_before(lag - step));
            derivative(x, y, z, s0, k1x, k1y, k1z);
            derivative(x + 0.5 * step * k1x, y + 0.5 * step * k1y, z + 0.5 * step * k1z, s1, k2x, k2y, k2z);
            derivative(x + 0.5 * step * k2x, y + 0.5 * step * k2y, z + 0.5 * step * k2z, s1, k3x, k3y, k3z);
            derivative(x + step * k3x, y + step * k3y, z + step * k3z, s2, k4x, k4y, k4z);
        end
        x = x + step / 6.0 * (k1x + 2.0 * k2x + 2.0 * k3x + k4x);
        y = y + step / 6.0 * (k1y + 2.0 * k2y + 2.0 * k3y + k4y);
        z = z + step / 6.0 * (k1z + 2.0 * k2z + 2.0 * k3z + k4z);
        newest = (newest + 1) % HISTORY;
        history[newest] = x;
        sign_now = s2;
    endtask

    // charge at which the pair switches; a negative fitted delay lowers it by the charge of that time
    function automatic real threshold(input real current);
        return mvib_delay < 0.0 ? mvib_charge + mvib_delay * current : mvib_charge;
    endfunction

    // parameter file
    real values [string];

    function automatic real take(input string name);
        if (!values.exists(name)) begin
            $display("sonchaos_model: the parameter file gives no %s", name);
            $fatal(1);
        end
        return values[name];
    endfunction

    task automatic read_params(input string path);
        int handle, status, line_number;
        string line, name, known;
        real value;
        string names [$];
        names = '{"bias_unit", "bias_offset", "tail_ratio",
                  "chaos_kxy", "chaos_lx", "chaos_kyz", "chaos_ly",
                  "chaos_kzx", "chaos_kzy", "chaos_kzz", "chaos_ks", "chaos_sat_width",
                  "sign_offset", "sign_width", "sign_delay",
                  "steer_gain", "steer_width", "steer_bias", "steer_tail",
                  "mvib_charge", "mvib_delay", "ring_freq", "ring_duty"};
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("sonchaos_model: cannot open the parameter file %s", path);
            $fatal(1);
        end
        line_number = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            if (line.len() == 0 || line.getc(0) == "#" || line.getc(0) == "\n")
                continue;
            status = $sscanf(line, "%s = %f", name, value);
            if (status != 2) begin
                $display("sonchaos_model: %s line %0d is not name = value", path, line_number);
                $fatal(1);
            end
            known = "";
            foreach (names[n])
                if (names[n] == name)
                    known = name;
            if (known == "") begin
                $display("sonchaos_model: %s line %0d: unknown parameter %s", path, line_number, name);
                $fatal(1);
            end
            values[name] = value;
        end
        $fclose(handle);

        bias_unit = take("bias_unit");
        bias_offset = take("bias_offset");
        tail_ratio = take("tail_ratio");
        chaos_kxy = take("chaos_kxy");
        chaos_lx = take("chaos_lx");
        chaos_kyz = take("chaos_kyz");
        chaos_ly = take("chaos_ly");
        chaos_kzx = take("chaos_kzx");
        chaos_kzy = take("chaos_kzy");
        chaos_kzz = take("chaos_kzz");
        chaos_ks = take("chaos_ks");
        chaos_sat_width = take("chaos_sat_width");
        sign_offset = take("sign_offset");
        sign_width = take("sign_width");
        sign_delay = take("sign_delay");
        steer_gain = take("steer_gain");
        steer_width = take("steer_width");
        steer_bias = take("steer_bias");
        steer_tail = take("steer_tail");
        mvib_charge = take("mvib_charge");
        mvib_delay = take("mvib_delay");
        ring_freq = take("ring_freq");
        ring_duty = take("ring_duty");
    endtask

    function automatic int open_output(input string option);
        string path;
        int handle;
        if (!$value$plusargs({option, "=%s"}, path)) begin
            $display("sonchaos_model: +%s=FILE is needed with its count", option);
            $fatal(1);
        end
        handle = $fopen(path, "w");
        if (handle == 0) begin
            $display("sonchaos_model: cannot write %s", path);
            $fatal(1);
        end
        return handle;
    endfunction

    initial begin
        string params_path;
        int code, start, bits_wanted, periods_wanted, counts_wanted, step_ps;
        int bits_file, periods_file, counts_file;
        int bits_done, periods_done, counts_done, block_fill;
        real i0, tail, ia, ib, ia_next, ib_next, current;
        real time_now, remaining, charge, wait_left, need, since_rise;
        real fast_phase, clock_phase, edge_phase;
        longint clock_edges, edge_cycle, first_cycle;
        int edges_in_read, count;
        bit slow, waiting, settled, bit_value, have_rise;
        int unsigned seed;

        if (!$value$plusargs("params=%s", params_path)) begin
            $display("sonchaos_model: +params=FILE is needed");
            $fatal(1);
        end
        read_params(params_path);
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 15) begin
            $display("sonchaos_model: +code=N with N from 0 to 15 is needed");
            $fatal(1);
        end
        if (!$value$plusargs("start=%d", start))
            start = 0;
        if (!$value$plusargs("step_ps=%d", step_ps))
            step_ps = 1000;
        if (!$value$plusargs("bits=%d", bits_wanted))
            bits_wanted = 0;
        if (!$value$plusargs("periods=%d", periods_wanted))
            periods_wanted = 0;
        if (!$value$plusargs("counts=%d", counts_wanted))
            counts_wanted = 0;
        if (bits_wanted > 0)
            bits_file = open_output("bits_out");
        if (periods_wanted > 0)
            periods_file = open_output("periods_out");
        if (counts_wanted > 0)
            counts_file = open_output("counts_out");
        if (bits_wanted + periods_wanted + counts_wanted == 0) begin
            $display("sonchaos_model: nothing asked for; give +bits, +periods or +counts");
            $fatal(1);
        end

        step = step_ps * 1e-12;
        lag = sign_delay;
        if (lag < 0.0 || lag > (HISTORY - 4) * step) begin
            $display("sonchaos_model: the sign delay %g s is negative or beyond the history length", lag);
            $fatal(1);
        end
        if (chaos_sat_width < 0 || steer_tail <= 0 || mvib_charge <= 0 || ring_freq <= 0 || ring_duty <= 0 || ring_duty >= 1) begin
            $display("sonchaos_model: chaos_sat_width must not be negative, steer_tail, mvib_charge and ring_freq positive, ring_duty within 0 to 1");
            $fatal(1);
        end

        // bias at the code
        i0 = bias_unit * (bias_offset + code);
        tail = tail_ratio * i0;
        steer_scale = $sqrt(tail / steer_tail);

        // start state from the start number, a fixed generator
        seed = 32'd12345 + 32'd2654435761 * start;
        seed = seed * 32'd1664525 + 32'd1013904223;
        x = 0.1 * ((seed >> 8) / 16777216.0 - 0.5);
        seed = seed * 32'd1664525 + 32'd1013904223;
        y = 0.05 * ((seed >> 8) / 16777216.0 - 0.5);
        seed = seed * 32'd1664525 + 32'd1013904223;
        z = 0.05 * ((seed >> 8) / 16777216.0 - 0.5);
        foreach (history[n])
            history[n] = x;
        newest = 0;
        sign_now = sign_stage(x);

        // multivibrator, ring and clock
        slow = 0;
        waiting = 0;
        charge = 0.0;
        wait_left = 0.0;
        fast_phase = 0.0;
        clock_phase = 0.0;
        clock_edges = 0;
        since_rise = 0.0;
        have_rise = 0;
        settled = 0;
        time_now = 0.0;
        bits_done = 0;
        periods_done = 0;
        counts_done = 0;
        block_fill = 0;
        edges_in_read = -1;
        first_cycle = 0;
        ia = 0.5 * tail * (1.0 + steering(x));
        ib = tail - ia;

        while (bits_done < bits_wanted || periods_done < periods_wanted || counts_done < counts_wanted) begin
            chaos_step();
            ia_next = 0.5 * tail * (1.0 + steering(x));
            ib_next = tail - ia_next;

            // the capacitor carries I0 and the chaos current of the discharging side, a while slow is high
            current = i0 + 0.5 * (slow ? ia + ia_next : ib + ib_next);
            remaining = step;
            while (remaining > 0.0) begin
                if (waiting) begin
                    if (wait_left > remaining) begin
                        wait_left -= remaining;
                        remaining = 0.0;
                    end else begin
                        remaining -= wait_left;
                        waiting = 0;
                        charge = 0.0;
                        slow = !slow;
                        current = i0 + 0.5 * (slow ? ia + ia_next : ib + ib_next);

                        // a rising edge of slow, `remaining` before the end of the step
                        if (slow && settled) begin
                            edge_phase = fast_phase + ring_freq * (step - remaining);
                            bit_value = (edge_phase - $floor(edge_phase)) < ring_duty;
                            edge_cycle = clock_edges + longint'($floor(clock_phase + (step - remaining) / CLOCK_PERIOD)) + 2;
                            if (have_rise && periods_done < periods_wanted) begin
                                $fwrite(periods_file, "%.9e\n", since_rise + step - remaining);
                                periods_done++;
                            end
                            if (bits_done < bits_wanted) begin
                                $fwrite(bits_file, "%0d", bit_value);
                                bits_done++;
                                block_fill++;
                                if (block_fill == BLOCK || bits_done == bits_wanted) begin
                                    $fwrite(bits_file, "\n");
                                    block_fill = 0;
                                end
                            end

                            // counter: from one synchronised rising edge over the next 16
                            if (counts_done < counts_wanted) begin
                                if (edges_in_read < 0) begin
                                    first_cycle = edge_cycle;
                                    edges_in_read = 0;
                                end else begin
                                    edges_in_read++;
                                    if (edges_in_read == 16) begin
                                        count = int'(edge_cycle - first_cycle);
                                        $fwrite(counts_file, "%0d\n", count > COUNT_LIMIT ? COUNT_LIMIT : count);
                                        counts_done++;
                                        edges_in_read = -1;
                                    end
                                end
                            end
                            have_rise = 1;
                            since_rise = -(step - remaining);
                        end
                    end
                end else begin
                    need = (threshold(current) - charge) / current;
                    if (need < 0.0)
                        need = 0.0;
                    if (need > remaining) begin
                        charge += current * remaining;
                        remaining = 0.0;
                    end else begin
                        remaining -= need;
                        charge = threshold(current);
                        waiting = 1;
                        wait_left = mvib_delay > 0.0 ? mvib_delay : 0.0;
                    end
                end
            end
            ia = ia_next;
            ib = ib_next;

            // fast phase and clock advance by increments, kept within one cycle
            fast_phase += ring_freq * step;
            fast_phase -= $floor(fast_phase);
            clock_phase += step / CLOCK_PERIOD;
            if (clock_phase >= 1.0) begin
                clock_edges += longint'($floor(clock_phase));
                clock_phase -= $floor(clock_phase);
            end
            since_rise += step;
            time_now += step;
            if (!settled && time_now >= SETTLE)
                settled = 1;
            if (settled && since_rise > 100e-6) begin
                $display("sonchaos_model: no rising edge of slow for 100 us");
                $fatal(1);
            end
        end

        if (bits_wanted > 0)
            $fclose(bits_file);
        if (periods_wanted > 0)
            $fclose(periods_file);
        if (counts_wanted > 0)
            $fclose(counts_file);
        $display("sonchaos_model: %0d bits, %0d periods, %0d counts in %g s of circuit time", bits_done, periods_done, counts_done, time_now);
        $finish;
    end

endmodule
