Real-number model of the analog core
====================================

``model/ldo_model.sv`` stands for the analog core in Icarus Verilog (``iverilog -g2012``). It is a timed real-number model: every signal between the blocks is a ``real`` that one ``always`` block advances on a fixed step of 2 ns, and each block is written as the equation below. The start-up controller ``rtl/ldo_ctrl.sv`` drives it unchanged, with the kit's cell model of ``sg13g2_lgcp_1``, so the count, the latched mode and every enable come from the model's own sense path. Its parameters are measured at the corner in question on the same netlists that the sign-off simulates, and the model reads them at run time, so the model holds no value of a block.

The sign-off runs it as the command bench ``model`` in ``signoff/ldo.toml`` (``scripts/model_bench.py``). At each corner the bench simulates the blocks, writes the parameter file, and runs the model through a 4.7 uF start-up. At tt it also runs the transistor load step of ``benches/loadstep.sp`` beside the block runs and compares the two undershoots.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - ``vin``, ``vref``
     - real in
     - supply after its source resistance, and the reference pin
   * - ``iload``, ``cout``
     - real in
     - load current (time-varying) and output capacitance, in A and F
   * - ``vsel``
     - logic in
     - output setting, high for 0.9 V
   * - ``cmp_en`` to ``ss_done``
     - logic in
     - the controller's twelve enables, by their RTL names
   * - ``vout``, ``gate``
     - real out
     - output and pass gate
   * - ``cmp``
     - logic out
     - comparator, low while ``cmp_en`` is low
   * - ``iin``
     - real out
     - supply current (pass array and sense source), for the source resistance

The parameter file is named by ``+params=FILE`` and holds one ``name value`` a line in SI units. A ``#`` starts a comment line. A missing, unknown or non-numeric parameter stops the run with ``$fatal`` before the first step.

Equations
---------

Pass array. The current of the 15 fingers is

    I_pass = k Veff^2 / (1 + theta Veff) (2 - u) u (1 + lambda Vsd)

with Veff = 2 n Ut ln(1 + exp((Vsg - Vt + sigma Vsd) / (2 n Ut))), Vdsat = r Veff + Vmin, u = Vde / Vdsat and Vde = Vsd / (1 + (Vsd / Vdsat)^m)^(1/m). The softplus joins weak and strong inversion, sigma is DIBL, theta the mobility loss, and Vde runs into dropout as Vsd falls. The output node takes the current's slope against Vsd implicitly.

Error amplifier. With FB = beta VOUT and REF from the soft start,

    I_ea = lim(Gm (FB - REF)) - Ge (GATE - (VIN - Vdrop))

where lim(x) is Isrc tanh(x / Isrc) for a sourced current and -Isnk tanh(-x / Isnk) for a sunk one, so the slew is a current limit and the small-signal slope is Gm. Ge is the output conductance and VIN - Vdrop the level that GATE takes with no error. A sourced current falls by 1 - exp(-(VIN - GATE) / Vks) near VIN and a sunk one by 1 - exp(-GATE / Vkk) near VSS. The level follows HI and BST: low (Miller mode), boost (feed-forward mode and RAMP), high (none mode) and high with boost (RAMP in none mode). Because the load-tracking tail follows the pass array's gate drive, Gm, Ge, Vdrop, Isrc and Isnk of each level are piecewise linear in Vsg between three tracking points, the drives that give 0.1, 10 and 30 mA at 0.9 V, and flat outside them. With LOOP_EN low the amplifier pulls GATE to VIN through Goff, which the model integrates exactly.

GATE. Cg sits across the pass array's source and gate, so GATE follows VIN:

    Cg d(GATE - VIN)/dt = I_ea + I_ff + I_lag - I_m

Cg is that of the mode (none, Miller, feed-forward) and is piecewise linear in Vsg like the amplifier.

Miller path. In Miller mode I_m = (GATE - VOUT - Vcc) / Rm and Cc dVcc/dt = I_m, where Rm is the switch and Rz. While MILLER_CLR is high the top plate sits at VIN, so Vcc = VIN - VOUT and Cc adds to the output node, and while MILLER_SHORT is high Vcc = 0.

