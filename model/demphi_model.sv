// ---------------------------------------------------------------------------
// demphi_model.sv   Real-number model of the Demphi output stage
// ---------------------------------------------------------------------------
// Each branch is a switch whose current follows a table against gate and
// drain voltage, driven by a gate waveform taken from the transistors over
// one carrier period, a drain capacitance against voltage and code, the pad,
// bond wire, feed coil and series resonator. The two tees and the
// compensation join the branches at the 50 ohm load. Every coil and
// capacitor of the board carries the series resistance of its Q at f0.
// States advance by symplectic Euler at STEPS points per period, except
// the drain, whose switch time constant is far shorter than a step and is
// therefore integrated exactly over each step.

module demphi_model;

    localparam int SHAPE = 128;            // gate points per period
    localparam int VOLTS = 11;             // drain capacitance points
    localparam int GATES  = 38;            // switch table, gate voltages
    localparam int DRAINS = 51;            // switch table, drain voltages
    localparam int STEPS = 256;            // time steps per carrier period
    localparam int SETTLE_PERIODS  = 30;
    localparam int MEASURE_PERIODS = 20;
    localparam real PI = 3.14159265358979;

    // ======================================================================
    // Parameters
    // ======================================================================

    real f0, vddpa, rload, q;
    real lf, l0, c0, lt, ct, cc, lc;        // board network
    real lb, rb, cpad;                      // pad and bond wire
    real vdiode, gdiode;                    // drain junction to substrate
    real t_start;                           // EN to settled limiter duty
    real gate_v   [0:SHAPE-1];              // switch gate in its own load, V
    real switch_vg_step, switch_vd_step;
    real switch_i [0:GATES-1][0:DRAINS-1];  // drain current, A
    real drain_v  [0:VOLTS-1];
    real drain_c  [0:1][0:15][0:VOLTS-1];   // branch, code, drain voltage
    bit  loaded = 0;
    integer dump = 0;                       // file for the last measured period

    // Resistances of the board parts at Q
    real rf, r0, rt, rct, rcc, rlc;

    // ======================================================================
    // States: branch A is 0, branch B is 1
    // ======================================================================

    real vd  [0:1];     // drain
    real i_f [0:1];     // feed coil, from VDDPA into the pin
    real i_0 [0:1];     // series resonator, pin to tee input
    real v_0 [0:1];     // series capacitor
    real i_1 [0:1];     // tee input coil
    real v_t [0:1];     // tee shunt capacitor
    real i_2 [0:1];     // tee output coil
    real v_cc;          // compensation capacitor on A
    real i_lc;          // compensation coil on B

    // Node voltages of the last step
    real v_pin [0:1];
    real v_in  [0:1];
    real v_mid [0:1];
    real v_out;

    // ======================================================================
    // Parameter file
    // ======================================================================

    task automatic read_table(input integer file, input string name, output real value);
        if ($fscanf(file, "%f", value) != 1)
            $fatal(1, "model parameters: %s lacks a value", name);
    endtask

    task automatic load(input string path);
        integer file, branch, code, k;
        string  name, comment;
        real    omega, value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
        f0 = 0; t_start = -1;
        for (k = 0; k < SHAPE; k++) gate_v[k] = -1e9;
        for (k = 0; k < GATES; k++) switch_i[k][0] = -1e9;
        for (branch = 0; branch < 2; branch++)
            for (code = 0; code < 16; code++) drain_c[branch][code][0] = -1;

        while ($fscanf(file, "%s", name) == 1) begin
            if      (name.substr(0, 0) == "#") k = $fgets(comment, file);
            else if (name == "f0")      read_table(file, name, f0);
            else if (name == "vddpa")   read_table(file, name, vddpa);
            else if (name == "rload")   read_table(file, name, rload);
            else if (name == "q")       read_table(file, name, q);
            else if (name == "lf")      read_table(file, name, lf);
            else if (name == "l0")      read_table(file, name, l0);
            else if (name == "c0")      read_table(file, name, c0);
            else if (name == "lt")      read_table(file, name, lt);
            else if (name == "ct")      read_table(file, name, ct);
            else if (name == "cc")      read_table(file, name, cc);
            else if (name == "lc")      read_table(file, name, lc);
            else if (name == "lb")      read_table(file, name, lb);
            else if (name == "rb")      read_table(file, name, rb);
            else if (name == "cpad")    read_table(file, name, cpad);
            else if (name == "vdiode")  read_table(file, name, vdiode);
            else if (name == "gdiode")  read_table(file, name, gdiode);
            else if (name == "t_start") read_table(file, name, t_start);
            else if (name == "switch_vg_step") read_table(file, name, switch_vg_step);
            else if (name == "switch_vd_step") read_table(file, name, switch_vd_step);
            else if (name == "gate_v")
                for (k = 0; k < SHAPE; k++) begin
                    read_table(file, name, value);
                    gate_v[k] = value;
                end
            else if (name == "switch_i") begin
                if ($fscanf(file, "%d", branch) != 1 || branch < 0 || branch >= GATES)
                    $fatal(1, "model parameters: switch_i needs a gate index");
                for (k = 0; k < DRAINS; k++) begin
                    read_table(file, name, value);
                    switch_i[branch][k] = value;
                end
            end
            else if (name == "drain_v")
                for (k = 0; k < VOLTS; k++) begin
                    read_table(file, name, value);
                    drain_v[k] = value;
                end
            else if (name == "drain_c") begin
                if ($fscanf(file, "%d %d", branch, code) != 2 || branch < 0 || branch > 1
                    || code < 0 || code > 15)
                    $fatal(1, "model parameters: drain_c needs a branch and a code");
                for (k = 0; k < VOLTS; k++) begin
                    read_table(file, name, value);
                    drain_c[branch][code][k] = value;
                end
            end
            else $fatal(1, "model parameters: unknown name %s in %s", name, path);
        end
        $fclose(file);

        if (!(f0 > 0) || !(t_start >= 0)) $fatal(1, "model parameters: f0 or t_start missing in %s", path);
        for (k = 0; k < SHAPE; k++)
            if (gate_v[k] < -1e8) $fatal(1, "model parameters: gate_v incomplete in %s", path);
        for (k = 0; k < GATES; k++)
            if (switch_i[k][0] < -1e8) $fatal(1, "model parameters: switch_i %0d missing in %s", k, path);
        if (!(switch_vg_step > 0) || !(switch_vd_step > 0))
            $fatal(1, "model parameters: switch table steps missing in %s", path);
        for (branch = 0; branch < 2; branch++)
            for (code = 0; code < 16; code++)
                if (drain_c[branch][code][0] < 0)
                    $fatal(1, "model parameters: drain_c %0d %0d missing in %s", branch, code, path);

        omega = 2 * PI * f0;
        rf  = omega * lf / q;
        r0  = omega * l0 / q + 1 / (q * omega * c0);
        rt  = omega * lt / q;
        rct = 1 / (q * omega * ct);
        rcc = 1 / (q * omega * cc);
        rlc = omega * lc / q;
        loaded = 1;
    endtask

    // ======================================================================
    // Branch elements
    // ======================================================================

    // Gate voltage at a fraction of the carrier period
    function automatic real gate(input real phase);
        real position, share;
        integer k;
        position = (phase - $floor(phase)) * SHAPE;
        k        = int'($floor(position)) % SHAPE;
        share    = position - $floor(position);
        return gate_v[k] + share * (gate_v[(k + 1) % SHAPE] - gate_v[k]);
    endfunction

    // Switch current and its slope against drain voltage, for vd >= 0
    task automatic channel_forward(input real vg, input real vd, output real current, output real slope);
        real x, y, sx, sy, low, high;
        integer i, j;
        x  = vg / switch_vg_step;
        y  = vd / switch_vd_step;
        if (x < 0) x = 0;
        if (x > GATES - 1.001) x = GATES - 1.001;
        if (y > DRAINS - 1.001) y = DRAINS - 1.001;
        i  = int'($floor(x));
        j  = int'($floor(y));
        sx = x - i;
        sy = y - j;
        low  = switch_i[i][j]   + sx * (switch_i[i+1][j]   - switch_i[i][j]);
        high = switch_i[i][j+1] + sx * (switch_i[i+1][j+1] - switch_i[i][j+1]);
        current = low + sy * (high - low);
        slope   = (high - low) / switch_vd_step;
    endtask

    // A drain below ground acts as the source, so the table is read with
    // the roles swapped.
    task automatic channel(input real vg, input real vd, output real current, output real slope);
        if (vd >= 0) channel_forward(vg, vd, current, slope);
        else begin
            channel_forward(vg - vd, -vd, current, slope);
            current = -current;
        end
        if (slope < 1e-6) slope = 1e-6;
    endtask

    // Incremental drain capacitance, bank included, plus the pad
    function automatic real capacitance(input integer branch, input integer code, input real v);
        integer k;
        real    share;
        if (v <= drain_v[0]) return drain_c[branch][code][0] + cpad;
        for (k = 1; k < VOLTS; k++)
            if (v <= drain_v[k]) begin
                share = (v - drain_v[k-1]) / (drain_v[k] - drain_v[k-1]);
                return drain_c[branch][code][k-1] + share * (drain_c[branch][code][k] - drain_c[branch][code][k-1])
                       + cpad;
            end
        return drain_c[branch][code][VOLTS-1] + cpad;
    endfunction

    // ======================================================================
    // One time step
    // ======================================================================

    task automatic step(input real t, input real dt, input real phi_deg, input integer code,
                        input bit driven);
        integer branch;
        real    a, k0, e, big_g, current, c, v_end, decay, vg, i_sw, g_sw;
        real    det, m11, m12, m21, m22, r1, r2;
        real    di_f [0:1];
        real    di_0 [0:1];
        real    di_1 [0:1];
        real    di_2 [0:1];
        real    di_lc;

        // Algebraic nodes
        v_out = rload * (i_2[0] + i_2[1]);
        v_in[0] = v_cc + rcc * (i_0[0] - i_1[0]);
        for (branch = 0; branch < 2; branch++)
            v_mid[branch] = v_t[branch] + rct * (i_1[branch] - i_2[branch]);

        // Pin of A: bond wire, feed and resonator meet with no capacitance
        a  = vd[0] - rb * (i_0[0] - i_f[0]);
        k0 = v_0[0] + r0 * i_0[0] + v_in[0];
        e  = vddpa - rf * i_f[0];
        v_pin[0] = (a / lb + k0 / l0 + e / lf) / (1 / lb + 1 / l0 + 1 / lf);

        // Pin and tee input of B: two such nodes, solved together
        a   = vd[1] - rb * (i_0[1] - i_f[1]);
        k0  = v_0[1] + r0 * i_0[1];
        e   = vddpa - rf * i_f[1];
        m11 = 1 / lb + 1 / l0 + 1 / lf;   m12 = -1 / l0;
        m21 = 1 / l0;                     m22 = -(1 / l0 + 1 / lc + 1 / lt);
        r1  = a / lb + k0 / l0 + e / lf;
        r2  = k0 / l0 - rlc * i_lc / lc - (rt * i_1[1] + v_mid[1]) / lt;
        det = m11 * m22 - m12 * m21;
        v_pin[1] = (r1 * m22 - m12 * r2) / det;
        v_in[1]  = (m11 * r2 - m21 * r1) / det;

        // Coil currents
        for (branch = 0; branch < 2; branch++) begin
            di_f[branch] = (vddpa - rf * i_f[branch] - v_pin[branch]) / lf;
            di_0[branch] = (v_pin[branch] - v_0[branch] - r0 * i_0[branch] - v_in[branch]) / l0;
            di_1[branch] = (v_in[branch] - rt * i_1[branch] - v_mid[branch]) / lt;
            di_2[branch] = (v_mid[branch] - rt * i_2[branch] - v_out) / lt;
        end
        di_lc = (v_in[1] - rlc * i_lc) / lc;
        for (branch = 0; branch < 2; branch++) begin
            i_f[branch] += dt * di_f[branch];
            i_0[branch] += dt * di_0[branch];
            i_1[branch] += dt * di_1[branch];
            i_2[branch] += dt * di_2[branch];
        end
        i_lc += dt * di_lc;

        // Capacitor voltages from the new currents
        for (branch = 0; branch < 2; branch++) begin
            v_0[branch] += dt * i_0[branch] / c0;
            v_t[branch] += dt * (i_1[branch] - i_2[branch]) / ct;
        end
        v_cc += dt * (i_0[0] - i_1[0]) / cc;

        // Drains, exact over the step for the switch linearised at its start
        for (branch = 0; branch < 2; branch++) begin
            vg = driven ? gate(f0 * t + (branch == 0 ? phi_deg : -phi_deg) / 360.0) : 0.0;
            channel(vg, vd[branch], i_sw, g_sw);
            current = -(i_0[branch] - i_f[branch]) - (i_sw - g_sw * vd[branch]);
            big_g   = g_sw;
            if (vd[branch] < -vdiode) begin
                big_g   += gdiode;
                current -= gdiode * vdiode;
            end
            c = capacitance(branch, code, vd[branch]);
            v_end = current / big_g;
            decay = $exp(-big_g * dt / c);
            vd[branch] = v_end + (vd[branch] - v_end) * decay;
        end
    endtask

    // ======================================================================
    // Runs
    // ======================================================================

    task automatic rest;
        integer branch;
        for (branch = 0; branch < 2; branch++) begin
            vd[branch] = vddpa;  v_0[branch] = vddpa;
            i_f[branch] = 0;     i_0[branch] = 0;  i_1[branch] = 0;  i_2[branch] = 0;
            v_t[branch] = 0;
        end
        v_cc = 0;
        i_lc = 0;
    endtask

    // ======================================================================
    // Power meter: fundamental into the load and drain supply power
    // ======================================================================

    real meter_cos, meter_sin, meter_feed;
    integer meter_count;

    task automatic meter_clear;
        meter_cos = 0; meter_sin = 0; meter_feed = 0; meter_count = 0;
    endtask

    // One sample at point n of STEPS in the carrier period
    task automatic meter_add(input real load_v, input real feed_a, input integer n);
        real angle;
        angle        = 2 * PI * n / STEPS;
        meter_cos   += load_v * $cos(angle);
        meter_sin   += load_v * $sin(angle);
        meter_feed  += feed_a;
        meter_count += 1;
    endtask

    // Fundamental amplitude of the load voltage over whole periods
    function automatic real meter_amplitude;
        if (meter_count == 0 || meter_count % STEPS != 0)
            $fatal(1, "model: the power meter holds %0d samples, not whole periods", meter_count);
        return 2.0 * $sqrt(meter_cos * meter_cos + meter_sin * meter_sin) / meter_count;
    endfunction

    task automatic meter_read(output real pout_w, output real pdc_w);
        real amplitude;
        amplitude = meter_amplitude();
        pout_w = amplitude * amplitude / (2 * rload);
        pdc_w  = vddpa * meter_feed / meter_count;
        if (!(pdc_w > 0)) $fatal(1, "model: the drain supply delivers %g W", pdc_w);
    endtask

    // Settled output and drain supply power at phi and code
    task automatic steady(input real phi_deg, input integer code, output real pout_w, output real pdc_w);
        integer n, total;
        real    dt, t;

        if (!loaded) $fatal(1, "model: steady() before load()");
        dt    = 1.0 / (f0 * STEPS);
        total = (SETTLE_PERIODS + MEASURE_PERIODS) * STEPS;
        rest();
        meter_clear();
        for (n = 0; n < total; n++) begin
            t = n * dt;
            step(t, dt, phi_deg, code, 1);
            if (n >= SETTLE_PERIODS * STEPS) meter_add(v_out, i_f[0] + i_f[1], n % STEPS);
            if (dump && n >= total - STEPS)
                $fdisplay(dump, "%0.6e %0.6e %0.6e %0.6e %0.6e %0.6e", t, vd[0], vd[1], v_out, i_f[0], i_0[0]);
        end
        meter_read(pout_w, pdc_w);
    endtask

    // Output amplitude of each period after EN, and the time to within 1 dB
    // of the last period. The switch starts once the limiter duty has settled.
    task automatic wake(input real phi_deg, input integer code, input integer periods,
                        input integer trace, output real t_wake_s);
        integer n, period, first_period;
        real    dt, t, change_db;
        real    amplitude [];

        if (!loaded) $fatal(1, "model: wake() before load()");
        dt = 1.0 / (f0 * STEPS);
        amplitude = new[periods];
        rest();
        for (period = 0; period < periods; period++) begin
            meter_clear();
            for (n = 0; n < STEPS; n++) begin
                t = (period * STEPS + n) * dt;
                step(t, dt, phi_deg, code, t >= t_start);
                meter_add(v_out, i_f[0] + i_f[1], n);
            end
            amplitude[period] = meter_amplitude();
            if (trace) $fdisplay(trace, "%0.6e %0.6e", (period + 1) / f0, amplitude[period]);
        end

        first_period = 0;
        for (period = 0; period < periods; period++) begin
            change_db = 20 * $log10(amplitude[period] / amplitude[periods - 1]);
            if (!(amplitude[period] > 0) || change_db > 1.0 || change_db < -1.0)
                first_period = period + 1;
        end
        t_wake_s = first_period / f0;
    endtask

endmodule
