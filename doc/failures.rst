Design failures
===============

Each entry is a failure met while the first cut of horizon-rail was built, with its cause and its fix. Figures name the bench and corner that showed them.

Divider resistors with two terminals
------------------------------------

The first divider wrote each rppd with two terminals, and ngspice stopped with "unknown subckt rppd". The kit's rppd has a third terminal for the substrate, so every unit now has its bn pin tied to VSS.

Comparison operators in control scripts
---------------------------------------

A ``let`` with ``>`` or ``<`` in a ``.control`` block was read as file redirection, and the latch figure of ``sense_cmp`` was lost. Every bench uses ``gt`` and ``lt`` instead.

Sense source spread, first cut
------------------------------

The 1 mA sense source read 0.99, 1.11 and 1.27 mA at ss_cold, tt and ff_hot (``sense_cmp``). Lengthening the mirror to 3 um made it worse, because the diode's VSG reached 0.93 V at ss_cold and the output left saturation (0.86 mA). The mirror went back to 1 um with a W/L of 4 in the diode and the output at 168:2 fingers, which gives 0.89 to 1.14 mA with the ideal bias. With the real bias in front the spread is still -18% and +25% (``sense_off``), from drain-voltage mismatch in both mirror chains.

Discharge hold at ff_hot
------------------------

The current-limited discharge alone held VOUT through about 50 Ohm at ff_hot. A full-gate hold switch was added, on while DIS is high and the comparator reads below 50 mV, where it carries no more than the same 2 mA. The hold now measures 17 to 19 Ohm (``discharge``).

Bias mirror ratios
------------------

The bias outputs read 21% high (the 2 uA outputs) and 28% high (the minimum pass current) at first, from drain-voltage mismatch. The ratios were trimmed (0.17 reference ratio, 16 and 32 fingers), which centres them at tt but leaves the spread across corners.

Sense source spread with the real bias
--------------------------------------

With ``ldo_bias`` in front, the 1 mA source read 0.823 mA at ss_cold and 1.246 mA at ff_hot (``sense_off``), outside the 15% that the count bands assume. Drain-voltage mismatch in both mirror chains was the cause. Every bias mirror is now self-cascoded (a long lower device under an upper one of 16 times its W/L), and the source has a low-voltage cascode whose gate stays on its bias in every state. The source now spans 0.958 to 1.050 mA over the three corners and the two crossings.

Self-cascodes sized the wrong way round
---------------------------------------

The first self-cascodes had the wider device at the bottom, so its drain sat at 6 mV and the ramp current barely improved. The upper device now gets 16 times the W/L of the lower one, which brought the soft-start ramp spread from 12% to 4%.

Switched cascode gate delayed the source
----------------------------------------

Using the drain switch itself as the output cascode dumped its gate charge into the cascode bias, which only 2 uA could restore, and delayed the 1 mA source by about 230 ns. A separate cascode now stays on its bias and the switch sits below it, so the source starts within a few ns.

Error amplifier following VIN
-----------------------------

The first error amplifier passed only 0.15 to 0.3 of VIN ripple to GATE, because the NMOS sink's conductance was above the PMOS source's and the sink-side mirror carried VIN into GATE. A self-biased triode cascode barely helped, because the upper device's conductance still set the output. Both sink-side mirrors got fixed-bias cascodes, and the source mirror was shortened to 0.18 um.

Miller-mode output high at ff_hot
---------------------------------

In Miller mode at ff_hot and no load the output read +4.1% (``dcreg``). The low-level sink mirror ran at a VGS of 44 mV at 105 C, its diode-side cascode sat in triode, and the mirror carried 432 nA against 802 nA, leaving FB 28 mV high. A replica-biased cascode gate set the bias too low for the high level (mode 0 at ff_hot read -15%) and was dropped. The sink is now a self-cascode with 8u/2u lower and 80u/1u upper devices, which holds both lower drains at the same voltage. The worst output error over the corners is now -1.27 to +0.85% without mismatch.

Feed-forward mode at light load
-------------------------------

With the error amplifier at its low level, feed-forward mode at 100 nF gave 4 to 16 degrees of phase margin at 0 and 1 mA (``stb``, tt). The gate pole sat below crossover. The boost level of the amplifier (about 100 uS) now stays on in feed-forward mode after the ramp, which gives 48 to 62 degrees over the corners.

Feed-forward cell bias at enable
--------------------------------