Feed-forward cell. The input follows VOUT through the high-pass of Rf and Cf, dx/dt = dVOUT/dt - x / tau_f, and the cell drives I_ff = lim_f(g_ff x) into GATE, with its own source and sink limits. Its lag-lead is I_lag = (V_l - GATE) / Rl with Cl d(V_l - VIN)/dt = -I_lag. Out of feed-forward mode x = 0 and V_l = VIN.

Soft start. REF is 0 while LOOP_EN is low. A delay td after LOOP_EN it rises as dREF/dt = S (1 - exp(-(VREF - REF) / Vk)), and SS_DONE sets REF = VREF.

Sense path. The source gives Isense = I0 + s VOUT while SENSE_EN is high and its latch is clear. The comparator reads VOUT > Vth a delay tc after VOUT crosses, and only once CMP_EN has been high for tv. The latch is set by the comparator and cleared by DIS. While DIS is high the discharge draws Id tanh(VOUT / Vd), and the hold switch adds VOUT / Rhold while the comparator reads low.

Current limit. The limit is linear in VOUT from I_short at 0 V to I_edge at 0.864 V, the lower edge of the 4% window at 0.9 V, and held at I_edge above it. Its own loop is taken as instant: while LOOP_EN is high and the pass array would carry more than the limit, GATE is set by bisection to where it carries the limit. I_short and I_edge come from ``benches/model/ilim.sp``, the limit, the pass array and the bias block alone with a 20 uA sink on GATE standing in for the saturated amplifier (24.0 and 19.0 mA at tt). The slew boost acts only in Miller mode, which the model's load step does not use, so the model leaves it out.

Divider and minimum pass current. The divider loads VOUT with Rdiv and gives beta of the setting. The bias block draws Imin tanh(VOUT / Vm) with LOOP_EN, and Ihi more with MINP_HI.

Output. The decap node is

    C_decap dVOUT/dt = I_pass - I_load - VOUT / Rdiv - I_min + I_sense - I_dis + I_m - I_ext

with Cc added while MILLER_CLR is high. Above 1.5 nF the rest of the capacitor hangs on it through the ESL and ESR, L dI_ext/dt = VOUT - R I_ext - V_ext and (C - C_decap) dV_ext/dt = I_ext, as ``bench_cout`` in ``benches/lib/sources.spice`` builds it. The node and this branch are solved by backward Euler in each step.

Time step
---------

The fastest pole that the model keeps is GATE's capacitance against Rl in feed-forward mode or Rm in Miller mode, 10 to 12 ns, and the step is 2 ns. The output node is implicit, so neither the pass array's conductance at full drive nor the 225 MHz resonance of the ESL with the decap limits the step, and the disabled amplifier's pull-up (1.5 ns at tt) is integrated exactly. A 1 ns step gave the same 4.7 uF settling time within 0.01 us and the same undershoot within 0.2 mV at tt. A millisecond of model time takes about 18 s.

Parameters
----------

