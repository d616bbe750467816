`timescale 1ns / 1ps

// x1[n+1] = x1[n] + 0.2 (u[n] - v[n]) vref
// x2[n+1] = x2[n] + 0.2 x1[n] - 0.08 v[n] vref
// v[n] = sgn x2[n]
// in differential volts, with u in units of vref
module dsm_model (
    input  logic clk,
    input  real  u,
    output logic d
);
    localparam int max_points = 256;
    localparam int grid_points = 4096;
    localparam real grid_span = 8.0;
    localparam int max_poles = 24;
    localparam real pi = 3.141592653589793;
    localparam real boltzmann = 1.380649e-23;

    // parameters
    real vref, period, nonoverlap, temperature;
    real cs1, ci1, cs2, cd2, ci2;
    real beta [1:2];
    real tau [1:2];
    real slew [1:2];
    real offset [1:2];
    real white [1:2];
    real flicker [1:2];
    real comparator_offset, comparator_hysteresis;
    int points [1:2];
    real swing [0:2 * max_points - 1];
    real gain [0:2 * max_points - 1];

    // parameter file: every scalar once, and each ota's table with exactly its points
    localparam int scalar_count = 25;
    real scalar_value [0:scalar_count - 1];
    bit scalar_seen [0:scalar_count - 1];
    bit swing_seen [0:2 * max_points - 1];
    bit gain_seen [0:2 * max_points - 1];

    function automatic string scalar_name(input int index);
        case (index)
            0: return "vref";
            1: return "period";
            2: return "nonoverlap";
            3: return "temperature";
            4: return "cs1";
            5: return "ci1";
            6: return "cs2";
            7: return "cd2";
            8: return "ci2";
            9: return "comparator_offset";
            10: return "comparator_hysteresis";
            11: return "ota1_beta";
            12: return "ota1_tau";
            13: return "ota1_slew";
            14: return "ota1_offset";
            15: return "ota1_white";
            16: return "ota1_flicker";
            17: return "ota1_points";
            18: return "ota2_beta";
            19: return "ota2_tau";
            20: return "ota2_slew";
            21: return "ota2_offset";
            22: return "ota2_white";
            23: return "ota2_flicker";
            24: return "ota2_points";
            default: return "";
        endcase
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic bit is_comment(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (!is_space(line[i])) return line[i] == "#" || line[i] == "*";
        end
        return 1;
    endfunction

    function automatic bit is_whole(input string text);
        if (text.len() == 0 || text.len() > 6) return 0;
        for (int i = 0; i < text.len(); i++) begin
            if (text[i] < "0" || text[i] > "9") return 0;
        end
        return 1;
    endfunction

    task automatic read_params(input string path);
        int handle, status, row, index, integrator, equals, slot;
        string line, name, rest, kind, number;
        real value;

        for (index = 0; index < scalar_count; index++) scalar_seen[index] = 0;
        for (index = 0; index < 2 * max_points; index++) begin
            swing_seen[index] = 0;
            gain_seen[index] = 0;
        end

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "dsm_model: cannot read parameter file %s", path);
        row = 0;
        while (!$feof(handle)) begin
            line = "";
            status = $fgets(line, handle);
            if (status == 0) break;
            row++;
            if (is_comment(line)) continue;
            equals = -1;
            for (index = 0; index < line.len(); index++) begin
                if (line[index] == "=") begin
                    equals = index;
                    break;
                end
            end
            if (equals < 1 || $sscanf(line.substr(0, equals - 1), "%s%s", name, rest) != 1 ||
                $sscanf(line.substr(equals + 1, line.len() - 1), "%f%s", value, rest) != 1)
                $fatal(1, "dsm_model: line %0d of %s is not 'name = number'", row, path);

            slot = -1;
            for (index = 0; index < scalar_count; index++) begin
                if (name == scalar_name(index)) slot = index;
            end
            if (slot >= 0) begin
                if (scalar_seen[slot]) $fatal(1, "dsm_model: %s given twice in %s", name, path);
                scalar_seen[slot] = 1;
                scalar_value[slot] = value;
                continue;
            end

            // table entries ota1_swing_K, ota1_gain_K, ota2_...
            if (name.len() < 7 || (name.substr(0, 4) != "ota1_" && name.substr(0, 4) != "ota2_"))
                $fatal(1, "dsm_model: unknown parameter %s in %s", name, path);
            integrator = name[3] == "1" ? 1 : 2;
            kind = name.substr(5, name.len() - 1);
            if (kind.len() > 6 && kind.substr(0, 5) == "swing_" && is_whole(kind.substr(6, kind.len() - 1))) begin
                number = kind.substr(6, kind.len() - 1);
                index = number.atoi();
                if (index >= max_points) $fatal(1, "dsm_model: %s in %s lies beyond %0d points", name, path, max_points);
                slot = (integrator - 1) * max_points + index;
                if (swing_seen[slot]) $fatal(1, "dsm_model: %s given twice in %s", name, path);
                swing_seen[slot] = 1;
                swing[slot] = value;
            end else if (kind.len() > 5 && kind.substr(0, 4) == "gain_" && is_whole(kind.substr(5, kind.len() - 1))) begin
                number = kind.substr(5, kind.len() - 1);
                index = number.atoi();
                if (index >= max_points) $fatal(1, "dsm_model: %s in %s lies beyond %0d points", name, path, max_points);
                slot = (integrator - 1) * max_points + index;
                if (gain_seen[slot]) $fatal(1, "dsm_model: %s given twice in %s", name, path);
                gain_seen[slot] = 1;
                gain[slot] = value;
            end else begin
                $fatal(1, "dsm_model: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(handle);

        for (index = 0; index < scalar_count; index++) begin
            if (!scalar_seen[index]) $fatal(1, "dsm_model: %s lacks %s", path, scalar_name(index));
        end
        vref = scalar_value[0];
        period = scalar_value[1];
        nonoverlap = scalar_value[2];
        temperature = scalar_value[3];
        cs1 = scalar_value[4];
        ci1 = scalar_value[5];
        cs2 = scalar_value[6];
        cd2 = scalar_value[7];
        ci2 = scalar_value[8];
        comparator_offset = scalar_value[9];
        comparator_hysteresis = scalar_value[10];
        for (integrator = 1; integrator <= 2; integrator++) begin
            slot = 11 + 7 * (integrator - 1);
            beta[integrator] = scalar_value[slot];
            tau[integrator] = scalar_value[slot + 1];
            slew[integrator] = scalar_value[slot + 2];
            offset[integrator] = scalar_value[slot + 3];
            white[integrator] = scalar_value[slot + 4];
            flicker[integrator] = scalar_value[slot + 5];
            value = scalar_value[slot + 6];
            if (value != $rtoi(value) || value < 2 || value > max_points)
                $fatal(1, "dsm_model: ota%0d_points in %s must be a whole number from 2 to %0d", integrator, path, max_points);
            points[integrator] = $rtoi(value);
            for (index = 0; index < max_points; index++) begin
                slot = (integrator - 1) * max_points + index;
                if ((index < points[integrator]) != swing_seen[slot] || (index < points[integrator]) != gain_seen[slot])
                    $fatal(1, "dsm_model: the table of ota%0d in %s does not hold swing and gain 0 to %0d exactly",
                        integrator, path, points[integrator] - 1);
            end
        end
    endtask

    task automatic check_params();
        int integrator, index;
        if (vref <= 0 || period <= 0 || nonoverlap < 0 || period / 2 <= nonoverlap || temperature <= 0)
            $fatal(1, "dsm_model: vref, period, nonoverlap or temperature out of range");
        if (cs1 <= 0 || ci1 <= 0 || cs2 <= 0 || cd2 <= 0 || ci2 <= 0)
            $fatal(1, "dsm_model: a capacitor is not positive");
        if (comparator_hysteresis < 0)
            $fatal(1, "dsm_model: comparator hysteresis is negative");
        for (integrator = 1; integrator <= 2; integrator++) begin
            if (beta[integrator] <= 0 || beta[integrator] > 1 || tau[integrator] <= 0 || slew[integrator] <= 0 ||
                white[integrator] < 0 || flicker[integrator] < 0)
                $fatal(1, "dsm_model: beta, tau, slew or noise of ota%0d out of range", integrator);
            for (index = 0; index < points[integrator]; index++) begin
                if (gain[(integrator - 1) * max_points + index] <= 0)
                    $fatal(1, "dsm_model: gain %0d of ota%0d is not positive", index, integrator);
                if (index > 0 && swing[(integrator - 1) * max_points + index] <= swing[(integrator - 1) * max_points + index - 1])
                    $fatal(1, "dsm_model: swings of ota%0d do not rise", integrator);
            end
        end
    endtask

    // ota input against output differential on a uniform grid over +-grid_span: the inverse gain
    // integrated from zero output, less the offset, and beyond the table the end gains
    real grid1 [0:grid_points - 1];
    real slope1 [0:grid_points - 1];
    real grid2 [0:grid_points - 1];
    real slope2 [0:grid_points - 1];
    localparam real grid_scale = (grid_points - 1) / (2.0 * grid_span);

    task automatic build_transfer(input int integrator);
        int base, point, k;
        real low, high, x, zero, value, input_at [0:max_points - 1];

        base = (integrator - 1) * max_points;
        low = swing[base];
        high = swing[base + points[integrator] - 1];
        if (low >= 0.0 || high <= 0.0)
            $fatal(1, "dsm_model: the swing table of ota%0d does not span zero", integrator);
        if (low < -grid_span || high > grid_span)
            $fatal(1, "dsm_model: the swing table of ota%0d reaches beyond %0.1f V", integrator, grid_span);
        input_at[0] = 0.0;
        for (point = 1; point < points[integrator]; point++) begin
            input_at[point] = input_at[point - 1] + 0.5 * (1.0 / gain[base + point - 1] + 1.0 / gain[base + point]) *
                (swing[base + point] - swing[base + point - 1]);
        end
        point = 0;
        while (swing[base + point + 1] < 0.0) point++;
        zero = input_at[point] + (input_at[point + 1] - input_at[point]) *
            (0.0 - swing[base + point]) / (swing[base + point + 1] - swing[base + point]);

        point = 0;
        for (k = 0; k < grid_points; k++) begin
            x = -grid_span + k / grid_scale;
            if (x <= low) begin
                value = input_at[0] + (x - low) / gain[base];
            end else if (x >= high) begin
                value = input_at[points[integrator] - 1] + (x - high) / gain[base + points[integrator] - 1];
            end else begin
                while (x > swing[base + point + 1]) point++;
                value = input_at[point] + (input_at[point + 1] - input_at[point]) *
                    (x - swing[base + point]) / (swing[base + point + 1] - swing[base + point]);
            end
            if (integrator == 1) grid1[k] = value - zero - offset[1];
            else grid2[k] = value - zero - offset[2];
        end
        for (k = 0; k < grid_points - 1; k++) begin
            if (integrator == 1) slope1[k] = grid1[k + 1] - grid1[k];
            else slope2[k] = grid2[k + 1] - grid2[k];
        end
        slope1[grid_points - 1] = 0.0;
        slope2[grid_points - 1] = 0.0;
    endtask

    // flicker noise as a sum of first-order lowpass processes, three a decade from fs/64 (eight
    // times the band edge) down to 0.1 Hz, each of variance flicker ln(r), whose spectra add up
    // to flicker / f between them; each is updated at 8 or more times its corner, and the
    // intervals are powers of two that grow along the list, so the first pole not due ends a scan
    int random_seed;
    int sample;
    int poles;
    int pole_interval [0:max_poles - 1];
    real pole_factor [0:max_poles - 1];
    real pole_drive1 [0:max_poles - 1];
    real pole_drive2 [0:max_poles - 1];
    real pole_value1 [0:max_poles - 1];
    real pole_value2 [0:max_poles - 1];
    real flicker1, flicker2;

    // scratch of the step
    int decision, index, pole;
    real charge1, charge2, target, position, local_slope, settled, reached, value;

    function real normal();
        return 1e-6 * $dist_normal(random_seed, 0, 1000000);
    endfunction

    task automatic build_flicker();
        real ratio, corner, rate, step;
        int interval;
        ratio = 10.0 ** (1.0 / 3.0);
        rate = 1.0 / period;
        poles = 0;
        flicker1 = 0.0;
        flicker2 = 0.0;
        for (corner = rate / 64.0; corner >= 0.1; corner = corner / ratio) begin
            if (poles >= max_poles) $fatal(1, "dsm_model: more than %0d flicker poles", max_poles);
            interval = 1;
            while (2.0 * interval <= rate / (8.0 * corner)) interval = interval * 2;
            step = interval / rate;
            pole_interval[poles] = interval;
            pole_factor[poles] = $exp(-2.0 * pi * corner * step);
            pole_drive1[poles] = $sqrt(flicker[1] * $ln(ratio) * (1.0 - pole_factor[poles] ** 2));
            pole_drive2[poles] = $sqrt(flicker[2] * $ln(ratio) * (1.0 - pole_factor[poles] ** 2));
            pole_value1[poles] = $sqrt(flicker[1] * $ln(ratio)) * normal();
            pole_value2[poles] = $sqrt(flicker[2] * $ln(ratio)) * normal();
            flicker1 = flicker1 + pole_value1[poles];
            flicker2 = flicker2 + pole_value2[poles];
            poles++;
        end
    endtask

    task update_flicker();
        for (pole = 0; pole < poles; pole++) begin
            if (pole > 0 && sample % pole_interval[pole] != 0) break;
            value = pole_factor[pole] * pole_value1[pole] + pole_drive1[pole] * normal();
            flicker1 = flicker1 + value - pole_value1[pole];
            pole_value1[pole] = value;
            value = pole_factor[pole] * pole_value2[pole] + pole_drive2[pole] * normal();
            flicker2 = flicker2 + value - pole_value2[pole];
            pole_value2[pole] = value;
        end
    endtask

    // constants of the step, one set per integrator: charge ratios, the factors of the summing
    // node's charge balance, settling and per-sample noise
    real ratio1, ratio2, dac2, switched1, switched2;
    real leak1, leak2, beta1, beta2, recover1, recover2;
    real settle_time, linear1, linear2, factor1, factor2;
    real tau1, tau2, slew1, slew2;
    real sigma1, sigma2;
    real threshold_up, threshold_down;

    // state: outputs at the end of phase 2, after phase 1 has recovered the charge that
    // incomplete settling left behind, and the ota inputs that hold them
    real x1_end, x2_end, x1_held, x2_held, input1, input2;
    int last_decision;
    int forced;
    bit noise_on;
    bit ready;

    function real transfer1(input real x);
        position = (x + grid_span) * grid_scale;
        if (position < 0.0) position = 0.0;
        if (position > grid_points - 1.5) position = grid_points - 1.5;
        index = $rtoi(position);
        local_slope = slope1[index] * grid_scale;
        return grid1[index] + (position - index) * slope1[index];
    endfunction

    function real transfer2(input real x);
        position = (x + grid_span) * grid_scale;
        if (position < 0.0) position = 0.0;
        if (position > grid_points - 1.5) position = grid_points - 1.5;
        index = $rtoi(position);
        local_slope = slope2[index] * grid_scale;
        return grid2[index] + (position - index) * slope2[index];
    endfunction

    // outputs as the transistors leave them at the end of a phase 2, taken as settled
    task load_state(input real x1, input real x2);
        x1_end = x1;
        x1_held = x1;
        input1 = transfer1(x1);
        x2_end = x2;
        x2_held = x2;
        input2 = transfer2(x2);
    endtask

    // phase 2 from held towards settled: slewing first where the step asks for more than
    // linear = slew * tau, then linear settling for the rest of the phase
    function automatic real settle(input real held, input real settled, input real slew, input real tau,
                                   input real linear, input real factor);
        real jump, slewing;
        jump = settled - held;
        if (jump > linear) begin
            slewing = jump / slew - tau;
            if (slewing >= settle_time) return held + slew * settle_time;
            return settled - linear * $exp((slewing - settle_time) / tau);
        end
        if (jump < -linear) begin
            slewing = -jump / slew - tau;
            if (slewing >= settle_time) return held - slew * settle_time;
            return settled + linear * $exp((slewing - settle_time) / tau);
        end
        return settled - jump * factor;
    endfunction

    // one clock: the decision at the rising edge, cs1 and cs2 sampling in phase 1, and in phase 2
    // the charge of the switched capacitors moved onto each summing node; the ota needs an input
    // of transferN(x), so the output x solves x + transferN(x) / beta = target, exactly within a
    // grid step; the step from the held output slews first where it asks for more than slew tau,
    // then settles
    task step(input real input_fs);
        if (forced != 0)
            decision = forced;
        else if (last_decision > 0)
            decision = x2_end > threshold_down ? 1 : -1;
        else
            decision = x2_end > threshold_up ? 1 : -1;
        last_decision = decision;
        d = decision > 0;

        charge1 = ratio1 * (input_fs * vref - decision * vref);
        charge2 = ratio2 * x1_held - dac2 * decision;
        if (noise_on) begin
            if (sample % pole_interval[0] == 0) update_flicker();
            sample++;
            charge1 = charge1 + sigma1 * normal() + switched1 * flicker1;
            charge2 = charge2 + sigma2 * normal() + switched2 * flicker2;
        end

        target = x1_held + leak1 * input1 + charge1;
        value = transfer1(target);
        settled = target - value / (beta1 + local_slope);
        input1 = value + local_slope * (settled - target);
        reached = settle(x1_held, settled, slew1, tau1, linear1, factor1);
        x1_end = reached;
        x1_held = settled + recover1 * (reached - settled);

        target = x2_held + leak2 * input2 + charge2;
        value = transfer2(target);
        settled = target - value / (beta2 + local_slope);
        input2 = value + local_slope * (settled - target);
        reached = settle(x2_held, settled, slew2, tau2, linear2, factor2);
        x2_end = reached;
        x2_held = settled + recover2 * (reached - settled);
    endtask

    // parameters from +params=FILE, noise from the seed of +seed=N unless +noise=0
    initial begin
        string path;
        int seed, noise;
        ready = 0;
        d = 0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "dsm_model: no +params=FILE");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("noise=%d", noise)) noise = 1;
        noise_on = noise != 0;
        read_params(path);
        check_params();
        build_transfer(1);
        build_transfer(2);

        ratio1 = cs1 / ci1;
        switched1 = cs1 / ci1;
        ratio2 = cs2 / ci2;
        switched2 = (cs2 + cd2) / ci2;
        dac2 = cd2 / ci2 * vref;

        // charge balance: the summing node holds ci x + (ci + cp) input in phase 1 and adds the
        // switched capacitors in phase 2, with 1 / beta = (ci + cp + switched) / ci; the part
        // switched beta of a settling error stays behind after phase 1, the rest is recovered
        leak1 = 1.0 / beta[1] - switched1;
        leak2 = 1.0 / beta[2] - switched2;
        beta1 = beta[1];
        beta2 = beta[2];
        recover1 = switched1 * beta[1];
        recover2 = switched2 * beta[2];

        settle_time = period / 2.0 - nonoverlap;
        tau1 = tau[1];
        tau2 = tau[2];
        slew1 = slew[1];
        slew2 = slew[2];
        linear1 = slew1 * tau1;
        linear2 = slew2 * tau2;
        factor1 = $exp(-settle_time / tau1);
        factor2 = $exp(-settle_time / tau2);

        // per-sample noise of each step: kT/C of the switched capacitors in both phases and on
        // both sides, and the ota's white noise over its closed-loop noise bandwidth 1 / (4 tau),
        // which reaches the step as an input offset would
        sigma1 = $sqrt(4.0 * boltzmann * temperature * cs1 / (ci1 * ci1) + switched1 ** 2 * white[1] / (4.0 * tau1));
        sigma2 = $sqrt(4.0 * boltzmann * temperature * (cs2 + cd2) / (ci2 * ci2) + switched2 ** 2 * white[2] / (4.0 * tau2));

        threshold_up = comparator_offset + 0.5 * comparator_hysteresis;
        threshold_down = comparator_offset - 0.5 * comparator_hysteresis;

        random_seed = seed;
        sample = 0;
        build_flicker();
        load_state(0.0, 0.0);
        last_decision = -1;
        forced = 0;
        ready = 1;
    end

    always @(posedge clk) begin
        if (ready) step(u);
    end
endmodule