The feed-forward cell's output node is biased through a back-to-back PMOS pseudo-resistor, which only conducts once a well junction is forward biased. After FF_EN rose, the node sat at VIN for more than 20 ms at ss_cold. EN is now differentiated by 5 pF and 1 MOhm, and the pulse shorts the pseudo-resistor for a few us, so the cell is biased within 10 us.

Logic wrong at transistor level
-------------------------------

The synthesised controller latched Miller mode at 2.9 us in ``ctrl_tr`` although the gate-level Icarus run of the same netlist was right. At ngspice's default tolerances (trapezoidal, reltol of 1e-3) the kit flip-flops lost their state between clock edges, so a flop with D tied high followed its clock. A reltol of 1e-4, or a trtol of 1, keeps the state. The transient benches with logic were then set to ``.option klu reltol=1e-4``, and gear integration stopped with 'timestep too small' at the clock edges. Both benches have changed since (see the co-simulated start-up and the controller bench at transistor level below).

Logic behind a source resistance
--------------------------------

With the input source's 0.5 Ohm in front of VIN, every start-up run stopped with 'timestep too small' at a clock edge, reported at the supply node. Runs of the controller alone show the same at 0.5 Ohm with sparse or KLU, trapezoidal or gear, any of reltol, trtol, chgtol, itl4, rshunt, gmin and xmu, with 1 nF on the node, and with the resistor written as a controlled source. The same run with 0.05 Ohm passes. The cause was not found. The logic therefore has its own supply pin, VDDL, which is bonded to VIN, and the start-up bench feeds it from the source side of the impedance while the analog core keeps the full 0.5 Ohm and 2 nH. This was a simulation limit. The start-up runs now co-simulate the controller at gate level (below), so the logic is back on VIN and the VDDL pin is gone.

With the logic on VDDL, the 1 nF and 100 nF start-up runs at tt still stopped at a clock edge (0.13 and 0.88 us), again at the supply node, while the same 1 nF run with 1 mOhm in place of 0.5 Ohm ran through. A node shunt of 1 GOhm (``rshunt=1e9``) let both runs pass the failing edges, but at about 2.7 min of CPU per simulated us. The start-up rows had no value at that point.

Simulation cost of the start-up runs
------------------------------------

The controller has 21 flip-flops and 132 kit cells. At transistor level with the tolerances above it costs about 20 s of CPU time per simulated us while it is clocked, and the whole circuit about 1 min per simulated us, so one 100 nF run to its settling figure would take about 40 minutes. The 4.7 uF run at tt had not ended after 30 minutes. The start-up bench is bounded at 8 minutes a run, so the runs that do not stop earlier time out, and the whole CI run took 15.5 minutes on 8 cores (first run of ``.ci/run`` in a clean clone).

Output capacitor branch at 1 nF
-------------------------------

The bench's output capacitor kept its external branch (0.5 nH and 10 mOhm) with 1 fF at 1 nF, which resonates near 200 GHz and stopped the transient. The branch now keeps 1 fF behind 1 MOhm when there is no external part.

Idle comparator tap in the operating point
------------------------------------------

One mismatch sample of ``dcreg`` at ss_cold (mode 2, 1.32 V, 0.8 V setting, sample 16) failed its operating point, with singular-matrix warnings on the comparator's rppd tap string in ``ldo_sense``, which carries no current while the comparator is off. The deck now gives every node 1 TOhm to ground, and that sample runs (-1.22 to +0.93% over its 20 samples).

Co-simulated start-up
---------------------

The start-up runs now simulate the synthesised controller at gate level in Icarus through ngspice's d_cosim, with the kit's Verilog cell models, while every analog block stays on transistors. Each controller output leaves its bridge into two kit inverters on VIN behind the full 0.5 Ohm and 2 nH, so the analog switches still see real edges. The 11 runs of the start-up bench and the 3 of ``ctrl_tr`` took 9.8 minutes on 8 cores shared with other runs, and 39 minutes of CPU (``signoff sim`` of both benches at every corner). A single start-up run took 74 to 242 s, and the 100 nF run at ss_cold took 205 s, read from the file times of its run folder with every core busy. The warm restart from 0.9 V with 4.7 uF in ``make startup-cases`` needs 2.7 ms of simulated time, because the current-limited discharge takes about 2 ms, and it was stopped after 153 minutes of CPU without a value. A 100 us stretch of the same run had taken 3.8 minutes.

Time reversal in the co-simulation
----------------------------------