``scripts/model_bench.py`` writes small decks of ``benches/model/`` into the run folder, each including ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the three drawn blocks are simulated extracted and the rest on their schematics. Each deck runs on one thread with an ideal 2 uA into the block's bias input. The script fits or reads each parameter from the deck's output and writes ``model_params.txt`` beside them.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block, deck
     - Measured by
   * - ``pass_vt`` to ``pass_dibl`` (9)
     - ``ldo_pass``, ``model_pass``
     - DC sweep of GATE at 17 drops from 10 mV to 1.1 V, least squares in log current above 5 uA (2.3% rms at tt)
   * - ``track_vsg_a``, ``_b``, ``_c``
     - fitted pass equation
     - Vsg for 0.1, 10 and 30 mA at 0.9 V out, GATE no lower than 0.25 V
   * - ``ea_LEVEL_gm_P``, ``_ge_P``, ``_drop_P``
     - ``ldo_erramp``, ``model_erramp``
     - GATE held at each tracking point by a slow servo on INP, gain and output resistance at 0.1 Hz, and the input offset that gives Vdrop
   * - ``ea_LEVEL_source_P``, ``_sink_P``
     - ``ldo_erramp``, ``model_erramp``
     - a second amplifier with GATE forced to the same point and its input 200 mV over or under
   * - ``ea_LEVEL_source_knee``, ``_sink_knee``
     - ``ldo_erramp``, ``model_erramp``
     - the same limits with GATE 100 mV from VIN or VSS
   * - ``ea_off_conductance``
     - ``ldo_erramp``, ``model_erramp``
     - disabled, current into GATE held 0.3 V under VIN
   * - ``gate_cap_MODE_P``
     - ``ldo_erramp``, ``ldo_pass``, ``ldo_miller``, ``ldo_ffgm``, ``model_gate``
     - GATE's admittance at 10 MHz with every block on it in the mode's RUN state and VOUT held, less the Miller or lag-lead branch
   * - ``miller_r``, ``miller_c``
     - ``ldo_miller``, ``model_miller``
     - impedance from GATE to VOUT with the path closed, real part at 1 MHz and imaginary part at 10 kHz
   * - ``lag_r``, ``lag_c``
     - ``ldo_ffgm``, ``model_ffgm``
     - GATE's admittance at 100 Hz and 10 MHz with the cell enabled, solved for the branch beside the cell's own conductance and capacitance
   * - ``ff_gm``, ``ff_tau``, ``ff_source``, ``ff_sink``
     - ``ldo_ffgm``, ``model_ffgm``
     - current into GATE (held) after 10 ns VOUT steps of 5 mV (peak and its fall to 1/e) and of 300 mV (limits)
   * - ``ss_delay``, ``ss_rate``, ``ss_knee``
     - ``ldo_softstart``, ``model_softstart``
     - times to 10, 50 and 95% of VREF from EN, solved for the ramp equation
   * - ``div_ratio_high``, ``div_ratio_low``, ``div_r``
     - ``ldo_divider``, ``model_divider``
     - operating point at 0.9 and 0.8 V
   * - ``sense_current``, ``sense_slope``
     - ``ldo_sense``, ``model_sense``
     - source current at 0 and 40 mV
   * - ``cmp_threshold``, ``cmp_delay``, ``cmp_valid``
     - ``ldo_sense``, ``model_sense``
     - trip levels on ramps of 50 mV/us and 1 V/us, and CMP after CMP_EN rises with VOUT at 100 mV
   * - ``dis_current``, ``dis_knee``, ``hold_r``
     - ``ldo_sense``, ``model_sense``
     - discharge current at 0.9 and 0.1 V, and with the hold switch at 20 mV
   * - ``min_current``, ``min_high_current``, ``min_knee``
     - ``ldo_bias``, ``model_bias``
     - current drawn from VOUT with MEN, and with MHI too, at 0.9 V and 50 mV
   * - ``out_decap``, ``out_esr``, ``out_esl``, ``out_split``
     - ``bench_cout``
     - read from ``benches/lib/sources.spice``

LEVEL is ``low``, ``boost``, ``high`` or ``high_boost``, MODE ``none``, ``miller`` or ``ff``, and P is ``a``, ``b`` or ``c``.

Running it
----------

Run the bench at one corner while you work:

    signoff sim signoff/ldo.toml model --corner tt

It prints ``settle_us``, ``model_undershoot_mv`` and, at tt only, ``transistor_undershoot_mv`` and ``undershoot_error_pct``, and leaves the decks, their logs, ``model_params.txt`` and the start-up's trace (``startup_4u7.csv``) in ``build/signoff/.../spec/model/CORNER``. At tt the transistor load step sets the run's length, 7 to 8 minutes, and the other corners take about 2 minutes.

The model testbench ``model/tb_ldo_model.sv`` runs one case from plusargs (``+case=startup`` or ``+case=loadstep``, with ``+params``, ``+vdd``, ``+vref``, ``+fclk``, ``+supply_r``, ``+cout``, ``+load``, ``+vsel`` and ``+stop_us``). It releases RST_N at 2 us, feeds VIN through the bench supply's 0.5 Ohm, and lets the domain draw its load from LOOP_EN on. It prints the count, mode, decision time, READY time and settling time, and for a load step the undershoot below the mean of the 3 us before the step.

