// Stand-in core with a known output for the model testbench's measurements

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

    // The testbench samples at the core's step.
    localparam real STEP_NS = 2.0;

    // Known answers
    // VOUT ramps to 0.95 V in 20 us from LOOP_EN, stays there, and drops into the 4% band 40 us after
    // LOOP_EN: the settling time is the decision time plus 40 us. At 150 us it dips by 40 mV for 2 us.
    localparam real RAMP_NS = 20000.0;
    localparam real HIGH_NS = 40000.0;
    localparam real DIP_NS = 150000.0;

    real loop_at = -1.0;
    real sense_at = -1.0;

    initial begin
        vout = 0.0;
        gate = 1.2;
        iin = 0.0;
        cmp = 1'b0;
    end

    always @(posedge sense_en) sense_at = $realtime;
    always @(posedge loop_en) loop_at = $realtime;

    always #(STEP_NS) begin
        real since;

        // Trip the comparator 5 us into SENSE
        cmp = (cmp_en === 1'b1) && (sense_en === 1'b1) && ($realtime - sense_at >= 5000.0);

        // Known output
        since = $realtime - loop_at;
        if (loop_at < 0.0) vout = 0.0;
        else if (since < RAMP_NS) vout = 0.95 * since / RAMP_NS;
        else if (since < HIGH_NS) vout = 0.95;
        else vout = 0.9;
        if ($realtime >= DIP_NS && $realtime < DIP_NS + 1000.0) vout = 0.9 - 0.04 * ($realtime - DIP_NS) / 1000.0;
        else if ($realtime >= DIP_NS + 1000.0 && $realtime < DIP_NS + 2000.0)
            vout = 0.86 + 0.04 * ($realtime - DIP_NS - 1000.0) / 1000.0;
    end

endmodule