The 4.7 uF run at tt and 0.9 V stopped being judged because ngspice printed "Error: time reversal ... in Icarus Shim VPI" at the latch (24.5 us). Icarus cannot step back, so an analog step that ngspice rejects after Icarus has already run past it is reported this way. The run repeats the same way each time. With an output delay of 1 ns in place of 100 ps, with a step limit of 5 or 10 ns, or with both, the same run ends cleanly, so the bench now uses a 1 ns delay and a 10 ns step limit.

READY before the reference arrived
----------------------------------

With 100 cycles (25 us) of RAMP, READY rose with the output 2.7% low at tt and 100 nF, and the review of the first cut saw 14% low at ss_cold. The soft start reaches 95% of VREF in 21.3, 24.2 and 27.4 us at ff_hot, tt and ss_cold (``softstart``), and approaches VREF slowly at the end, so SS_DONE stepped the reference by up to 100 mV. RAMP now lasts 160 cycles (40 us), and the output error when READY rises is -0.37 to +0.61% over the corners (``startup``, ``ready_error`` row).

Leakage charge in the operating point
-------------------------------------

At ff_hot the 100 nF and 4.7 uF runs never latched a mode. The controller's outputs are all low in the operating point, so the discharge was off there, and the off pass array's leakage lifted the output to about 140 mV. After RST_N rose the comparator read it as a charged output, and the controller took the 1400-cycle wait of a warm restart. On silicon the discharge runs for as long as RST_N is low, so the bench now starts the output at 0 V (``.ic``), and the output then reads 0.08 mV when SENSE starts at ff_hot with 100 nF.

Controller netlist at transistor level
--------------------------------------

With the controller's count at 1 nF moved into a short bench of its own (``ctrl_tr``), every corner stopped with 'timestep too small' at a clock edge under trapezoidal integration, with the supply stiff. Gear integration with 1 fF from every node to ground ran tt and ff_hot but still stopped at ss_cold, and 3 fF stopped at ff_hot. With 10 fF on every node, about one short wire, all three corners run and latch Miller mode. The bench also expected its comparator edge 4 us after reset release, which the eight armed cycles of RESET had turned into a count above T1, and it latched feed-forward. The edge now comes 125 ns into SENSE, as with 1 nF.

Reset pulse at the end of SENSE
-------------------------------

A 1 us reset pulse starting 21 us after reset release, near the end of SENSE, left 23 mV on 600 nF when SENSE started again, because the current-limited discharge runs only for the eight armed cycles of RESET. The count then ended after about 65 cycles instead of saturating at 80, and feed-forward was latched where none was meant (``make startup-cases``, tt). With 1 uF the same pulse left 16 mV and the count still saturated. Once T2 moved from 80 to 55 (see "Compensation bands"), the same pulse 1.5 us before the end of SENSE left 15.5 mV on 600 nF and the count still saturated, so none was latched (``make startup-cases``, tt). A capacitor just above T2 can still count short after such a pulse, so the datasheet is to state a minimum RST_N low time.

Compensation bands
------------------

Three redesigns of the bands were simulated with the mode forced in ``stb`` (both settings, 0, 1 and 10 mA) and none is kept.