The state machine's testbench (``make logic-bench``, and ``logic-rows`` for the sign-off) runs its cases around the model with ``tests/cases/model_params_tt.txt``, a parameter file written by the bench at tt.

Figures
-------

The figures below are from the model bench at each corner in the sign-off run of ``.ci/run`` on commit 0862c59 (clean clone, empty HOME). There the transistor load step runs to 15 us with the supply ripple from 2 us, on the core with the error amplifier, the feed-forward cell and the Miller path extracted from their drawn layout and the other blocks from their schematics, and the bench took 258 s at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Settling within 4% of 0.9 V with 4.7 uF, no load (``settle_us``)
     - at most 500 us
     - 57.8 us
     - 74.1 us
     - 40.8 us
   * - Model undershoot, 0.1 to 10 mA in 1 us at 100 nF, feed-forward mode
     -
     - 36.59 mV
     - 29.61 mV
     - 48.84 mV
   * - Transistor undershoot, the same step (``benches/loadstep.sp``)
     -
     - 37.17 mV
     -
     -
   * - Model against transistors (``undershoot_error_pct``)
     - at most 25%
     - 1.56%
     -
     -

With 4.7 uF the pass array runs at full drive and charges the output at about 100 mA, so VOUT reaches 0.864 V 58 us after RST_N release at tt and settles without overshoot. The load step's model and transistor waveforms both reach their lowest point about 1.1 us after the step begins.

``make model-startup`` records the 4.7 uF start-up at the three corners with a load drawn from LOOP_EN on (``doc/results/model_startup.csv``), and draws the start-up at tt with no load (``doc/results/model_startup_4u7.png``). Every case latches none mode after a saturated count, 9.4 us after release. The settling times, in us from RST_N release:

.. list-table::
   :header-rows: 1

   * - Load
     - 0 mA
     - 1 mA
     - 2 mA
     - 5 mA
     - 10 mA
   * - tt
     - 57.8
     - 58.4
     - 58.9
     - 60.8
     - 64.3
   * - ss_cold
     - 74.1
     - 75.2
     - 76.2
     - 79.7
     - 86.5
   * - ff_hot
     - 40.8
     - 41.1
     - 41.3
     - 42.0
     - 43.3

``make model-sweep`` starts the model at tt with each capacitor of 10 to 220 nF and applies the load step 100 us after READY (``doc/results/model_sweep.csv``). The counts fall on either side of T1 and T2 as the count map has them. At 15, 22 and 150 nF, one capacitor in each mode, the undershoot lies within 1 mV of the transistor step that ``make load-steps`` recorded at tt (251.9, 36.2 and 9.8 mV), although those runs forced the mode and had no supply ripple.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - 10 nF
     - 15 nF
     - 22 nF
     - 33 nF
     - 68 nF
     - 100 nF
     - 150 nF
     - 220 nF
   * - Count
     - 4
     - 5
     - 6
     - 8
     - 16
     - 22
     - 27
     - 27
   * - Mode
     - Miller
     - Miller
     - feed-forward
     - feed-forward
     - feed-forward
     - feed-forward
     - none
     - none
   * - Settling, us
     - 29.0
     - 29.3
     - 33.2
     - 33.4
     - 34.9
     - 36.1
     - 34.3
     - 34.4
   * - Undershoot, mV
     - 254.6
     - 252.8
     - 36.8
     - 37.2
     - 37.3
     - 36.7
     - 10.2
     - 10.1

What the model leaves out
-------------------------

- The error amplifier's input common-mode range. Its NMOS pair is off while REF and FB are near 0 V at the start of RAMP, and the model's Gm is that at 0.7 V.
- The amplifier's and the feed-forward cell's inner poles. The cell's current peaks about 90 ns after a VOUT step in ``model_ffgm``, and the model's at once.
- The feed-forward cell's DC offset current into GATE (about 0.3 uA), and the pass array's gate-drain capacitance as a path from VOUT to GATE.
- The supply's 2 nH and its rail decoupling, and every supply current but the pass array's and the sense source's.
- Mismatch. The model is nominal at its corner.
