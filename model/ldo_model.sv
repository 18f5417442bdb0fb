// Analog core, timed real-number model

`timescale 1ns / 1ps

module ldo_model (
    input  real  vin,
    input  real  vref,
    input  real  iload,
    input  real  cout,
    input  logic vsel,
    input  logic cmp_en,
    input  logic dis,
    input  logic sense_en,
    input  logic loop_en,
    input  logic boost,
    input  logic hi,
    input  logic miller_en,
    input  logic ff_en,
    input  logic miller_clr,
    input  logic miller_short,
    input  logic minp_hi,
    input  logic ss_done,
    output real  vout,
    output real  gate,
    output logic cmp,
    output real  iin
);

    // The step is a fifth of the fastest pole kept, GATE's capacitance against Rl or Rz (10 to 12 ns).
    // The output node and the external capacitor's branch are integrated implicitly, so neither the pass
    // array's conductance nor the 225 MHz resonance of the ESL with the decap sets it.
    localparam real STEP_NS = 2.0;
    localparam real STEP = STEP_NS * 1e-9;

    // Parameters from the block runs, named as in the parameter file
    // pass array: ldo_pass, GATE swept at 17 drops (model_pass deck), least-squares fit in log current
    real pass_vt, pass_vslope, pass_k, pass_theta, pass_vdsat_ratio, pass_vdsat_min, pass_shape, pass_lambda, pass_dibl;
    // GATE levels of the three tracking points: source-gate voltage for 0.1, 10 and 30 mA at 0.9 V out
    real track_vsg [3];
    // error amplifier at each level (0 low, 1 boost, 2 high, 3 high and boost) and tracking point,
    // ldo_erramp in a servo and with GATE forced (model_erramp deck)
    real ea_gm [4][3];
    real ea_ge [4][3];
    real ea_drop [4][3];
    real ea_source [4][3];
    real ea_sink [4][3];
    real ea_source_knee [4];
    real ea_sink_knee [4];
    real ea_off_conductance;
    // GATE's capacitance in each mode (0 none, 1 Miller, 2 feed-forward) and tracking point, every
    // block on GATE at 10 MHz less the switched branch (model_gate deck)
    real gate_cap [3][3];
    // Miller path: switch and Rz, Cc (model_miller deck, 1 MHz and 10 kHz)
    real miller_r, miller_c;
    // feed-forward cell: VOUT steps into GATE (model_ffgm deck), lag-lead from GATE's admittance
    real ff_gm, ff_source, ff_sink, ff_tau, lag_r, lag_c;
    // soft start ramp from EN (model_softstart deck)
    real ss_delay, ss_rate, ss_knee;
    // divider (model_divider deck)
    real div_ratio_high, div_ratio_low, div_r;
    // sense source, comparator and discharge (model_sense deck)
    real sense_current, sense_slope, cmp_threshold, cmp_delay, cmp_valid, dis_current, dis_knee, hold_r;
    // minimum pass current (model_bias deck)
    real min_current, min_high_current, min_knee;
    // output network of the benches (bench_cout in benches/lib/sources.spice)
    real out_decap, out_esr, out_esl, out_split;

    // Current limit, linear in VOUT from a short to the lower edge of the 4% window
    real ilim_short, ilim_edge, ilim_edge_v;

    // Read the parameter file
    string names [$];
    real values [$];
    bit used [$];
    string missing [$];
    string path;

    function automatic real lookup(input string name);
        for (int i = 0; i < names.size(); i++)
            if (names[i] == name) begin
                used[i] = 1'b1;
                return values[i];
            end
        missing.push_back(name);
        return 0.0;
    endfunction

    task automatic read_parameters;
        integer file, status;
        string name;
        real value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "ldo_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ldo_model: cannot open %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%s", name);
            if (status != 1) break;
            if (name.substr(0, 0) == "#") begin
                void'($fgets(name, file));
                continue;
            end
            status = $fscanf(file, "%f", value);
            if (status != 1 || value != value) $fatal(1, "ldo_model: no number for %s in %s", name, path);
            names.push_back(name);
            values.push_back(value);
            used.push_back(1'b0);
        end
        $fclose(file);
    endtask

    task automatic take_parameters;
        string levels [4] = '{"low", "boost", "high", "high_boost"};
        string modes [3] = '{"none", "miller", "ff"};
        string points [3] = '{"a", "b", "c"};
        int unknown;
        pass_vt = lookup("pass_vt");
        pass_vslope = lookup("pass_vslope");
        pass_k = lookup("pass_k");
        pass_theta = lookup("pass_theta");
        pass_vdsat_ratio = lookup("pass_vdsat_ratio");
        pass_vdsat_min = lookup("pass_vdsat_min");
        pass_shape = lookup("pass_shape");
        pass_lambda = lookup("pass_lambda");
        pass_dibl = lookup("pass_dibl");
        for (int p = 0; p < 3; p++) track_vsg[p] = lookup({"track_vsg_", points[p]});
        for (int l = 0; l < 4; l++) begin
            for (int p = 0; p < 3; p++) begin
                ea_gm[l][p] = lookup({"ea_", levels[l], "_gm_", points[p]});
                ea_ge[l][p] = lookup({"ea_", levels[l], "_ge_", points[p]});
                ea_drop[l][p] = lookup({"ea_", levels[l], "_drop_", points[p]});
                ea_source[l][p] = lookup({"ea_", levels[l], "_source_", points[p]});
                ea_sink[l][p] = lookup({"ea_", levels[l], "_sink_", points[p]});
            end
            ea_source_knee[l] = lookup({"ea_", levels[l], "_source_knee"});
            ea_sink_knee[l] = lookup({"ea_", levels[l], "_sink_knee"});
        end
        ea_off_conductance = lookup("ea_off_conductance");
        for (int m = 0; m < 3; m++)
            for (int p = 0; p < 3; p++) gate_cap[m][p] = lookup({"gate_cap_", modes[m], "_", points[p]});
        miller_r = lookup("miller_r");
        miller_c = lookup("miller_c");
        ff_gm = lookup("ff_gm");
        ff_source = lookup("ff_source");
        ff_sink = lookup("ff_sink");
        ff_tau = lookup("ff_tau");
        lag_r = lookup("lag_r");
        lag_c = lookup("lag_c");
        ss_delay = lookup("ss_delay");
        ss_rate = lookup("ss_rate");
        ss_knee = lookup("ss_knee");
        div_ratio_high = lookup("div_ratio_high");
        div_ratio_low = lookup("div_ratio_low");
        div_r = lookup("div_r");
        sense_current = lookup("sense_current");
        sense_slope = lookup("sense_slope");
        cmp_threshold = lookup("cmp_threshold");
        cmp_delay = lookup("cmp_delay");
        cmp_valid = lookup("cmp_valid");
        dis_current = lookup("dis_current");
        dis_knee = lookup("dis_knee");
        hold_r = lookup("hold_r");
        min_current = lookup("min_current");
        min_high_current = lookup("min_high_current");
        min_knee = lookup("min_knee");
        out_decap = lookup("out_decap");
        out_esr = lookup("out_esr");
        out_esl = lookup("out_esl");
        out_split = lookup("out_split");
        ilim_short = lookup("ilim_short");
        ilim_edge = lookup("ilim_edge");
        ilim_edge_v = lookup("ilim_edge_v");
        unknown = 0;
        foreach (missing[i]) $display("ldo_model: parameter %s missing from %s", missing[i], path);
        foreach (names[i])
            if (!used[i]) begin
                $display("ldo_model: unknown parameter %s in %s", names[i], path);
                unknown++;
            end
        if (missing.size() > 0 || unknown > 0)
            $fatal(1, "ldo_model: %0d parameters missing and %0d unknown in %s", missing.size(), unknown, path);
    endtask

    // Pass array: smooth overdrive with DIBL, mobility loss, and an effective drain voltage that runs into dropout
    function automatic real pass_current(input real vsg, input real vsd);
        real argument, veff, isat, vdsat, vde, share;
        if (vsd <= 0.0) return 0.0;
        argument = (vsg - pass_vt + pass_dibl * vsd) / (2.0 * pass_vslope);
        veff = (argument > 30.0) ? 2.0 * pass_vslope * argument : 2.0 * pass_vslope * $ln(1.0 + $exp(argument));
        isat = pass_k * veff * veff / (1.0 + pass_theta * veff);
        vdsat = pass_vdsat_ratio * veff + pass_vdsat_min;
        vde = vsd / ((1.0 + (vsd / vdsat) ** pass_shape) ** (1.0 / pass_shape));
        share = vde / vdsat;
        return isat * (2.0 - share) * share * (1.0 + pass_lambda * vsd);
    endfunction

    // Limit at an output level, held at the edge's value above it
    function automatic real limit_at(input real level);
        if (level >= ilim_edge_v) return ilim_edge;
        if (level <= 0.0) return ilim_short;
        return ilim_short + (ilim_edge - ilim_short) * level / ilim_edge_v;
    endfunction

    // GATE at which the pass array carries a given current, by bisection in its drive
    function automatic real gate_for(input real current, input real vsd);
        real low, high, middle;
        low = 0.0;
        high = vin;
        for (int i = 0; i < 40; i++) begin
            middle = 0.5 * (low + high);
            if (pass_current(middle, vsd) > current) high = middle;
            else low = middle;
        end
        return vin - low;
    endfunction

    // Tracking tail: piecewise linear in GATE's drive between the three points, flat outside
    function automatic real tracked(input real vsg, input real at_a, input real at_b, input real at_c);
        if (vsg <= track_vsg[0]) return at_a;
        if (vsg <= track_vsg[1]) return at_a + (at_b - at_a) * (vsg - track_vsg[0]) / (track_vsg[1] - track_vsg[0]);
        if (vsg <= track_vsg[2]) return at_b + (at_c - at_b) * (vsg - track_vsg[1]) / (track_vsg[2] - track_vsg[1]);
        return at_c;
    endfunction

    // Current limit that leaves the small-signal slope gm at the origin
    function automatic real limited(input real gm, input real deviation, input real source, input real sink);
        if (deviation >= 0.0) return source * $tanh(gm * deviation / source);
        return -sink * $tanh(-gm * deviation / sink);
    endfunction

    // States
    real reference = 0.0;
    real cc_voltage = 0.0;
    real lag_node = 0.0;
    real ff_input = 0.0;
    real external_current = 0.0;
    real external_voltage = 0.0;
    logic started = 1'b0;
    real vin_last = 0.0;
    real vout_last = 0.0;
    real loop_since = 0.0;
    real cmp_enabled_at = 0.0;
    real above_since = 0.0;
    logic above = 1'b0;
    logic raw = 1'b0;
    logic source_latch = 1'b0;
    logic cmp_en_last = 1'b0;

    // Signals of one step, kept for probing
    real ipass, gds, vsg, vsd, beta, deviation, iea, iforward, ilag, imiller, isense, idischarge, iminimum, cgate;
    integer level, mode;

    // Start from a charged output, as a warm restart finds it
    task automatic preset(input real level);
        vout = level;
        external_voltage = level;
        external_current = 0.0;
    endtask

    initial begin
        read_parameters();
        take_parameters();
        vout = 0.0;
        gate = 0.0;
        iin = 0.0;
        cmp = 1'b0;
    end

    always #(STEP_NS) begin
        real now, gm, ge, drop, source, sink, total, conductance, capacitance, impedance, vnext, inext;

        now = $realtime * 1e-9;
        if (!started) begin
            started = 1'b1;
            vin_last = vin;
            gate = vin;
            lag_node = vin;
        end

        // Pass array, off while GATE sits at VIN
        vsg = vin - gate;
        vsd = vin - vout;
        if (vsg > 0.05) begin
            ipass = pass_current(vsg, vsd);
            gds = (pass_current(vsg, vsd + 1e-3) - ipass) / 1e-3;
        end else begin
            ipass = 0.0;
            gds = 0.0;
        end

        // Loop off: soft start reset, and GATE pulled to VIN by the disabled amplifier
        // GATE is integrated exactly here, because the pull-up's time constant is near the step.
        mode = (miller_en === 1'b1) ? 1 : (ff_en === 1'b1) ? 2 : 0;
        if (loop_en !== 1'b1) begin
            reference = 0.0;
            loop_since = now;
            iea = 0.0;
            iforward = 0.0;
            ilag = 0.0;
            imiller = 0.0;
            ff_input = 0.0;
            lag_node = vin;
            if (miller_clr === 1'b1) cc_voltage = vin - vout;
            else if (miller_short === 1'b1) cc_voltage = 0.0;
            cgate = gate_cap[0][0];
            gate = vin - (vin - gate) * $exp(-STEP * ea_off_conductance / cgate);
        end else begin

            // Soft start
            if (ss_done === 1'b1) reference = vref;
            else if (now - loop_since >= ss_delay && reference < vref)
                reference = reference + STEP * ss_rate * (1.0 - $exp(-(vref - reference) / ss_knee));

            // Error amplifier at the level that HI and BST choose
            level = 2 * (hi === 1'b1) + (boost === 1'b1);
            beta = (vsel === 1'b1) ? div_ratio_high : div_ratio_low;
            deviation = beta * vout - reference;
            gm = tracked(vsg, ea_gm[level][0], ea_gm[level][1], ea_gm[level][2]);
            ge = tracked(vsg, ea_ge[level][0], ea_ge[level][1], ea_ge[level][2]);
            drop = tracked(vsg, ea_drop[level][0], ea_drop[level][1], ea_drop[level][2]);
            source = tracked(vsg, ea_source[level][0], ea_source[level][1], ea_source[level][2]);
            sink = tracked(vsg, ea_sink[level][0], ea_sink[level][1], ea_sink[level][2]);
            iea = limited(gm, deviation, source, sink) - ge * (gate - (vin - drop));
            if (iea > 0.0) iea = iea * (1.0 - $exp(-(vin - gate) / ea_source_knee[level]));
            else iea = iea * (1.0 - $exp(-gate / ea_sink_knee[level]));

            // Feed-forward cell on VOUT high-passed by Rf Cf, and its lag-lead to VIN
            // Cl is held at VIN while the cell is out.
            if (ff_en === 1'b1) begin
                ff_input = ff_input + (vout - vout_last) - STEP * ff_input / ff_tau;
                iforward = limited(ff_gm, ff_input, ff_source, ff_sink);
                ilag = (lag_node - gate) / lag_r;
                lag_node = lag_node + (vin - vin_last) - STEP * ilag / lag_c;
            end else begin
                ff_input = 0.0;
                iforward = 0.0;
                ilag = 0.0;
                lag_node = vin;
            end

            // Miller path, Cc's top plate on VOUT while shorted
            if (miller_en === 1'b1) begin
                imiller = (gate - (vout + cc_voltage)) / miller_r;
                cc_voltage = cc_voltage + STEP * imiller / miller_c;
            end else begin
                imiller = 0.0;
                if (miller_short === 1'b1) cc_voltage = 0.0;
            end

            // GATE, whose capacitance sits mostly across the pass array's source and gate
            cgate = tracked(vsg, gate_cap[mode][0], gate_cap[mode][1], gate_cap[mode][2]);
            gate = gate + (vin - vin_last) + STEP * (iea + iforward + ilag - imiller) / cgate;
        end
        if (gate > vin) gate = vin;
        if (gate < 0.0) gate = 0.0;

        // Current limit, its own loop taken as instant: GATE held where the array carries the limit
        if (loop_en === 1'b1 && vin - gate > 0.05 && pass_current(vin - gate, vin - vout) > limit_at(vout))
            gate = gate_for(limit_at(vout), vin - vout);

        // Comparator, its delay and its start after CMP_EN
        if (cmp_en === 1'b1 && cmp_en_last !== 1'b1) cmp_enabled_at = now;
        cmp_en_last = cmp_en;
        if ((vout > cmp_threshold) != above) begin
            above = (vout > cmp_threshold);
            above_since = now;
        end
        raw = (cmp_en === 1'b1) && (now - cmp_enabled_at >= cmp_valid)
              && ((now - above_since >= cmp_delay) ? above : !above);
        if (dis === 1'b1) source_latch = 1'b0;
        else if (raw) source_latch = 1'b1;
        cmp = raw;

        // Sense source, discharge with its hold switch, minimum pass current
        isense = (sense_en === 1'b1 && !source_latch) ? sense_current + sense_slope * vout : 0.0;
        idischarge = 0.0;
        if (dis === 1'b1) begin
            idischarge = dis_current * $tanh(vout / dis_knee);
            if (!raw) idischarge = idischarge + vout / hold_r;
        end
        iminimum = 0.0;
        if (loop_en === 1'b1) iminimum = min_current * $tanh(vout / min_knee);
        if (minp_hi === 1'b1) iminimum = iminimum + min_high_current * $tanh(vout / min_knee);

        // Output node, implicit in its own conductance and in the external capacitor's branch
        vin_last = vin;
        vout_last = vout;
        total = ipass - iload - vout / div_r - iminimum + isense - idischarge + imiller;
        conductance = gds + 1.0 / div_r;
        capacitance = out_decap + ((miller_clr === 1'b1) ? miller_c : 0.0);
        if (cout > out_split) begin
            impedance = out_esl / STEP + out_esr + STEP / (cout - out_decap);
            vnext = ((capacitance / STEP + conductance) * vout + total
                     + (external_voltage - out_esl / STEP * external_current) / impedance)
                    / (capacitance / STEP + conductance + 1.0 / impedance);
            inext = (vnext - external_voltage + out_esl / STEP * external_current) / impedance;
            external_voltage = external_voltage + STEP * inext / (cout - out_decap);
            external_current = inext;
        end else begin
            vnext = vout + total / (capacitance / STEP + conductance);
        end
        vout = vnext;
        iin = ipass + isense;
    end

endmodule