1. Cc of 20 pF and the amplifier's low tail halved to 0.25 uA held Miller at no load to about 28 nF at tt, but only to about 16 nF at ff_hot. The cause at ff_hot was leakage: with only their gates at VSS, the off high and boost tails (36 um of width) leaked 0.43 uA into the pair, three times the low tail. A drain switch in series with each off tail cut that to 0.02 uA.
2. Cc of 40 to 80 pF with that switch and the minimum pass current in Miller mode raised from 60 to 80 uA (quiescent current 112.2 uA in mode 1) held Miller at no load to about 95 nF at ff_hot on the schematic. A quarter-size low tail reached the same band but lifted the output 4.2% at ff_hot and no load. Once the blocks were drawn, the extracted Miller path read 42.9 deg at 1 nF and 1 mA (tt), under the locked phase-margin row that the drawn first cut meets at 50.2 deg, so the change was withdrawn.
3. A coordinate search over the feed-forward cell (tail 4 to 24 uA, mirror 1:1 to 1:6, one to four coupling plates, Cf, Rf, a shunt on the output node and the amplifier's boost level) found no point above 42.1 deg over 47 to 680 nF at tt, ss_cold and ff_hot. Feed-forward at 10 mA below about 47 nF stays under 45 deg in every variant, because the gate node turns resistive above the coupling corner and crossover lands past 1/(Rf Cf). The binding points were ss_cold at no load near 47 nF and 1 mA near 470 to 680 nF.

The first cut's bands were then recorded at tt, ss_cold and ff_hot on the extracted core (``make pm-sweep``) and joined with the count map (``make count-map``) in the band table (``make bands``). Ranking every pair of thresholds on that table (``scripts/pm_sweep.py --bands ... --rank``) put T1 = 6 first, with every T2 from 48 to 63 equal, so T1 moved from 5 to 6 and T2 from 80 to 55, the middle of the gap between the counts of 220 nF and 330 nF. The worst row is still Miller at 15 nF at ff_hot (24.4 deg). The design notes on the band edges are in ``doc/compensation.rst``.

Compensation bands, the fourth design
-------------------------------------

The fourth design changed the three blocks at the causes that the review of the third landing measured, each block in its own configuration first (``signoff run signoff/ldo_erramp.toml``, ``ldo_ffgm.toml``, ``ldo_miller.toml``) and then together with the mode forced in ``stb`` on the schematic. Each try, with what was kept:

1. Miller path. With the transmission gate at its old size and moved to the GATE end, the gate read 36% of Rz at ss_cold, where GATE sits at 0.38 to 0.68 V and both devices are near threshold. A sweep of its width settled on 40 um and 80 um (``miller_switch``: 1.2% of Rz at tt, 7.2% at ss_cold, 0.5% at ff_hot, 8.8% at the ss_cold_fastrc crossing). Cc raised to 60 pF alone, with the amplifier of the third landing, held ff_hot at no load only to 42.9 deg at 15 nF and 37.3 deg at 22 nF; the amplifier's lower Gm at the low level brought those to 56.8 and 49.8 deg. A larger Rz was a weak lever: 16.7 kOhm cost the 1 nF case at 10 mA its margin (60 deg against 67 deg), so Rz stays at 10 kOhm with Rz Cc near the third landing's.
2. Error amplifier. A quarter of the low tail's current had lifted the output 4.2% at ff_hot before, so the low level got its own pair at the same 0.5 uA with 57 kOhm in each source. More degeneration pushed the output error in Miller mode at ff_hot past 4%, because the mirrors' offset current is referred through Gm. Feeding the replica's current into the degenerated pair's tail left it no headroom, so the replica feeds the high levels' tail.
3. Feed-forward cell. A lag-lead of 6 kOhm lost margin at 47 to 100 nF and 20 pF at 100 to 330 nF (both ff_hot); 9 kOhm and 30 pF were kept. A lag-lead capacitor left floating while switched out gave the none mode's operating point no solution at ss_cold, so it is held at VIN there. The sink mirror's upper devices were widened because supply rejection at 10 mA and ss_cold had fallen with the cell's current reaching GATE whole.
4. None mode's bottom edge at ss_cold. With the replica mirrored 1:1 into the tail in both modes, the sweeps on the extracted core left one row of the band table under 45 deg for the best thresholds (T1 = 6, T2 from 23 to 30): none at 150 nF, 10 mA, 0.8 V, ss_cold, 44.9 deg (47.7 deg on the schematic). The edge scales as A over the gate pole, and both fall as the tail's current rises, so the high level got its own mirror of the replica at 1:1.5 (``xmtrh``), leaving feed-forward mode's 1:1, where a larger beta Gm shrinks the cell's lead doublet. On the schematic the same point read 51.9 deg, the ground current at 10 mA rose from 60 to 68 uA over no load to 89 to 95 uA (tt and ss_cold, under 1% of the load) and the tail's headroom from the replica mirror fell from 259 to 250 mV (``ea_tail_headroom``, ss_cold). The ``ea`` bench's replica of the tail mirror moved to the new device, because at the high level the old one no longer carries current and read -95 mV. On the extracted core, none and feed-forward modes swept again at every corner, the same point read 49.7 deg, and the band table held 45 deg on every row (worst 46.1 deg, feed-forward at 47 nF, ff_hot).
5. Miller mode's load step. The low level's 0.5 uA slews Cc of 60 pF at about 8 mV/us, so a 0.1 to 10 mA step in Miller mode leaves 231 to 287 mV of undershoot and 32 to 45 us outside 4% at 1 and 15 nF (``make load-steps``, tt, ss_cold and ff_hot). A larger low-level current raises the output error through the mirrors' offset, and the load-tracking tail in Miller mode would raise Gm about thirtyfold at 10 mA, past Miller's top edge. No slew boost was built, so the figure stands in the notes on the compensation bands.
6. The short warm restart with 4.7 uF (``make startup-cases``, ``warm_4u7_short``). It first ran with the start-up bench's ripple window and 10 mA load at their default time of 54 us, inside the discharge wait, so the load pulled 4.7 uF below ground through the discharge devices (-134 mV when SENSE began) and the case latched none at 421 us from a start that it did not mean. The case now sets the window past the run's end. Run so from 80 mV, SENSE had not begun by the run's end at 480 us, because without the load the discharge to 50 mV had taken over 125 us before the 350 us wait. The case now starts from 60 mV and runs 600 us, and latches none 417 us after RST_N release, with SENSE from 412 us (``make startup-cases``, ``--only warm_4u7_short``, commit c37ff00, 59 minutes of CPU).
7. The controller at transistor level (``ctrl_tr``, ``ctrl_latch`` row). With T2 = 27 the synthesised netlist, run at tt in the sign-off of ``.ci/run`` on commit 30b8e1f, stopped at 1.63 us with 'timestep too small' at the clock node. The bench now puts 1 TOhm from every node to ground, as ``stb`` and ``dcreg`` do, and latches Miller at tt, ss_cold and ff_hot (``signoff sim``, one run each). The same CI run also lost one of 2160 output-error runs (tt, feed-forward mode, 1.32 V, sample 13) to the bench's 2-minute time-out while two start-up cases ran on the same machine beside it. The next CI run, on a quiet machine, lost the same run again, so the cause was the operating point and not the load: in that sample gmin and source stepping fail, and the transient operating point that ngspice falls back to does not finish. A ``.nodeset`` of the output's target first fixed that sample (0.895479 V, -0.50%, the value that a 20 us supply ramp and 300 us of transient reach), but in the CI run on commit b6cf668 it sent another sample (ss_cold, feed-forward mode, 1.32 V, 0.9 V, 1 mA, sample 14) into the transient fallback, which stopped after its 10 us unsettled at -5.55% and failed the output-error row. Run alone, both samples converge when the operating point skips the plain Newton try and starts with gmin stepping (``.option noopiter``): -0.502% and +0.008%, the latter equal to a converged run without the nodeset and to a supply sweep from 0 V. ngspice's KLU solver also solved both, but left 8 of the 1440 runs at ss_cold and ff_hot without an operating point (``signoff sim``, all at ss_cold, modes none and feed-forward). With ``noopiter`` those 8, the two samples above and 36 other runs drawn from the three corners all converge, the 36 to within 0.001% of their earlier values, so the bench uses ``noopiter``. A longer transient fallback (1 ms) did not help, because the failed stepping leaves NaN in the bias mirrors from which it starts. The same CI run also lost the load step at ss_cold to its 15-minute time-out, with the tt and ff_hot runs finishing at 14.5 minutes while two other workers ran on the machine. Run alone with KLU, the load step at tt took 9.8 minutes (37.05 mV against 36.84 with Sparse), so the bench uses KLU and its time-out is 25 minutes. The loop-gain bench's one operating point from the transient fallback (ss_cold, 4.7 uF, 1 mA) converges with ``noopiter`` (88.9 deg against 89.3), so it uses ``noopiter`` as well.
8. CI time. The whole ``.ci/run`` on commit 713dff7 ended green but took 3865 s on 8 cores, over the 60 minutes it should stay under. The times of the run folders in its sign-off show where the time went. The 2160 output-error runs filled the eight workers for the first 1683 s, at about 6.1 s each. The start-up runs followed from 1760 to 2807 s, and the transistor load step, queued behind them, ran from 2377 to 3178 s at about 13 minutes a corner with the supply ripple on for all of its 30 us. The three faults then took 402 s, most of it the model bench's own transistor load step at tt, and the three drawn blocks' configurations another 96 s after the regulator's.

   The load step now ends 10 us after the step begins, with the ripple from 2 us on, where its 3 us mean before the step starts. Run alone at tt with ``signoff sim``, core extracted, it took 223 s against 9.8 minutes, and the undershoot moved from 37.05 to 37.17 mV. The model bench takes that deck as it is, and the drawn blocks' configurations run in the background beside the regulator's. The whole ``.ci/run`` on commit 0862c59 (clean clone, empty HOME, nothing else running) then took 2808 s: 172 s to build and test, 2385 s for the spec group, with the output-error runs to 1517 s and the start-up runs from 1577 to 2385 s, and 250 s for the faults.

   The output-error runs stay the largest part. Run alone, one of them spends 2.2 s reading and expanding the netlist with its mismatch and 2.3 s on the operating point, 780 Newton iterations of dynamic gmin stepping, in which five steps fail and are retried with a smaller change of gmin, the first on NaN at the supply's inner node. Tries on the operating point, on the first sample at tt (none mode, 1.14 V, 0.8 V, no load) and for two of them on the three samples that had needed ``noopiter`` or the node shunt, were not kept. A different gmin factor (3 to 100), KLU, no node shunt and looser tolerances left 780 to 880 iterations. A node shunt of 1 GOhm in place of 1 TOhm left 558, but it loads the output and moved the error by 0.013 points. Old-style gmin stepping in 3 to 20 steps cut them to 485 to 685, but in every run its stepping failed and source stepping finished the solution, the path that had failed outright on the first sample with gmin stepping off, so it was not taken without a run of all 2160. An ``itl2`` of 15 or 30 cut some samples and raised one to 2757 and 3574 iterations. Without the idle sense block the operating point took 328 iterations, but ties of 1 MOhm and 1 GOhm on its floating inner nodes left 709 and 897. The 2160 runs that the output-error row asks for (36 conditions, 20 samples and three corners) therefore take about 25 minutes, close to the aim of 30 minutes by themselves, and the aim stays on the pending list as ``ci_time``.


Kit rule deck
-------------

The project's rule script (``make layout-rules``) was compared with the kit's KLayout deck on small layouts. The deck's Metal1 spacing check beside wide lines (M1.e) gave no marker for two 0.5 um lines 0.21 um apart, because it measures shielded, and the same pattern is used for Mn.e, Mn.f and TM2.bR. Its LU.b check flags an N+ area only when no part of it lies within 20 um of a tie, so an area running from 4 to 30 um gave no marker. The script measures both unshielded and for every part of an area, and reports them.

Real-number model
-----------------

The model of the analog core (``doc/model.rst``) met these failures while it was built, each at tt unless named.

1. The pass array's equation without DIBL fitted the ``model_pass`` sweep to 6% rms in current, but read 10 to 14% high at a 1.1 V drop and full drive, where the 4.7 uF start-up begins, and 5 to 6% low at a 0.3 V drop near 10 mA. A threshold that falls with the drop (sigma, 33 mV/V) brought the fit to 2.3% rms, with 95% of the points within 4.6% and the worst, at 50 uA and less, within 8%.
2. The feed-forward cell's limits were first read against its current at rest. Each large step follows the return of the one before by 3 us, whose tail was still about 3 uA, so the sourced limit read 8% high on a synthetic trace of known answer. Each step is now read against the current just before it.
3. A parameter file with a name missing printed the model's error and then hung. The testbench's clock took its half-period from the clock frequency before the plusargs had set it, which is a zero delay at time 0, so ``$fatal`` never ended the run. The clock now starts once the plusargs are read, and a test plants a missing, an unknown and a garbled parameter.
4. With a 1 ns step the model took 30 s for each millisecond of a 4.7 uF start-up, which put the state machine's bench, with two warm restarts of 4.7 uF, near its 5-minute budget. The step is 2 ns, the disabled amplifier's pull-up on GATE is integrated exactly, and the loop's blocks are skipped while LOOP_EN is low. A millisecond now takes about 18 s, the bench 73 s, and the figures moved by under 0.2 mV and 0.01 us.
5. The transistor load step (``benches/loadstep.sp``) took 11.6 minutes of CPU at tt for 49707 time points, most of them on the ripple's 2 ns edges, and the model bench's run at tt took 15 minutes on a loaded machine, at its budget. KLU ran the deck in 10 minutes and moved the undershoot from 36.84 to 37.05 mV, so it was not taken. The bench now stops the deck 10 us after the step, where the output has long recovered, and starts it first, beside the block runs. The undershoot stayed at 36.84 mV and the run at tt took 8 minutes. The load-step bench later took KLU for its own time-out ("Compensation bands, the fourth design", item 7), so the model bench's transistor run uses KLU too; in the CI run on commit 713dff7 the transistors read 37.0 mV and the model agreement 1.25%.
6. In a ``.control`` loop, ``pass_dc_$drop.txt`` was read as the variable ``drop.txt`` and the sweep wrote no file. The sweep now appends every drop to one file, with the drop in a column of its own.

Slew boost
----------

The slew boost (``circuits/ldo_slew.spice``) met these failures while it was built. Runs are ``loadstep_modes`` in Miller mode at 0.9 V unless named.

1. Detector bias at zero VGS. Each detector gate first reached its diode through two series devices with their gates on the middle node, so the path ran at off-current level. Gate and junction leakage then held the PMOS gate 37 mV above its diode at tt and 87 mV at ss_cold (the cell alone, schematic), and the fall side fired only after 96 mV. One long, narrow device on the upper stacked diode's gate now biases each gate, so its conductance follows the bias current, and the offset is under 1 mV at every corner.
2. DIBL in the NMOS mirrors. At 1 um length the rise detector carried 0.96 uA in place of 0.5 uA with its drain near VIN, and the fall detector idled at 0.95 uA against its 1 uA reference, leaking 15 nA into Cc's plate at ff_hot. NMOS cascodes now hold each drain at its diode's level, and the detector currents sit within 5% of their ratios.
3. Relay oscillation at 15 nF. With a threshold near 28 mV and a fixed 80 uA boost, the boost drove GATE 0.1 V past the load's level before the output turned, and the two detectors fired in turn (40 mV either way at a 0.6 us period for the whole hold, tt, schematic). A reference ratio of 1.5, or the reference gate high-passed at 0.5 us through 1 MOhm, did not stop it. Each reference diode is now coupled to VOUT through 0.5 pF, so its own 1/gm high-passes VOUT at about 70 ns: the fall reference weakens while VOUT falls and recovers as it turns. 15 nF then read 57 mV down and 43 mV up at tt.
4. Cycling at light load after the release at 15 nF. A fixed source drove GATE to VIN on the release, the output then fell at the 0.12 mA of load alone until the fall side fired, and the cycle repeated (0.865 to 0.93 V at a 7 us period, tt, schematic). The source now runs through a replica of 1/30 of the pass array with its gate on Cc's plate, so the boost fades as the pass turns off. A 1/120 replica left 111 mV of overshoot at 1 nF, and 1/30 gave 77 mV.
5. No operating point at ss_cold. With 40 um bias devices on the detector gates, gmin and source stepping failed in the extracted core at 15 nF, and the transient fallback left the rise side on. With 10 um devices and 1 pF of coupling the load step converged, but the stability bench at 1 nF, no load, 0.8 V did not, and read 318.9 deg from an unsettled state. 4 um bias devices and 2 pF of coupling keep the gates' time constants at 10 us and more, and both cases now converge.

6. Recovery from an output short in Miller mode (``make shorts``, core extracted, commit 4863c15). During a 60 us short the detectors' AC-coupled gates settle at the shorted level, so on the release the rise detector stays on for the gates' 10 to 90 us, holds GATE up and leaves the output 7 to 15.9% low 100 us after the release at 1 and 15 nF. Attempt 1 held both detector gates on their diodes while the current limit holds GATE, from a flag in ``ldo_ilim`` (a small copy of its pull-up against a weak sink). On the release Cc then lifted GATE with VOUT before the boost was armed again, and the output stayed 52 to 77% low at tt and ff_hot at 1 nF (``short``, 0.1 Ohm, a copy of the merged design). It was not kept, and the case stays open (``miller_short_recovery``).

Current limit
-------------

The current limit (``circuits/ldo_ilim.spice``) met these failures while it was built.

1. A plain replica mirror in weak inversion. The first cell mirrored a 1/300 replica's current 83:1 through a plain NMOS mirror. At 25 to 40 uA its devices ran at 0.22 V of VGS, where the drain voltage moves the current strongly, and the mirror measured 55:1 with its output at 0.7 V. The limit came out at 7.3 to 10.4 mA at tt. Every mirror in the cell is now self-cascoded, and the limit read 19.3 to 27.1 mA over the three corners from 0 to 0.85 V (schematic, feed-forward mode).
2. The limit's crossover far too high. A 1/300 replica into a 40:1 mirror gives about 10 uS from GATE to the comparison node, and with 0.1 pF of Miller capacitance the loop crossed at 10 to 30 MHz, near the mirror's and the output's poles (``ilim_stb``, 22 to 41 deg at 1 nF in none and feed-forward modes, schematic). The Miller capacitor cannot simply grow, because it loads GATE while idle. A 1/600 replica into an 80:1 mirror (about 2.5 uS) and 0.2 pF put the crossover at 1.5 to 3.9 MHz with 66 to 77 deg at 100 nF and 4.7 uF (tt).
3. 1 nF in none and feed-forward modes. There the output's own pole and the feed-forward cell's path lift the loop gain between 100 kHz and 1 MHz, and the limit's loop crossed again at 11 to 20 MHz. 100 kOhm of rppd in series with the Miller capacitor, a zero near 8 MHz, gave 36 to 89 deg in none mode and 37 to 40 deg in feed-forward mode (tt, schematic). 200 kOhm raised feed-forward mode to 38 to 50 deg but dropped none mode at 0.8 V to 12 deg, so 100 kOhm was kept. These cases are not met, and they lie outside both modes' bands: 1 nF always counts Miller mode, and the regulation loop itself reads -34 to 26 deg at 1 nF in none and feed-forward modes.
4. Recovery from a short in Miller mode at 1 nF. On release the output charged 1 nF at the limit in about 40 ns, Cc lifted GATE with VOUT until the pass turned off, and the output then rose only as fast as the amplifier's low level slews Cc. Without the slew boost it was back within 4% after 57.8 us at tt and 75.2 us at ss_cold, against the bound of 50 us (C x 0.9 V / I_lim + 50 us). The slew boost removes this case (``doc/results/short_circuit.csv``).
5. The quiescent current in Miller mode. The iq bench read 110.7 uA in Miller mode before the limit and 93.1 uA with it. The two operating points differed only in the sense block, whose source-off latch had sat at a metastable 0.61 V on both sides, drawing about 18 uA, because with DIS and the comparator both low its cross-coupled pair is bistable. The iq bench now starts that latch set, as a cold start leaves it, so the figure no longer depends on where the solver lands.

Feed-forward above its band
---------------------------

1. The replica mirrored 1:2 into the boost tail, on top of a 45 pF lag-lead capacitor. The dip at 330 nF and 10 mA moved by under 0.6 deg, but 4.7 uF at 10 mA fell from 46.5 to 42.8 deg, because the smaller tail raised Re and lowered GATE's pole, which the 4.7 uF crossover sits just above (ff_hot, extracted). Supply rejection did not move. The mirror stays 1:1, and Cf went from 4 to 5 pF instead.
2. Supply rejection at DC at ff_hot. A copy of the psrr deck with 0 V sources in GATE's branches showed the feed-forward cell's sink rising 0.68 uA more than its source per volt of supply. Three changes did not help: the cell's lower sink devices twice as long (36.05 dB), the amplifier's lower sink devices twice as long (35.5 dB), and the cell's lower fold devices four times longer (34.4 dB, because the larger drop moved the pair's drain and the cell's balance). Cutting the cell off GATE gave 38.4 dB, which pointed at the fold, whose PMOS output sees the whole supply step. The whole fold is now 1.5 um long at the same W/L (38.2 dB at ff_hot, extracted). 2 um read 38.4 dB on the schematic, but it would put a pole near 3 MHz on the pair's drain, where the 10 mA crossovers at 15 to 22 nF lie, and it was not taken.
3. The lag-lead capacitor as four devices. ``signoff run signoff/ldo_ffgm.toml`` failed DRC on MIM.g, because the four 86.3 um squares that made Cl = 45 pF are 7448 um2 each, over the kit's 5625 um2 per device. Cl is now six devices of 70.5 um, with a third row of capacitors in the cell's placement.

The whole CI on the merged design
---------------------------------

``.ci/run`` on commit 513e76b (clean clone, empty HOME) took 3130 s and ended with SIGNOFF FAIL on two rows, while the three drawn blocks signed off.

1. ``ctrl_latch``. The controller's netlist at transistor level stopped at tt with 'timestep too small' at rst_n, 2.63 us into the run, after READY's wait went to 200 cycles and the logic was synthesised again. A step limit of 5 ns on the transient (``benches/ctrl_tr.sp``) let tt, ss_cold and ff_hot latch Miller (``signoff sim``); so did 20 fF in place of 10 fF on every node. The step limit was kept, and no whole CI has run on it.
2. ``vout_accuracy``. One run of 2160 gave no value: ss_cold, 10 mA, none mode, 1.32 V, 0.8 V, mismatch sample 15, whose operating point fails in gmin and source stepping and then in the transient fallback. It fails alone too, so it is not the load of the machine. It appeared with the slew boost and the current limit in the core, whose disabled or idle nodes are high-ohmic. It is not mended yet and stands on the pending list.
