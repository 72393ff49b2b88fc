// ----------------------------------------------------------------------------
// davgate.sv    real-number cycle model of the davgate macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module davgate (
    input  logic       CLK,
    input  logic       EN,
    input  logic       TEST,
    input  logic [2:0] GAIN,
    output logic       DEC,
    output logic       OVP,
    output logic [2:0] PUMP_EN,
    output logic       BLEED_EN
);

    // ------------------------------------------------------------------------
    // Fixed facts of the circuit and the bench
    // ------------------------------------------------------------------------

    localparam real BENCH_BIAS_C_F = 100e-12;
    localparam int  RL1_UNITS      = 120;
    localparam int  START_WINDOW   = 10;

    // bench APD pair
    localparam real APD_IS         = 1e-14;
    localparam real APD_N          = 1.0;
    localparam real APD_RS_OHM     = 10.0;
    localparam real APD_LEAK_OHM   = 1e9;
    localparam real KNEE_V         = 7.9;
    localparam real KNEE_OHM       = 15e3;
    localparam real BREAK_V        = 9.6;
    localparam real BREAK_OHM      = 200.0;
    localparam real APD_TC_V_PER_K = 5e-3;

    // ngspice's diode temperature law and constants
    localparam real DIODE_EG       = 1.11;
    localparam real DIODE_XTI      = 3.0;
    localparam real TNOM_K         = 300.15;
    localparam real BOLTZMANN      = 1.38064852e-23;
    localparam real CHARGE         = 1.6021766208e-19;

    // solvers
    localparam int  DIODE_ITERATIONS = 100;
    localparam int  NODE_ITERATIONS  = 50;
    localparam real NODE_TOLERANCE_V = 1e-9;
    localparam real NODE_LIMIT_V     = 0.5;

    // RL2 tap of each gain code
    function automatic int tap_units(input logic [2:0] code);
        case (code)
            3'd0:    return 12;
            3'd1:    return 10;
            3'd2:    return 8;
            3'd3:    return 6;
            3'd4:    return 5;
            3'd5:    return 4;
            3'd6:    return 3;
            default: return 2;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    localparam int PARAMETERS = 33;

    string names  [0:PARAMETERS-1];
    real   values [0:PARAMETERS-1];
    bit    seen   [0:PARAMETERS-1];

    real temp_c, vdd_v, vdd3_v;
    real pump_open_v, pump_rout_ohm, pump_off_a;
    real cmp_trip_v, cmp_kick_v1_v, cmp_kick_v2_v;
    real ladder_rl1_ohm, ladder_a2_c_f, a2_tau_s;
    real ladder_sense_ohm [0:7];
    real ladder_a2_ohm    [0:7];
    real bleed_a, bleed_off_a;
    real ovp_trip_v, ovp_div_ohm;
    real bias_c_f;

    function automatic int name_index(input string name);
        for (int i = 0; i < PARAMETERS; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[name_index(name)];
    endfunction

    task automatic require_positive(input string name, input real value, input bit zero_allowed);
        if (value < 0.0 || (value == 0.0 && !zero_allowed))
            $fatal(1, "error: parameter %0s = %g is out of range", name, value);
    endtask

    task automatic read_parameters(input string path);
        string line, text, name, equals, field, extra;
        real   value;
        int    fd, count, index, number, cut;

        names = '{"temp_c", "vdd_v", "vdd3_v", "pump_open_v", "pump_rout_ohm", "pump_off_a",
                  "cmp_trip_v", "cmp_kick_v1_v", "cmp_kick_v2_v", "ladder_rl1_ohm",
                  "ladder_sense_ohm_0", "ladder_sense_ohm_1", "ladder_sense_ohm_2",
                  "ladder_sense_ohm_3", "ladder_sense_ohm_4", "ladder_sense_ohm_5",
                  "ladder_sense_ohm_6", "ladder_sense_ohm_7",
                  "ladder_a2_ohm_0", "ladder_a2_ohm_1", "ladder_a2_ohm_2", "ladder_a2_ohm_3",
                  "ladder_a2_ohm_4", "ladder_a2_ohm_5", "ladder_a2_ohm_6", "ladder_a2_ohm_7",
                  "ladder_a2_c_f", "a2_tau_s", "bleed_a", "bleed_off_a",
                  "ovp_trip_v", "ovp_div_ohm", "bias_c_f"};
        for (int i = 0; i < PARAMETERS; i++)
            seen[i] = 1'b0;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "error: cannot open parameter file %0s", path);

        number = 0;
        while ($fgets(line, fd)) begin
            number++;

            // comment
            for (cut = 0; cut < line.len(); cut++)
                if (line[cut] == "#")
                    break;
            text = line.substr(0, cut - 1);

            count = $sscanf(text, "%s %s %s %s", name, equals, field, extra);
            if (count <= 0)
                continue;
            if (count != 3 || equals != "=")
                $fatal(1, "error: %0s line %0d is not 'name = value'", path, number);
            if ($sscanf(field, "%g%s", value, extra) != 1 || value != value
                    || value > 1e300 || value < -1e300)
                $fatal(1, "error: %0s line %0d: %0s is not a number", path, number, field);

            index = name_index(name);
            if (index < 0)
                $fatal(1, "error: %0s line %0d: unknown parameter %0s", path, number, name);
            if (seen[index])
                $fatal(1, "error: %0s line %0d: %0s is given twice", path, number, name);
            values[index] = value;
            seen[index]   = 1'b1;
        end
        $fclose(fd);

        for (int i = 0; i < PARAMETERS; i++)
            if (!seen[i])
                $fatal(1, "error: %0s lacks parameter %0s", path, names[i]);

        temp_c         = value_of("temp_c");
        vdd3_v         = value_of("vdd3_v");
        pump_open_v    = value_of("pump_open_v");
        pump_rout_ohm  = value_of("pump_rout_ohm");
        pump_off_a     = value_of("pump_off_a");
        cmp_trip_v     = value_of("cmp_trip_v");
        cmp_kick_v1_v  = value_of("cmp_kick_v1_v");
        cmp_kick_v2_v  = value_of("cmp_kick_v2_v");
        ladder_rl1_ohm = value_of("ladder_rl1_ohm");
        ladder_a2_c_f  = value_of("ladder_a2_c_f");
        bleed_a        = value_of("bleed_a");
        bleed_off_a    = value_of("bleed_off_a");
        ovp_trip_v     = value_of("ovp_trip_v");
        ovp_div_ohm    = value_of("ovp_div_ohm");
        bias_c_f       = value_of("bias_c_f");

        // vdd_v and a2_tau_s are checked but unused, as the pole comes from R and C
        vdd_v          = value_of("vdd_v");
        a2_tau_s       = value_of("a2_tau_s");

        for (int code = 0; code < 8; code++) begin
            ladder_sense_ohm[code] = values[name_index($sformatf("ladder_sense_ohm_%0d", code))];
            ladder_a2_ohm[code]    = values[name_index($sformatf("ladder_a2_ohm_%0d", code))];
            require_positive($sformatf("ladder_sense_ohm_%0d", code), ladder_sense_ohm[code], 0);
            require_positive($sformatf("ladder_a2_ohm_%0d", code), ladder_a2_ohm[code], 0);
        end

        require_positive("vdd3_v", vdd3_v, 0);
        require_positive("pump_rout_ohm", pump_rout_ohm, 0);
        require_positive("ladder_rl1_ohm", ladder_rl1_ohm, 0);
        require_positive("ovp_div_ohm", ovp_div_ohm, 0);
        require_positive("ladder_a2_c_f", ladder_a2_c_f, 1);
        require_positive("bias_c_f", bias_c_f, 1);
        if (temp_c < -273.0)
            $fatal(1, "error: parameter temp_c = %g is out of range", temp_c);
    endtask

    // ------------------------------------------------------------------------
    // APD pair
    // ------------------------------------------------------------------------

    real photo_a       = 1e-6;
    real apd_c_f       = 1e-12;
    real apd_shift_v   = 0.0;
    real thermal_v;
    real saturation_a;

    // ngspice scales the diode's is from TNOM = 27 C, so the bench's
    // junctions carry 0.74 times is at 25 C and about 1800 times at 85 C.
    task automatic set_temperature();
        real kelvin;
        kelvin       = temp_c + 273.15;
        thermal_v    = BOLTZMANN * kelvin / CHARGE;
        saturation_a = APD_IS * $pow(kelvin / TNOM_K, DIODE_XTI / APD_N)
                       * $exp((kelvin / TNOM_K - 1.0) * DIODE_EG / (APD_N * thermal_v));
    endtask

    // Diode in series with ohms, across volts (less any branch source).
    // Newton on the junction voltage starts above the root, and the residual
    // is convex, so it comes down without overshoot.
    task automatic diode_branch(input real volts, input real ohms,
                                output real current, output real slope);
        real vte, junction, low, high, residual, step, grown;
        bit  converged;

        vte  = APD_N * thermal_v;
        low  = (volts < 0.0) ? volts : 0.0;
        high = (volts > 0.0) ? volts : 0.0;
        if (volts > 0.0)
            junction = vte * $ln(1.0 + volts / (ohms * saturation_a));
        else
            junction = 0.0;
        if (junction > high)
            junction = high;

        converged = 1'b0;
        for (int i = 0; i < DIODE_ITERATIONS && !converged; i++) begin
            grown    = saturation_a * $exp(junction / vte);
            residual = junction + ohms * (grown - saturation_a) - volts;
            step     = residual / (1.0 + ohms * grown / vte);
            junction = junction - step;
            if (junction < low)
                junction = low;
            converged = (step < 0.0 ? -step : step) <= 1e-15 + 1e-12 * (junction < 0.0 ? -junction : junction);
        end
        if (!converged)
            $fatal(1, "error: diode branch at %g V did not converge", volts);

        grown   = saturation_a * $exp(junction / vte);
        current = grown - saturation_a;
        slope   = (grown > 0.0) ? 1.0 / (ohms + vte / grown) : 0.0;
    endtask

    // Current from cathode to anode at volts across, and its slope
    task automatic apd_current(input real volts, output real current, output real slope);
        real branch, branch_slope, knee, breakdown;

        knee      = KNEE_V + apd_shift_v + APD_TC_V_PER_K * (temp_c - 25.0);
        breakdown = BREAK_V + apd_shift_v + APD_TC_V_PER_K * (temp_c - 25.0);

        current = photo_a + volts / APD_LEAK_OHM;
        slope   = 1.0 / APD_LEAK_OHM;

        diode_branch(-volts, APD_RS_OHM, branch, branch_slope);
        current = current - branch;
        slope   = slope + branch_slope;

        diode_branch(volts - knee, KNEE_OHM + APD_RS_OHM, branch, branch_slope);
        current = current + branch;
        slope   = slope + branch_slope;

        diode_branch(volts - breakdown, BREAK_OHM + APD_RS_OHM, branch, branch_slope);
        current = current + branch;
        slope   = slope + branch_slope;
    endtask

    // ------------------------------------------------------------------------
    // Analog state
    // ------------------------------------------------------------------------

    real bias_v, a2_v, v1_v, v2_v, apd1_a, apd2_a;
    real last_ns;
    int  substeps;
    int  units_running;

    // VDD3 and the light hold still for a whole run, so A1 is solved once as
    // a DC point.
    task automatic solve_a1();
        real current, slope, residual, step;
        bit  converged;

        v1_v      = 0.0;
        converged = 1'b0;
        for (int i = 0; i < NODE_ITERATIONS && !converged; i++) begin
            apd_current(vdd3_v - v1_v, current, slope);
            residual  = v1_v - ladder_rl1_ohm * current;
            step      = residual / (1.0 + ladder_rl1_ohm * slope);
            v1_v      = v1_v - step;
            converged = (step < 0.0 ? -step : step) < NODE_TOLERANCE_V;
        end
        if (!converged)
            $fatal(1, "error: A1 did not converge");
        apd_current(vdd3_v - v1_v, apd1_a, slope);
    endtask

    // A2 at DC for the present bias
    task automatic solve_a2();
        real current, slope, residual, step, resistance;
        bit  converged;

        resistance = ladder_a2_ohm[GAIN];
        a2_v       = 0.0;
        converged  = 1'b0;
        for (int i = 0; i < NODE_ITERATIONS && !converged; i++) begin
            apd_current(bias_v - a2_v, current, slope);
            residual  = a2_v - resistance * current;
            step      = residual / (1.0 + resistance * slope);
            if (step > NODE_LIMIT_V)
                step = NODE_LIMIT_V;
            if (step < -NODE_LIMIT_V)
                step = -NODE_LIMIT_V;
            a2_v      = a2_v - step;
            converged = (step < 0.0 ? -step : step) < NODE_TOLERANCE_V;
        end
        if (!converged)
            $fatal(1, "error: A2 did not converge at BIAS = %g V", bias_v);
        apd2_a = current;
        v2_v   = a2_v * ladder_sense_ohm[GAIN] / ladder_a2_ohm[GAIN];
    endtask

    // ------------------------------------------------------------------------
    // Trace of the run
    // ------------------------------------------------------------------------

    real trace_time [];
    real trace_bias [];
    real trace_apd1 [];
    real trace_apd2 [];
    int  trace_count;

    real cycle_start [];
    real cycle_apd1  [];
    real cycle_apd2  [];
    int  cycle_count;
    real charge_apd1, charge_apd2;
    real enable_ns;

    task automatic record(input real time_s);
        if (trace_count >= trace_time.size())
            $fatal(1, "error: trace is full at %g s", time_s);
        trace_time[trace_count] = time_s;
        trace_bias[trace_count] = bias_v;
        trace_apd1[trace_count] = apd1_a;
        trace_apd2[trace_count] = apd2_a;
        trace_count++;
    endtask

    task automatic start(input real photo, input real capacitance, input real shift,
                         input real bias_start, input int steps, input int cycles);
        photo_a     = photo;
        apd_c_f     = capacitance;
        apd_shift_v = shift;
        substeps    = steps;
        set_temperature();

        bias_v = bias_start;
        solve_a1();
        solve_a2();

        trace_time  = new[2 * substeps * (cycles + 2) + 1];
        trace_bias  = new[trace_time.size()];
        trace_apd1  = new[trace_time.size()];
        trace_apd2  = new[trace_time.size()];
        cycle_start = new[cycles + 2];
        cycle_apd1  = new[cycles + 2];
        cycle_apd2  = new[cycles + 2];
        trace_count = 0;
        cycle_count = 0;
        charge_apd1 = 0.0;
        charge_apd2 = 0.0;
        enable_ns   = -1.0;

        last_ns       = $realtime;
        units_running = 0;
        DEC           = 1'b0;
        OVP           = 1'b0;
        record(last_ns * 1e-9);
    endtask

    // ------------------------------------------------------------------------
    // Integration of BIAS and A2
    // ------------------------------------------------------------------------

    // Backward Euler over the time since the last edge, in a fixed number of
    // sub-steps. A running chain delivers its whole cycle's charge in the
    // CLK-high half, so its conductance there is twice the unit's mean.
    task automatic advance(input int units);
        real h, bias_old, a2_old, across_old, across, g_pump, g_a2, g_div, c_bias, source;
        real current, slope, f_bias, f_a2, j11, j12, j21, j22, det, d_bias, d_a2;
        real now_s, start_s;
        bit  converged;

        start_s = last_ns * 1e-9;
        h       = ($realtime - last_ns) * 1e-9 / substeps;
        last_ns = $realtime;
        if (h <= 0.0)
            return;

        g_pump = 2.0 * units / pump_rout_ohm;
        g_a2   = 1.0 / ladder_a2_ohm[GAIN];
        g_div  = 1.0 / ovp_div_ohm;
        c_bias = BENCH_BIAS_C_F + bias_c_f;
        source = pump_off_a - ((BLEED_EN === 1'b1) ? bleed_a : bleed_off_a);

        for (int n = 1; n <= substeps; n++) begin
            bias_old   = bias_v;
            a2_old     = a2_v;
            across_old = bias_old - a2_old;

            converged = 1'b0;
            for (int i = 0; i < NODE_ITERATIONS && !converged; i++) begin
                across = bias_v - a2_v;
                apd_current(across, current, slope);

                f_bias = c_bias * (bias_v - bias_old) / h + apd_c_f * (across - across_old) / h
                         + current + g_div * bias_v - g_pump * (pump_open_v - bias_v) - source;
                f_a2   = ladder_a2_c_f * (a2_v - a2_old) / h + g_a2 * a2_v
                         - current - apd_c_f * (across - across_old) / h;

                j11 = (c_bias + apd_c_f) / h + slope + g_div + g_pump;
                j12 = -apd_c_f / h - slope;
                j21 = -apd_c_f / h - slope;
                j22 = (ladder_a2_c_f + apd_c_f) / h + g_a2 + slope;
                det = j11 * j22 - j12 * j21;

                d_bias = (f_bias * j22 - f_a2 * j12) / det;
                d_a2   = (j11 * f_a2 - j21 * f_bias) / det;
                if (d_bias >  NODE_LIMIT_V) d_bias =  NODE_LIMIT_V;
                if (d_bias < -NODE_LIMIT_V) d_bias = -NODE_LIMIT_V;
                if (d_a2   >  NODE_LIMIT_V) d_a2   =  NODE_LIMIT_V;
                if (d_a2   < -NODE_LIMIT_V) d_a2   = -NODE_LIMIT_V;
                bias_v = bias_v - d_bias;
                a2_v   = a2_v - d_a2;

                converged = (d_bias < 0.0 ? -d_bias : d_bias) < NODE_TOLERANCE_V
                            && (d_a2 < 0.0 ? -d_a2 : d_a2) < NODE_TOLERANCE_V;
            end
            if (!converged)
                $fatal(1, "error: BIAS and A2 did not converge at %g s", start_s + n * h);

            across = bias_v - a2_v;
            apd_current(across, current, slope);
            apd2_a = current + apd_c_f * (across - across_old) / h;
            v2_v   = a2_v * ladder_sense_ohm[GAIN] / ladder_a2_ohm[GAIN];

            charge_apd1 += apd1_a * h;
            charge_apd2 += apd2_a * h;
            now_s = start_s + n * h;
            record(now_s);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clocked behaviour
    // ------------------------------------------------------------------------

    always @(posedge EN)
        if (enable_ns < 0.0)
            enable_ns = $realtime;

    // Low half ends, comparator and ovp decide, enables latch for this cycle
    always @(posedge CLK) begin
        advance(0);

        // cycle k runs from rising edge k to k + 1
        if (cycle_count >= 1) begin
            cycle_apd1[cycle_count] = charge_apd1;
            cycle_apd2[cycle_count] = charge_apd2;
        end
        cycle_count++;
        cycle_start[cycle_count] = $realtime * 1e-9;
        charge_apd1 = 0.0;
        charge_apd2 = 0.0;

        // The kickback leaves each sense node displaced from its DC level at
        // the decision, most of all V1 behind RL1 and APD1's capacitance.
        DEC = (v1_v + cmp_kick_v1_v) - (v2_v + cmp_kick_v2_v) > cmp_trip_v;
        OVP = bias_v > ovp_trip_v;

        // loop_ctrl's outputs are unknown until its first falling edge with EN low
        if (^PUMP_EN === 1'bx)
            units_running = 0;
        else
            units_running = PUMP_EN[0] + 2 * PUMP_EN[1] + 4 * PUMP_EN[2];
    end

    // High half ends with the transfer of the running chains
    always @(negedge CLK)
        advance(units_running);

    // Time up to now, with the state of the half cycle in progress
    task automatic settle();
        advance(CLK ? units_running : 0);
    endtask

    // ------------------------------------------------------------------------
    // Control logic
    // ------------------------------------------------------------------------

    loop_ctrl control (
        .CLK      (CLK),
        .EN       (EN),
        .TEST     (TEST),
        .DEC      (DEC),
        .OVP      (OVP),
        .PUMP_EN  (PUMP_EN),
        .BLEED_EN (BLEED_EN)
    );

    // ------------------------------------------------------------------------
    // Figures
    // ------------------------------------------------------------------------

    // Means are time-weighted over [stop - window, stop] by the trapezoid
    // rule on the trace, and the gain is mean I(A2) over mean I(A1).
    task automatic figures(input real window_s, input real band_pct,
                           output real gain, output real gain_err_pct, output real ripple_mv,
                           output real bias_mean_v, output real start_us);
        real stop_s, first_s, target, area_apd1, area_apd2, bias_sum, bias_max, bias_min;
        real window_apd1, window_apd2, cycle_err;
        int  first, samples;

        stop_s = trace_time[trace_count - 1];
        first_s = stop_s - window_s;
        if (first_s < trace_time[0])
            $fatal(1, "error: the averaging window is longer than the run");

        area_apd1 = 0.0;
        area_apd2 = 0.0;
        bias_sum  = 0.0;
        bias_max  = -1e30;
        bias_min  = 1e30;
        samples   = 0;
        first     = -1;
        for (int i = 0; i < trace_count; i++) begin
            if (trace_time[i] < first_s - 1e-15)
                continue;
            if (first >= 0) begin
                area_apd1 += 0.5 * (trace_apd1[i] + trace_apd1[i - 1]) * (trace_time[i] - trace_time[i - 1]);
                area_apd2 += 0.5 * (trace_apd2[i] + trace_apd2[i - 1]) * (trace_time[i] - trace_time[i - 1]);
            end else begin
                first = i;
            end
            bias_sum += trace_bias[i];
            if (trace_bias[i] > bias_max) bias_max = trace_bias[i];
            if (trace_bias[i] < bias_min) bias_min = trace_bias[i];
            samples++;
        end
        if (samples < 3 || area_apd1 <= 0.0)
            $fatal(1, "error: no APD1 current in the averaging window");

        target       = 1.0 * RL1_UNITS / tap_units(GAIN);
        gain         = area_apd2 / area_apd1;
        gain_err_pct = 100.0 * (gain / target - 1.0);
        ripple_mv    = 1e3 * (bias_max - bias_min);
        bias_mean_v  = bias_sum / samples;

        // Start-up: first cycle after EN from which the gain over every
        // later window of START_WINDOW cycles stays in the band. A window
        // spans about two limit cycles, whose single cycles swing by up to
        // 3 % at M = 40.
        if (enable_ns < 0.0)
            $fatal(1, "error: EN never rose");
        start_us = -1.0;
        for (int k = cycle_count - START_WINDOW; k >= 1; k--) begin
            if (cycle_start[k] < enable_ns * 1e-9)
                break;
            window_apd1 = 0.0;
            window_apd2 = 0.0;
            for (int j = k; j < k + START_WINDOW; j++) begin
                window_apd1 += cycle_apd1[j];
                window_apd2 += cycle_apd2[j];
            end
            cycle_err = 100.0 * (window_apd2 / window_apd1 / target - 1.0);
            if (cycle_err > band_pct || cycle_err < -band_pct)
                break;
            start_us = (cycle_start[k] - enable_ns * 1e-9) * 1e6;
        end
    endtask

endmodule
