// Start-up sequence testbench

`timescale 1ns / 1ps

module tb_ldo_ctrl;

    localparam real CLOCK_NS = 250.0;
    localparam real TIMEOUT_NS = 6e6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp;
    logic cmp_en, dis, sense_en, loop_en, boost, hi, miller_en, ff_en;
    logic miller_clr, miller_short, minp_hi, ss_done, ready;
    logic [1:0] mode;

    ldo_ctrl dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // Analog core, the real-number model at the parameter file's corner
    real vdd, supply_r, vin, vref, iload, cout, vout, gate, iin;
    logic vsel = 1'b1;
    logic core_cmp;
    real t_cmp = 0.0;

    ldo_model core (.vin, .vref, .iload, .cout, .vsel, .cmp_en, .dis, .sense_en, .loop_en, .boost, .hi, .miller_en,
                    .ff_en, .miller_clr, .miller_short, .minp_hi, .ss_done, .vout, .gate, .cmp(core_cmp), .iin);

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd");
        if (!$value$plusargs("vref=%f", vref)) $fatal(1, "no +vref");
        if (!$value$plusargs("supply_r=%f", supply_r)) $fatal(1, "no +supply_r");
        vin = vdd;
        iload = 0.0;
        cout = 1e-9;
    end

    // Supply through its source resistance
    always #(core.STEP_NS) vin = vdd - supply_r * iin;

    // Comparator made late by the case's extra delay
    always @(core_cmp) cmp <= #(t_cmp) core_cmp;

    // Case bookkeeping
    real released_at = 0.0;
    real latched_at = 0.0;
    integer gated_edges = 0;

    always @(posedge loop_en) latched_at = $realtime;
    always @(posedge dut.gclk) if (ready === 1'b1) gated_edges = gated_edges + 1;

    task automatic release_reset;
        #(37.0);
        rst_n = 1'b1;
        released_at = $realtime;
    endtask

    task automatic pulse_reset;
        rst_n = 1'b0;
        #(100.0);
        rst_n = 1'b1;
        released_at = $realtime;
    endtask

    task automatic wait_ready(output logic reached);
        real deadline;
        deadline = $realtime + TIMEOUT_NS;
        while (ready !== 1'b1 && $realtime < deadline) #(100.0);
        reached = (ready === 1'b1);
    endtask

    // Run the cases
    integer file, status, cases, passed, failed, misses;
    string name, event_name;
    real case_cap, case_t_cmp, v_start, decision_us;
    integer expected;
    logic reached, enables_ok, mode_ok, time_ok;
    string cases_path, verdict, latched;

    initial begin
        if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tests/cases/ctrl_cases.txt";
        file = $fopen(cases_path, "r");
        if (file == 0) $fatal(1, "cannot open %s", cases_path);
        $display("reading cases from %s", cases_path);

        cases = 0;
        passed = 0;
        failed = 0;
        misses = 0;

        while (!$feof(file)) begin
            status = $fscanf(file, "%s", name);
            if (status != 1) break;
            if (name.substr(0, 0) == "#") begin
                void'($fgets(name, file));
                continue;
            end
            status = $fscanf(file, "%f %f %f %s %d\n", case_cap, case_t_cmp, v_start, event_name, expected);
            if (status != 5) $fatal(1, "malformed case %s in %s", name, cases_path);
            cases = cases + 1;

            // Hold reset with the output at its starting level
            rst_n = 1'b0;
            cout = case_cap;
            t_cmp = case_t_cmp;
            core.preset(v_start);
            gated_edges = 0;
            latched_at = 0.0;
            #(2000.0);
            release_reset();

            // Interrupt where the case asks
            if (event_name == "pulse_sense") begin
                wait (sense_en === 1'b1);
                wait (vout >= 0.045);
                pulse_reset();
            end else if (event_name == "pulse_run") begin
                wait_ready(reached);
                #(5000.0);
                pulse_reset();
            end

            wait_ready(reached);
            #(10000.0);

            decision_us = (latched_at - released_at) / 1000.0;
            mode_ok = reached && (mode === expected[1:0]);
            time_ok = (event_name != "cold") || (decision_us <= 25.0);
            enables_ok = reached && cmp_en === 1'b0 && dis === 1'b0 && sense_en === 1'b0
                         && loop_en === 1'b1 && boost === mode[1] && ss_done === 1'b1
                         && miller_clr === 1'b0 && gated_edges == 0
                         && hi === (mode == 2'd0) && miller_en === (mode == 2'd1)
                         && minp_hi === (mode == 2'd1) && ff_en === mode[1]
                         && miller_short === (mode != 2'd1);

            if (!mode_ok) misses = misses + 1;
            if (mode_ok && time_ok && enables_ok) passed = passed + 1;
            else failed = failed + 1;

            if (mode_ok && time_ok && enables_ok) verdict = "pass";
            else verdict = "FAIL";
            if (!mode_ok) verdict = {verdict, " (miss)"};
            if (reached && !enables_ok) verdict = {verdict, " (enables)"};
            if (!time_ok) verdict = {verdict, " (late)"};
            if (reached) latched = $sformatf("%0d", mode);
            else latched = "none";
            $display("case %-17s C = %9.3e F  expected mode %0d  latched %s  decision %8.2f us  vout %5.3f V  %s",
                     name, case_cap, expected, latched, decision_us, vout, verdict);
        end
        $fclose(file);

        if (cases == 0) $fatal(1, "no cases in %s", cases_path);
        $display("misses = %0d", misses);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
