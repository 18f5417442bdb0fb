// Model testbench: start-up and load step through the controller

`timescale 1ns / 1ps

module tb_ldo_model;

    localparam real RELEASE_NS = 2000.0;
    localparam real BAND = 0.04;

    // Case from plusargs
    string case_name, trace_path;
    real vdd, vref_level, fclk, supply_r, cout_value, load, ripple, stop_us, step_us, step_load;
    integer vsel_level;

    task automatic need_real(input string format, output real value);
        if (!$value$plusargs(format, value)) $fatal(1, "tb_ldo_model: no +%s", format);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_ldo_model: no +case=startup|loadstep");
        if (case_name != "startup" && case_name != "loadstep") $fatal(1, "tb_ldo_model: unknown case %s", case_name);
        need_real("vdd=%f", vdd);
        need_real("vref=%f", vref_level);
        need_real("fclk=%f", fclk);
        need_real("supply_r=%f", supply_r);
        need_real("cout=%f", cout_value);
        need_real("load=%f", load);
        need_real("stop_us=%f", stop_us);
        if (!$value$plusargs("vsel=%d", vsel_level)) $fatal(1, "tb_ldo_model: no +vsel=0|1");
        if (!$value$plusargs("ripple=%f", ripple)) ripple = 0.0;
        if (case_name == "loadstep") begin
            need_real("step_us=%f", step_us);
            need_real("step_load=%f", step_load);
        end
        if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";
    end

    // Controller and core
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp, cmp_en, dis, sense_en, loop_en, boost, hi, miller_en, ff_en;
    logic miller_clr, miller_short, minp_hi, ss_done, ready;
    logic [1:0] mode;
    real vin, vref, iload, cout, vout, gate, iin;
    logic vsel;

    ldo_ctrl ctrl (.*);
    ldo_model core (.*);

    initial begin
        #0.001;
        vin = vdd;
        vref = vref_level;
        cout = cout_value;
        iload = 0.0;
        vsel = vsel_level[0];
        #(RELEASE_NS);
        rst_n = 1'b1;
    end

    initial begin
        #0.001;
        forever #(0.5e9 / fclk) clk = ~clk;
    end

    // Supply through its source resistance, square ripple of 100 ns with 2 ns edges, and the load
    real load_now;
    always #(core.STEP_NS) begin
        real phase, wave;
        phase = $realtime - 100.0 * $floor($realtime / 100.0);
        if (phase < 2.0) wave = -1.0 + phase;
        else if (phase < 50.0) wave = 1.0;
        else if (phase < 52.0) wave = 1.0 - (phase - 50.0);
        else wave = -1.0;
        vin = vdd + ripple * wave - supply_r * iin;

        // The domain draws nothing until the loop starts, and its load ramps over 1 us edges.
        load_now = 0.0;
        if (loop_en === 1'b1) begin
            load_now = load;
            if (case_name == "loadstep" && $realtime >= step_us * 1000.0)
                load_now = load + (step_load - load) * (($realtime - step_us * 1000.0 < 1000.0)
                           ? ($realtime - step_us * 1000.0) / 1000.0 : 1.0);
        end
        iload = load_now * ((vout < 0.05) ? ((vout > 0.0) ? vout / 0.05 : 0.0) : 1.0);
    end

    // Figures
    real vset, latched_at, last_outside, before_sum, before_count, lowest, ready_at;
    integer latched_count, trace;
    logic [1:0] latched_mode;
    logic latched = 1'b0;

    initial begin
        latched_count = -1;
        last_outside = 0.0;
        before_sum = 0.0;
        before_count = 0.0;
        lowest = 10.0;
        ready_at = -1.0;
        trace = 0;
        #0.002;
        vset = 0.8 + 0.1 * vsel_level;
        if (trace_path != "") begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "tb_ldo_model: cannot write %s", trace_path);
            $fwrite(trace, "time_us,vout,gate,ready,loop_en\n");
        end
    end

    always @(posedge clk) if (ctrl.state == 3'b011) latched_count = ctrl.count;

    always @(posedge loop_en) if (!latched) begin
        latched = 1'b1;
        latched_at = $realtime;
        #50.0;
        latched_mode = mode;
    end

    always @(posedge ready) if (ready_at < 0.0) ready_at = $realtime;

    always #(core.STEP_NS) begin
        if ($realtime > RELEASE_NS && (vout < (1.0 - BAND) * vset || vout > (1.0 + BAND) * vset))
            last_outside = $realtime;
        if (case_name == "loadstep") begin
            if ($realtime >= (step_us - 3.0) * 1000.0 && $realtime < step_us * 1000.0) begin
                before_sum = before_sum + vout;
                before_count = before_count + 1.0;
            end
            if ($realtime >= step_us * 1000.0 && vout < lowest) lowest = vout;
        end
        if (trace != 0 && $rtoi($realtime) % 100 == 0)
            $fwrite(trace, "%.3f,%.6f,%.6f,%0d,%0d\n", $realtime / 1000.0, vout, gate, ready === 1'b1, loop_en === 1'b1);
    end

    // Report at the end of the run
    initial begin
        #0.003;
        #(stop_us * 1000.0);
        if (trace != 0) $fclose(trace);
        if (!latched) $fatal(1, "tb_ldo_model: no mode latched in %0.1f us", stop_us);
        $display("count = %0d", latched_count);
        $display("mode = %0d", latched_mode);
        $display("decision_us = %.4f", (latched_at - RELEASE_NS) / 1000.0);
        if (ready_at >= 0.0) $display("ready_us = %.4f", (ready_at - RELEASE_NS) / 1000.0);
        $display("vout_end_v = %.6f", vout);
        if (vout < (1.0 - BAND) * vset || vout > (1.0 + BAND) * vset)
            $display("settle_us = 999");
        else
            $display("settle_us = %.4f", (last_outside - RELEASE_NS) / 1000.0);
        if (case_name == "loadstep") begin
            if (before_count < 1.0) $fatal(1, "tb_ldo_model: the run ends before the step");
            $display("undershoot_mv = %.4f", 1000.0 * (before_sum / before_count - lowest));
        end
        $finish;
    end

endmodule
