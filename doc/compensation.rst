Compensation bands: design notes
================================

These notes place the poles and zeros of the loop at the edge of each compensation band, and name what moves each edge. Small-signal figures come from ``make poles`` (``benches/poles.sp``, recorded in ``doc/results/poles.csv``): the operating point of the closed loop in each mode at 0, 1 and 10 mA, the gate node's admittance with VOUT held at AC ground, and the amplifier's transconductance from an AC source in series with the reference, on the schematic because they read device probes. Margins and crossovers come from ``make pm-sweep`` at tt, ss_cold and ff_hot (``doc/results/pm_sweep_CORNER.csv``), which simulates the drawn error amplifier, feed-forward cell and Miller path extracted. The band table that joins them with the count map is ``doc/results/bands.csv`` (``make bands``).

Symbols: gm_p is the pass array's transconductance, Gm the error amplifier's, Re its output resistance and A = Gm Re its gain, Cg the gate node's capacitance, Co the output capacitor, beta the divider ratio (0.875 at 0.8 V, 0.778 at 0.9 V). Cc and Rz form the Miller path. The feed-forward cell high-passes VOUT through Cf and Rf into a pair of gm_f each and drives g_ff into GATE. Rl and Cl are the lag-lead from GATE to VIN that feed-forward mode switches in. The band plan below gives the third landing's values (Cc = 10 pF, Rz = 50 kOhm, Cf = 2 pF, Rf = 80 kOhm, the cell reaching GATE through Ck = 10 pF, no lag-lead); the fourth design's are in "The changed design".

Band plan
---------

The plan was written before the circuits changed, from the third landing's poles and sweeps; it is kept as it was, and the sections after it record what the changed circuits measure.

Each mode must hold 45 deg (aim 55) at 0, 1 and 10 mA and both settings over every capacitor that the count can place in it at any corner or seed. The count map gives these counts on the E6 steps (nominal at the three corners, 20 seeds at tt):

.. list-table::
   :header-rows: 1

   * - Capacitor
     - 1 to 4.7 nF
     - 6.8 nF
     - 10 nF
     - 15 nF
     - 22 nF
     - 33 nF
     - 47 nF
     - 68 nF
     - 100 nF
     - 150 nF
     - 220 nF
     - 330 nF
   * - Count
     - 2
     - 3
     - 3 to 4
     - 4 to 5
     - 5 to 6
     - 7 to 9
     - 10 to 11
     - 14 to 16
     - 20 to 22
     - 30 to 33
     - 43 to 47
     - 55 (saturated)

One count spans about 5 nF, so T1 sets where Miller hands over to feed-forward and both modes must hold on the capacitor at the handover. The plan aims at T1 = 5 and T2 = 55: Miller from 1 to 15 nF, feed-forward from 15 nF to 4.7 uF (a short reset only shortens a count, so feed-forward must also hold above its band), and none from 330 nF to 4.7 uF. T1 = 4 moves the handover to 10 nF and T1 = 6 to 22 nF, so the thresholds are set from the band table once the edges are measured.

.. list-table::
   :header-rows: 1
   :widths: 14 14 30 20 22

   * - Edge
     - Binding case
     - What sets it
     - Before the change (the third landing's poles and sweeps)
     - Change
   * - Miller, top, 15 nF
     - 0 mA, ff_hot
     - Crossover near beta Gm / (2 pi Cc) must stay under the output pole gm_p / (2 pi Co), so the edge scales as gm_p,min Cc / (beta Gm). The zero 1 / (2 pi Rz Cc) stays near 320 kHz.
     - gm_p,min 1.53 mS, Gm 14.8 uS (1.5 times tt's, from the off tails' leakage), Cc 10 pF: edge 2.2 to 3.3 nF
     - Cc 40 pF, the low level's Gm back under 10 uS at ff_hot by drain switches on the off tails and lower again by degeneration at the same current: about 8 times, to about 20 nF
   * - Miller, 1 nF
     - 1 and 10 mA, extracted
     - Above the zero the loop flattens at beta Gm Rz gm_p / (s Co). That second crossover must stay under the pole of Rz and the gate node, so beta Gm Rz stays well under 1
     - Rz 50 kOhm: beta Gm Rz 0.42 at tt; 1 nF reads 49.6 deg at tt
     - Rz 12.5 kOhm (Rz Cc unchanged), beta Gm Rz under 0.1; transmission gate under 10% of Rz at ss_cold
   * - Feed-forward, bottom, 15 nF
     - 10 mA
     - With gm_p near 80 mS the crossover lies near 2 MHz, above 1 / (2 pi Rf Cf). A lag-lead Rl, Cl from GATE to VIN makes the gate node resistive (Rl) between 1 / (2 pi Rl Cl) and 1 / (2 pi Rl Cg), which holds the phase there
     - No listed lag-lead; the cell reaches GATE through Ck = 10 pF into a low-ohmic node (12.4 pF effective): edge 33 to 68 nF
     - Lag-lead of rppd Rl and cap_cmim Cl to VIN switched in only in feed-forward mode, the cell's current into GATE whole, EA tail that follows the load
   * - Feed-forward, top, 4.7 uF
     - 1 mA
     - Crossover between the gate pole and the lead zero (1 + g_ff / (beta Gm)) Rf Cf; the lag-lead's low-frequency pole 1 / (2 pi Re Cl) must stay below the output's crossover
     - 38 to 44 deg from 330 nF to 4.7 uF
     - Same lag-lead; g_ff from gm/I at a tail of at most 18 uA
   * - None, bottom, 330 nF
     - 10 mA, ss_cold
     - Gate pole 1 / (2 pi Re Cg) above the crossover beta A gm_p / (2 pi Co), so the edge scales as beta Gm Re^2 Cg gm_p
     - Cg 1.31 pF, Re 0.08 MOhm: edge about 330 to 470 nF at ss_cold
     - Tail that takes at most 1% of the pass current from a replica of the pass array (Re falls with the load), disabled cell at most 0.1 pF on GATE, Miller path opened at its GATE end

A small-signal model of the feed-forward loop (gate admittance 1/Re + s Cg + 1/(Rl + 1/(s Cl)), injected current (beta Gm + g_ff s Rf Cf / (1 + s Rf Cf)) v_out, output admittance 1/Ro + s Co with 10 mOhm ESR), fed with the tt values of ``doc/results/poles.csv`` and Cg = 1.2 pF, chose the starting values. Without a lag-lead it gives 12 deg at 22 nF and 10 mA. With Rl = 100 kOhm and Cl = 10 pF it gives 25 deg there, and with Rl = 15 to 20 kOhm, Cl = 20 to 40 pF, g_ff = 300 to 600 uS and Rf Cf = 0.5 to 1.6 us it holds 52 to 60 deg at 0, 1 and 10 mA from 15 nF to 4.7 uF. The model leaves out the pass device's gate-drain capacitance and the cell's own poles, so the sweeps decide.

The changed design
------------------

The fourth design makes the changes of the plan's last column in the three blocks. Each block's sizes and their reasons are beside its devices in ``circuits/``.

- **Error amplifier** (``ldo_erramp``). A replica of 1/1200 of the pass array on GATE carries 9 to 10 uA at 10 mA and under 0.3 uA at no load, and feeds it 1:1.5 into the high level's tail in none mode and 1:1 into the boost level's in feed-forward mode, where a larger beta Gm would shrink the cell's lead doublet. The loop through the replica lowers Re rather than raising it (its gain read -0.3 to -0.4 at 10 mA and about -0.1 at 1 mA on the 1:1 mirror, from Re with the replica's gate held and free), and it left the gate pole where it was. The low level has its own pair at 0.5 uA with 57 kOhm in each source, and the off tails are cut at their drains, so that Gm at the low level reads 5.8 to 6.4 uS at every corner.
- **Feed-forward cell** (``ldo_ffgm``). Rf Cf is 125 kOhm and 5 pF (0.63 us), the pair of gm_f = 171 to 228 uS runs in weak inversion at 5.5 uA a side, and its current reaches GATE whole through folded 1:3 mirrors, so g_ff = 3 gm_f. Feed-forward mode switches in the lag-lead Rl = 9 kOhm (rppd) and Cl = 45 pF (cap_cmim to VIN), with the switch at the resistor's far end. The fold's PMOS mirror is 1.5 um long, because its output sees the whole supply step. Cf was 4 pF and Cl 30 pF until feed-forward was made to hold above its band (see "Feed-forward above its band, as built").
- **Miller path** (``ldo_miller``). Cc = 60 pF and Rz = 10 kOhm, with the transmission gate (40 um and 80 um) at the GATE end, so that the other modes see only the gate's junctions.

The loop parameters that ``make poles`` reads from the changed circuits, over tt, ss_cold and ff_hot, both settings (schematic; Rs and Cs are the branch that the mode switches onto GATE, read from GATE's admittance at 10 MHz and 10 kHz):

.. list-table::
   :header-rows: 1

   * - Mode, load
     - Gm (uS)
     - Re (MOhm)
     - A
     - Gate 3 dB point
     - Rs, Cs
   * - Miller, 0 mA
     - 5.82 to 5.94
     - 2.58 to 6.64
     - 15 to 39
     - 363 Hz to 1.1 kHz
     - 8.9 to 10.8 kOhm, 54 to 66 pF
   * - Miller, 10 mA
     - 6.20 to 6.42
     - 4.5 to 6.7
     - 29 to 42
     - 379 to 640 Hz
     - as at 0 mA
   * - Feed-forward, 0 mA
     - 108 to 129
     - 0.039 to 0.28
     - 4.2 to 36
     - 11 to 83 kHz
     - 6.9 to 12.1 kOhm, 40.4 to 49.2 pF
   * - Feed-forward, 10 mA
     - 221 to 260
     - 0.12 to 0.16
     - 32 to 35
     - 23 to 24 kHz
     - 7.7 to 8.7 kOhm, 39.5 to 48.9 pF
   * - None, 0 mA
     - 519 to 616
     - 0.028 to 0.075
     - 15 to 46
     - 1.9 to 5.8 MHz
     - open
   * - None, 10 mA
     - 1110 to 1310
     - 0.024 to 0.029
     - 31 to 32
     - 2.3 to 3.4 MHz
     - open

The feed-forward rows were read after Cl went to 45 pF, Cf to 5 pF and the cell's fold to 1.5 um; A at 10 mA reads 32 to 35 against 37 to 40 before, and the larger Cl moved the gate's 3 dB point down. In none and Miller mode every figure is as before. The lowest gains are at ff_hot and no load, where the pass carries 34 uA and GATE sits within 0.14 V of VIN. The quiescent current at tt and no load reads 107.3, 110.7 and 111.8 uA in none, Miller and feed-forward mode (``iq`` in the sign-off of `.ci/run` on commit 30b8e1f, core extracted).

GATE's capacitance
------------------

The admittance gives Cg, GATE's capacitance without the switched branch. Beside the pass array's own (``cgp_pf``, its devices' gate capacitance with the overlaps, 0.55 to 0.77 pF), GATE carries (``doc/results/poles.csv``, schematic, both settings):

.. list-table::
   :header-rows: 1

   * - Mode
     - 0 mA
     - 1 mA
     - 10 mA
   * - Miller (Cc and Rz listed apart)
     - 0.39 to 0.42 pF
     - 0.35 to 0.41 pF
     - 0.34 to 0.41 pF
   * - Feed-forward (Rl and Cl listed apart)
     - 0.54 to 0.72 pF
     - 0.42 to 0.65 pF
     - 0.50 to 0.77 pF
   * - None
     - 0.38 to 0.55 pF
     - 0.59 to 0.75 pF
     - 0.77 to 1.42 pF

In none mode GATE stays within 0.5 pF of the pass array's own only at no load at tt and ff_hot; at 1 and 10 mA it carries up to 1.42 pF more (ss_cold, 10 mA). Most of that is the replica's loop, which lowers Re and raises the apparent capacitance together. Measured with the replica mirrored 1:1 into the high level's tail, before its 1:1.5 mirror (0.70 to 1.15 pF more at 10 mA then), and its gate held for AC (a 1 MH and 1 F copy of the bench), GATE carried 0.41 pF more at tt and 0.73 pF at ss_cold at 10 mA, Re rose from 0.034 to 0.046 MOhm (tt) and A from 36 to 49, and the gate pole stayed at 2.86 to 2.87 MHz; that copy was not run again on the 1:1.5 mirror. The rest is the amplifier's output devices, which the load-tracking tail drives harder at 10 mA; the open transmission gate adds 0.06 pF and the disabled feed-forward cell 0.02 pF (copies of the bench with each block removed). The budget of 0.5 pF is not met in none mode at load, and stays on the pending list as ``gate_cap``; since the edge scales with A over the gate pole rather than with Cg alone, the replica's share of it does not cost margin.

Where the bands end
-------------------

Worst margin over 0, 1 and 10 mA and both settings, from the three sweeps on the extracted core (``make pm-sweep``). The none and feed-forward modes ran again at every corner after the high level's replica mirror went to 1:1.5 (``scripts/pm_sweep.py --modes 0,2``), all with the bench's 1 TOhm shunt. The Miller rows were kept from the runs before: in Miller mode the replica, both its mirrors and the switch to the new one are off, so the change reaches no node of that loop. Of those, tt and ss_cold ran without the shunt and ff_hot with it; six tt points run again with it moved by at most 0.01 deg. Against the runs before the 1:1.5 mirror, feed-forward moved by at most 0.3 deg at any point (ff_hot) and none rose by up to 7.2 deg. The row for feed-forward above its bottom edge was measured after Cl went to 45 pF, Cf to 5 pF and the cell's fold to 1.5 um, with the stability bench run directly on the E6 steps from 22 nF to 4.7 uF (1 and 10 mA at tt and ss_cold, and 0, 1 and 10 mA at ff_hot). The other rows, ``doc/results/pm_sweep_CORNER.csv`` and ``doc/results/bands.csv`` still hold the figures from before that change.

.. list-table::
   :header-rows: 1

   * - Edge
     - Binding load
     - tt
     - ss_cold
     - ff_hot
   * - Miller, top
     - 0 mA
     - 48.8 deg at 33 nF, 42.6 at 47 nF
     - 54.5 deg at 33 nF, 47.7 at 47 nF, 41.4 at 68 nF
     - 52.6 deg at 22 nF, 46.0 at 33 nF, 41.2 at 47 nF
   * - Miller, 1 nF
     - 10 mA
     - 65.5 deg
     - 65.5 deg
     - 65.9 deg
   * - Feed-forward, bottom
     - 10 mA
     - 43.8 deg at 10 nF, 49.5 at 15 nF
     - 41.2 deg at 10 nF, 47.9 at 15 nF
     - 40.9 deg at 6.8 nF, 46.9 at 10 nF
   * - Feed-forward, above the bottom edge
     - 1 and 10 mA
     - 50.4 deg at 680 nF, the least from 22 nF to 4.7 uF at 1 and 10 mA
     - 52.7 deg at 22 nF, the least from 22 nF to 4.7 uF at 1 and 10 mA
     - 50.8 deg at 68 and 100 nF (1 mA); 45.9 deg at 680 nF, the least from 22 nF to 4.7 uF (10 mA)
   * - None, bottom
     - 10 mA
     - 37.9 deg at 68 nF, 45.3 at 100 nF
     - 41.6 deg at 100 nF, 49.7 at 150 nF
     - 44.4 deg at 100 nF, 52.7 at 150 nF

Against the third landing, Miller's top edge moved from 2.2 to 3.3 nF to 33 to 47 nF at ff_hot, feed-forward's bottom edge from 33 to 68 nF to 10 to 15 nF, and none's from 330 nF (ss_cold) to 100 to 150 nF. The bands now overlap: Miller and feed-forward both hold from 15 to 22 nF at every corner, and feed-forward and none both hold at 150 nF at tt and ss_cold and at 100 nF at tt. Feed-forward holds to 4.7 uF at tt and ss_cold; at ff_hot it dips under 45 deg from 150 nF to 1 uF at 10 mA.

Miller mode at no load
----------------------

With Co well above Cc and Cc well above Cg, the Miller loop is

    L(s) = (beta Gm / (s Cc)) (1 + s Cc (Rz - 1/gm_p)) / (1 + s Co / gm_p)

with its crossover near beta Gm / (2 pi Cc), the output pole at gm_p / (2 pi Co) and a left-half-plane zero at 1 / (2 pi Cc (Rz - 1/gm_p)). At no load the pass carries only the minimum current of Miller mode (70 to 75 uA), so gm_p is at its least and the output pole falls with Co until it passes under the crossover. Cc and Rz here are the branch that the poles bench reads at each corner (the cap_cmim and rppd corners included):

.. list-table::
   :header-rows: 1

   * - 0 mA, 0.8 V
     - gm_p
     - Gm
     - Cc, Rz
     - beta Gm / (2 pi Cc)
     - zero
     - 45 deg by the formula
     - 45 deg in the sweep
   * - tt
     - 1.87 mS
     - 5.83 uS
     - 59.9 pF, 9.8 kOhm
     - 13.5 kHz
     - 287 kHz
     - 34 nF
     - between 33 and 47 nF
   * - ss_cold
     - 2.25 mS
     - 5.82 uS
     - 65.9 pF, 10.8 kOhm
     - 12.3 kHz
     - 233 kHz
     - 46 nF
     - between 47 and 68 nF
   * - ff_hot
     - 1.53 mS
     - 5.93 uS
     - 54.0 pF, 8.9 kOhm
     - 15.3 kHz
     - 357 kHz
     - 25 nF
     - between 33 and 47 nF

The formula's edge lies about 18% (tt and ss_cold) and 31% (ff_hot) under the sweep's, read by interpolating the sweep: it leaves out the amplifier's finite Re, whose pole at 1 / (2 pi Re Cc) (400 Hz to 1.1 kHz) adds phase below the crossover. Against the third landing, Cc / (beta Gm) is about 15 times larger at ff_hot (60 pF against 10 pF, 5.9 uS against 14.8 uS), and the edge moved about 13 times, from 2.2 to 3.3 nF to about 36 nF. beta Gm Rz is 0.05, so the loop does not cross again above the zero, and 1 nF holds 65.5 to 65.9 deg at 10 mA, where the pass's gm_p of 76 to 82 mS puts its output pole highest.

Feed-forward mode
-----------------

In feed-forward mode the amplifier runs at its boost level, the cell adds g_ff = 3 gm_f = 0.51 to 0.68 mS through the high-pass Rf Cf, and GATE carries the lag-lead. Its admittance is

    Y_gate(s) = 1/Re + s Cg + s Cl / (1 + s Rl Cl)

so GATE has a pole at 1 / (2 pi Re (Cl + Cg)) (the gate's 3 dB point above, which Cl at 45 pF lowers by about a third), turns resistive at the lag-lead's zero 1 / (2 pi Rl Cl) (about 390 kHz nominal, with the switch in Rl) and stays at about Rl up to 1 / (2 pi Rl Cg), above 10 MHz. The cell's path gives the lead zero

    z_f = 1 / (2 pi (1 + g_ff / (beta Gm)) Rf Cf)

under its pole at 1 / (2 pi Rf Cf), about 255 kHz: about 33 to 40 kHz at no load and 58 to 70 kHz at 10 mA, where the load-tracking tail has raised beta Gm.

- **Bottom edge, 10 mA.** gm_p is 75 to 82 mS and the crossover lies at 2.3 to 3.5 MHz at 15 nF, where GATE is the resistor Rl and the cell's lead has ended: the loop is the output's pole and the small phase of Cg against Rl, with Re's share of gain cut to Rl / Re. That held 47.9 deg and more at 15 nF at every corner, and fell under 45 deg at 10 nF (tt and ss_cold) and 6.8 nF (ff_hot), where the crossover climbs towards the cell's and the mirrors' own poles, with Cl at 30 pF. With Cl at 45 pF, 15 nF reads 52.5 deg at ff_hot (10 mA, 0.8 V) and 22 nF 52.7 deg and more at every corner; 15 nF at tt and ss_cold and the capacitors below it were not run again.
- **Mid band at ff_hot, 10 mA.** From 150 nF to 1 uF the crossover lies at 400 to 116 kHz, between GATE's pole and the lag-lead's zero, where GATE acts as a capacitor and both nodes lag. The lead there comes from the cell's doublet, whose spread 1 + g_ff / (beta Gm) is 3.7 at ff_hot and 10 mA (the tail's 9 to 10 uA raises beta Gm) against 6.6 at no load, and from the lag-lead's zero, which Cl at 45 pF brought down to about 390 kHz. That dip reads 45.9 to 50.1 deg (41.9 to 44.2 deg with Cl at 30 pF and Cf at 4 pF). At tt and ss_cold the same region holds 50.4 and 54.1 deg and more. With T2 = 27 none mode takes 150 nF and up, so this dip lies outside feed-forward's band; it is reached only after a reset shorter than the minimum RST_N low time, which shortens a large capacitor's count.
- **Top, 4.7 uF.** The crossover falls towards GATE's pole and the margin rises again: 49.7 deg and more at 4.7 uF and 10 mA over the corners (ff_hot, 0.8 V, the least). Cl lowers GATE's pole, so this end binds the size of Cl once the doublet sits low enough.

None mode at full load
----------------------

With the Miller path open and the cell off, GATE is Re and Cg alone, with its 3 dB point at 2.2 to 2.9 MHz at 10 mA. The loop is the output pole, well below crossover, and the gate pole:

    crossover = beta A gm_p / (2 pi Co),   45 deg where it meets the gate pole

which puts the bottom edge at beta A gm_p / (2 pi f_gate) = 89 to 114 nF at 0.9 V and 122 to 155 nF at 0.8 V (10 mA, the three corners, ss_cold highest), against the sweep's edge just under 100 nF at tt, between 100 and 150 nF at ss_cold and just over 100 nF at ff_hot, the 0.8 V setting binding. The formula leaves out the pass's gate-drain capacitance and the amplifier's inner poles, and lies 10 to 30% above the sweep. With the replica mirrored 1:1 the same formula gave 120 to 139 nF and 157 to 185 nF, and ss_cold read 44.9 deg at 150 nF (0.8 V, 10 mA); the 1:1.5 mirror lowered A at 10 mA from 35 to 37 to 31 to 32 and raised the gate pole from 2.2 to 2.9 MHz to 2.3 to 3.4 MHz. Against the third landing's edge of 316 to 367 nF: with the replica's gate tied to VIN (no tail current from it, a copy of the poles bench on the 1:1 design) the circuit read A of 53 to 54 and a gate pole of 1.5 to 1.6 MHz at tt at 10 mA, which puts the edge near 320 nF; the replica's current raised the gate pole to 2.87 MHz with A at 49 (its gate held for AC), and its loop then lowered A to 36 with the gate pole unchanged. The disabled feed-forward cell and the open Miller path no longer load GATE. The edge moves down with a lower A or a higher gate pole, and up with the load, through gm_p.

Load steps
----------

``make load-steps`` (``benches/loadstep_modes.sp``, ``doc/results/load_steps.csv`` and ``.png``, core extracted) applies the specification's step, 0.1 to 10 mA with 1 us edges and back after 200 us, at 0.9 V with the mode forced, at the smallest and largest capacitor that each mode takes (feed-forward and none up to 4.7 uF, which a short reset can give them). The runs were made under T2 = 26, as the table's header says; T2 = 27 chooses the same capacitors. Undershoot and overshoot are measured from the level before each edge, so they include the output's shift with load (about 9 to 12 mV); the recovery is the time outside 4% of the loaded and unloaded level.

.. list-table::
   :header-rows: 1

   * - Mode, capacitor
     - tt
     - ss_cold
     - ff_hot
   * - Miller, 1 nF
     - 255 / 252 mV, 39 / 35 us
     - 233 / 224 mV, 44 / 36 us
     - 287 / 286 mV, 32 / 38 us
   * - Miller, 15 nF
     - 252 / 225 mV, 39 / 35 us
     - 231 / 208 mV, 45 / 36 us
     - 284 / 247 mV, 33 / 37 us
   * - Feed-forward, 22 nF
     - 36 / 32 mV, 0.6 us
     - 27 / 27 mV, within 4%
     - 54 / 40 mV, 0.8 us
   * - Feed-forward, 4.7 uF
     - 13 / 9 mV, within 4%
     - 12 / 9 mV, within 4%
     - 17 / 13 mV, within 4%
   * - None, 150 nF
     - 10 / 10 mV, within 4%
     - 9 / 9 mV, within 4%
     - 12 / 12 mV, within 4%
   * - None, 4.7 uF
     - 10 / 10 mV, within 4%
     - 9 / 9 mV, within 4%
     - 12 / 12 mV, within 4%

(undershoot / overshoot, then the time outside 4% after the step up / down.)

Miller mode's figures are not what a logic domain accepts: a dip of 230 to 290 mV from 0.9 V, and 32 to 45 us outside 4%. The cause is the low level's slew: on a large error the pair's 0.5 uA is all that charges Cc, about 8 mV/us into 60 pF, while the output falls at the load's rate until GATE has moved by the pass's change of source-gate voltage. The release is the same in reverse, and the PMOS pass cannot sink, so the output stays high until the loop has pulled GATE back. A loop that answered within 100 ns would lose about 50 mV at 1 nF. Neither lever built here reaches that: more current at the low level raises Gm, which moves Miller's top edge down, and raises the output error through the mirrors' offset; the load-tracking tail in Miller mode would lift Gm about thirtyfold at 10 mA. A slew boost that acts only on a large error (a comparator on the pair's outputs switching the high level in for the duration of the slew) is the remaining fix, not built; the figure stays on the pending list as ``miller_load_step``. The locked undershoot row (100 nF, feed-forward mode) is not affected.

Large-signal plan
-----------------

The loop above is small-signal. Three large-signal cases are outside it: Miller mode's answer to a load step, an output short, and feed-forward on a capacitor above its own band after a short count. This plan was written before the circuits for them changed, and the records below it give what the built circuits measure.

**Slew boost (ldo_slew), Miller mode.** GATE must fall 0.29 to 0.35 V for the pass to go from 0.1 to 10 mA (``doc/results/poles.csv``), and with Cc = 60 pF the charge to move is about 19 pC. The low level's 0.5 uA needs 38 us for it, which is the recovery that the load steps record. The boost supplies that charge only while VOUT moves fast:

- Detection is AC-coupled. VOUT drives, through about 0.5 pF of cap_cmim, the gates of two detectors biased at about 0.25 uA each from a replica diode through a high-ohmic bias path (a time constant of 10 us or more, well above the 1 us edge). A PMOS detector answers a fall of VOUT and an NMOS detector a rise. Each runs against a reference of twice its idle current, so it stays off until its current has doubled (about 20 to 30 mV of VOUT in weak inversion) and its output node rests at a rail. A static error of FB against REF, which the 4% row allows up to 28 mV, never reaches it.
- The output devices are an NMOS that sinks from Cc's inner plate (the node between Rz and Cc, a new port of ldo_miller) on a fall, and a PMOS from VIN that sources into it on a rise. Both are off at idle, so no DC current reaches GATE through Rz. Pulled at that node, the current slews Cc and GATE follows through Rz with a time constant of Rz Cg (about 10 ns). Pulled from GATE itself it would first move GATE by I Rz (0.5 V at 50 uA), which the loop cannot follow.
- Delay. The detector's output node carries about 20 fF and is driven by the detector's excess current (about 1 uA at 50 mV), so it swings 0.5 V in 10 to 20 ns.
- Current. A 10 mA/us ramp on 1 nF loses dI/dt t^2 / 2C: 47 mV at 100 ns, 100 mV at 140 ns and 60 mV at 110 ns. A hand model (the pass current interpolated from the poles bench at tt, Cc coupling VOUT into GATE, a boost proportional to the error beyond its threshold) gives 101 mV at 1 nF for 50 uA and a 30 mV threshold, 67 to 83 mV for 100 uA and 20 to 30 mV, and 46 to 58 mV at 15 nF. The boost is therefore sized for about 100 uA at ss_cold, with at least 50 uA at every corner. It is enabled in Miller mode only, so feed-forward and none keep their figures.
- Stability. Small-signal, both output devices are off, so the poles and margins do not move. Large-signal, the boost closes a loop of G / (s Cc) in front of the pass's own pole gm_p / Co, and with G of 1 to 5 mS once it is on, that loop crosses far above gm_p / Co (2 to 130 krad/s at no load from 15 nF to 1 nF). So the boost must stop before the output has come back: each detector's dead zone of 20 to 30 mV ends it, and the opposite detector must not fire on the recovery. The load steps at 1 and 15 nF, both edges, at three corners decide this.
- Budget. Idle current at most 2 uA, at most 0.2 pF on GATE (it reaches GATE only through Rz and the Miller path's gate), and the 1 nF loop margins of ldo_slew's own configuration unchanged.

**Current limit (ldo_ilim).** A replica of 1/600 of the pass array (one 1 um finger against 600 um) has its gate on GATE, its source on VIN and its drain held near VOUT by a PMOS common-gate device biased from a matched diode on VOUT, so that the replica and the array see the same source-drain voltage in triode at 1.14 V. Its current, scaled down by an NMOS mirror, is compared at a high-impedance node with a reference from ldo_bias (about 0.5 uA, scaled inside the cell). Above the limit that node falls and turns on a PMOS from VIN that pulls GATE up, against whatever the amplifier sinks (up to about 250 uA at the load-tracking tail's largest current in none mode, 50 uA from the slew boost in Miller mode).

- Limit. 25 mA nominal, 15 to 40 mA at every corner with the output anywhere from 0 to 0.9 V. It stays above 13 mA, a 3 mA margin over the largest load, at 1.14 V and ss_cold, so no row at 10 mA moves.
- Loop. GATE to the replica (gm_p / 600, about 0.25 mS at 40 mA), the mirror into the comparison node, and the pull-up back onto GATE. The output capacitor is outside it. Two high-impedance nodes sit in it (the comparison node and GATE), so a small Miller capacitor from GATE to the comparison node splits them, with the unity gain near g1 / Cm well under the pull-up's pole gm_pu / Cg. In Miller mode GATE carries Cc in series with Co (about 60 pF), which lowers that pole tenfold, and the stability bench of this loop (loop broken at the pull-up's gate) runs with the output shorted through 0.1 Ohm and while the limit charges 1 nF, 100 nF and 4.7 uF, in each mode.
- Idle. The replica carries 0.1 to 0.2 uA at no load. The diode on VOUT and the reference branch take about 1 uA, so the cell idles under 2 uA and puts under 0.3 pF on GATE while inactive (the replica's gate and the pull-up's drain).
- Release. While the limit holds GATE, the amplifier is saturated. When the short is removed, the output charges at the limit until FB reaches REF, and the amplifier must then lift GATE by the difference between the limit's gate voltage and the load's. In feed-forward mode its boost level slews GATE and the lag-lead at about 0.5 V/us, so the output overshoots by about I_lim t / 2C, about 50 mV at 100 nF, unless the feed-forward cell and the limit's own release share the step. The aim is to stay within 2%, and the 4% window is the bound.
- READY. With 4.7 uF the output charges at the limit, 4.7 uF x 0.9 V / 15 mA = 282 us at the lowest limit, so the timed wait in none mode (RAMP_LARGE_CYCLES, 400 us) covers it with the soft start's 30 us and about 90 us to spare.
- Start-up. At 100 nF the output steps to 0.49 V at up to 62 mA today, because the feed-forward cell sinks 1.3 to 2 uA from GATE while the amplifier's inputs lie below its range. The limit caps that current at 40 mA or less. Making the output follow the soft start needs the cell held off GATE until the reference has entered the amplifier's range.

**Feed-forward above its band.** Feed-forward must hold 45 deg from its own band up to 4.7 uF at every corner and load, because a short count only moves a large capacitor down into it. At ff_hot and 10 mA the crossover at 150 nF to 1 uF lies at 130 to 430 kHz, between GATE's pole (15 to 33 kHz) and the lag-lead's zero (550 to 790 kHz), where the lead comes only from the cell's doublet. Its spread 1 + g_ff / (beta Gm) is 3.7 at ff_hot and 10 mA, where the load-tracking tail raises beta Gm, against 6.6 at no load. Two levers move that dip up: a smaller share of the replica's current into the boost tail at 10 mA (a spread of about 5 from a 1:2 mirror in place of 1:1), and the lag-lead's zero lowered towards the crossover (a larger Rl or Cl), which the bottom edge at 10 mA and 15 to 22 nF bounds. The band table gains, at each corner, the capacitors that count T1 - 1, T1, T2 - 1 and T2 there, from the count map, so that no handover falls between two grid points. The locked capacitors aim at 48 deg without mismatch and supply rejection at DC at 38 dB at every corner, which leaves room for 3 sigma of mismatch (design review, finding 46).

Feed-forward above its band, as built
-------------------------------------

Of the plan's two levers the lag-lead's zero was taken, and the doublet was moved down to meet it. Cl is 45 pF, which puts 1 / (2 pi Rl Cl) near 390 kHz, and Cf is 5 pF, which puts the cell's lead zero near 40 kHz at no load and 70 kHz at 10 mA. The 1:1 mirror of the replica into the boost tail stays, because with 1:2 the smaller tail raised Re and lowered GATE's pole, and 4.7 uF at 10 mA fell to 42.8 deg (ff_hot, 0.8 V). A larger Cl lowers GATE's pole too, which is why Cf moved with it: with Cl at 45 pF and Cf at 4 pF, 4.7 uF at 10 mA read 46.5 deg at ff_hot, against 49.7 deg with 5 pF.

Feed-forward mode at ff_hot, forced, extracted (worst of the two settings; the stability bench run on each capacitor):

.. list-table::
   :header-rows: 1

   * - Capacitor
     - 22 nF
     - 47 nF
     - 100 nF
     - 150 nF
     - 220 nF
     - 330 nF
     - 470 nF
     - 680 nF
     - 1 uF
     - 2.2 uF
     - 4.7 uF
   * - 1 mA
     - 55.0
     - 51.5
     - 50.8
     - 51.2
     - 51.5
     - 51.5
     - 51.1
     - 50.9
     - 51.4
     - 55.8
     - 64.4
   * - 10 mA
     - 55.0
     - 56.4
     - 52.7
     - 50.1
     - 48.0
     - 46.5
     - 46.0
     - 45.9
     - 46.1
     - 47.0
     - 49.7

No load reads 91.0 deg and more. The 10 mA crossover falls from 1.7 MHz at 22 nF to 42 kHz at 4.7 uF, and the least margin, 45.9 deg at 680 nF, lies where it passes between the cell's doublet and the lag-lead's zero. At tt and ss_cold the least over the same capacitors at 1 and 10 mA is 50.4 deg (680 nF, 10 mA) and 52.7 deg (22 nF, 10 mA). At no load they read 57.2 deg and more (22, 47, 150 and 330 nF, 1 and 4.7 uF).

The fold of the cell's sink mirror (xpd2, xpf and their lower devices) is 1.5 um long, three times its former length at the same W/L. Its PMOS output sees the whole supply step, because its drain sits on the NMOS diode, and the 1:3 NMOS mirror triples what it lets through. At 0.5 um the cell's sink rose 0.7 uA/V over its source at 10 mA and ff_hot, and the amplifier had to absorb that with its input. Supply rejection at DC (10 mA, 1.14 V, 0.9 V, 100 nF, feed-forward mode, extracted) now reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
   * - Before the change
     - 37.9 dB
     - 37.6 dB
     - 36.2 dB
   * - After
     - 40.1 dB
     - 38.3 dB
     - 38.2 dB

At 100 kHz it falls from 26.9 to 29.0 dB to 25.2 to 26.5 dB, most of it with the larger Cl (27.4 dB at ff_hot with Cl alone changed), and at 1 MHz it reads 20.9 to 23.0 dB. Each 0.5 um of the fold's length cost about 1 deg at 15 and 22 nF and 10 mA (ff_hot). A fold of 2 um gave 38.4 dB at ff_hot on the schematic, but its gate area would put about 10 pF on d2, a pole near 3 MHz where those crossovers lie, and it was not taken.

The longer fold also changed the cell's DC balance. In feed-forward mode without mismatch the output error moved by +0.13 to +0.47% (the most at no load at tt), and it now spans -1.14 to +1.99% (ff_hot, no load, 1.32 V) against -1.38 to +1.86% before (``dcreg``, 0 and 10 mA, 1.14 and 1.32 V, both settings, tt, ss_cold and ff_hot). With 20 mismatch samples in feed-forward mode at no load, at tt and ff_hot, sigma reads 0.38 to 0.39% and the 3-sigma bound reaches 3.03% (ff_hot, 1.32 V, 0.8 V), within the 4% budget. The quiescent current at tt in feed-forward mode reads 111.65 uA, against 111.8 uA before.

The larger Cl slows GATE on a load step. The locked step at 100 nF (0.1 to 10 mA, 1 us edges, 0.9 V, feed-forward mode, extracted) now undershoots by 42.3, 34.2 and 56.0 mV at tt, ss_cold and ff_hot, against 37.2, 30.2 and 49.1 mV before and the stretch limit of 120 mV.

The band table and the thresholds
---------------------------------

The count map (``make count-map``, ``doc/results/count_map.csv``) gives 1 to 4.7 nF a count of 2 at every corner, 15 nF 4 or 5, 22 nF 5 to 7 over the seeds at tt, 33 nF 7 to 9, 100 nF 20 to 22 and, in the map made under T2 = 55, 150 nF 30 to 33 over the corners. Ranking every pair of thresholds on the band table of the fourth design's sweeps and that map puts every T1 from 5 to 8 with every T2 from 23 to 30 first, all rows at 45 deg or more and the worst 46.1 deg. T1 = 6 keeps one count between 15 nF and the threshold, with 22 nF on either side, where Miller reads 52.6 deg and more and feed-forward 48.6 deg and more; T2 = 26 and T2 = 27 both sit in the middle of the gap between 100 and 150 nF (three counts to one side, four to the other), and T2 = 27 was taken because it also keeps 100 nF in feed-forward mode in the logic bench, which runs its large capacitors with the comparator 1 us late (the sense block's comparator measures 14 to 19 ns, ``sense_cmp``). The map was then made again under T2 = 26 (its runs straddled the change to the high level's replica mirror, which sits in the amplifier, off until LOOP_EN rises after the count): every nominal count under 26 came out the same, and the seeds at tt spread 22 nF over 5 to 7 against 5 to 6 before, on the same side of both thresholds. Its capacitors from 150 nF up, which saturate at T2, were then run again under T2 = 27 (``scripts/count_map.py --only``, merged into the same table): every nominal count from 150 nF up saturated at 27, and of the 20 seeds at 150 nF at tt one counted 26, against a nominal count of 31 in the map made under T2 = 55, so it latches feed-forward (49.2 deg at tt). Mismatch at 150 nF thus spans most of the gap between the two capacitors' nominal counts. The seeds ran at tt only; the same spread at ff_hot is not in the table, but feed-forward now reads 50.1 deg and more at 150 nF there (10 mA).

The band table with T1 = 6 and T2 = 27 (``doc/results/bands.csv``, ``make bands``, core extracted) holds 45 deg on all of its 69 rows, every capacitor of the E6 steps from 1 nF to 4.7 uF at tt, ss_cold and ff_hot in the mode that the count selects. The worst rows are feed-forward at ff_hot from 33 to 100 nF (46.1 to 46.8 deg, at 1 mA), feed-forward at 100 nF at tt (49.6 deg) and none at 150 nF at ss_cold (49.7 deg). 16 rows are under the aim of 55 deg: feed-forward from 22 to 100 nF at tt and ff_hot and at 100 nF at ss_cold, and none at 150 nF at tt, ss_cold and ff_hot.

- Miller takes 1 to 15 nF (and 22 nF for some seeds at tt): 59.5 deg and more.
- Feed-forward takes 22 to 100 nF: 46.1 deg and more (ff_hot), 49.6 at tt and 52.8 at ss_cold.
- None takes 150 nF to 4.7 uF: 49.7 deg and more (ss_cold), 53.5 at tt and 52.7 at ff_hot; one seed of 150 nF at tt latches feed-forward, which holds 49.2 deg there.

A reset shorter than the minimum RST_N low time can leave a capacitor above 150 nF counting short, into feed-forward mode. Feed-forward holds 45.9 deg and more from 150 nF to 4.7 uF at ff_hot, 50.4 at tt and 54.1 at ss_cold (see "Feed-forward above its band, as built").

What the attempts changed
-------------------------

The failures record ("Compensation bands") holds the three redesigns of the third landing, and "Compensation bands, the fourth design" the tries within the fourth. In these terms: attempt 1 raised Cc, halved the amplifier's low tail and cut the leakage of its off tails at ff_hot, which moved the Miller edge; attempt 2 raised Cc to 80 pF and the minimum pass current to 80 uA, which moved it to about 95 nF at ff_hot on the schematic but cost the extracted 1 nF case its margin; attempt 3 searched the feed-forward cell's Rf Cf, g_ff and Ck and the amplifier's boost level, and met the trade-off between its edges. The fourth design changed the causes instead: Cc / (beta Gm) about fifteen times larger with Rz scaled down (Miller), a listed lag-lead that holds GATE resistive where the 10 mA crossovers lie (feed-forward), and a tail that follows the load with GATE cleared of the other modes' branches (none).

The current limit as built
--------------------------

``circuits/ldo_ilim.spice`` holds the limit. A replica of 1/600 of the pass array (one finger of 1 um by 0.13 um against 15 devices of 40 um) has its gate on the pass gate (GATEP in the core), its source on VIN and its drain held at VOUT by a PMOS cascode. The cascode's gate comes from a diode on VOUT that runs at 1/8 of the cascode's current on 1/8 of its width, so both sit at the same source-gate voltage at every current and the replica sees the array's own drop. Below about 0.6 V of output the diode turns off and the replica's drain stays near 0.6 V while the array's drop keeps growing, so the limit rises by 19 to 31% from 0.864 V down to a short. A self-cascoded NMOS mirror divides the replica's current by 80 into the comparison node, where it meets the reference from ``ldo_bias`` (output IB_LIM, 0.41 to 0.52 uA over the corners). Above the limit that node falls and a PMOS from VIN pulls GATE up. A Miller capacitor of 0.2 pF behind 100 kOhm from GATE to the comparison node sets the loop's crossover. The cell is enabled with LOOP_EN in every mode.

The cell draws 0.60 to 0.68 uA at no load (0.5 uA of it the reference) and adds 174 to 222 fF to GATE and 1.2 to 1.5 fF to GATEP while idle (``benches/ilim_idle.sp``, schematic). The replica and its diode add about 2 uA of ground current per mA of load.

The limit is the output current with VOUT held, 0.9 V setting, core extracted (``benches/ilim_dc.sp``). The 0.864 V column is the lower edge of the 4% window at 0.9 V.

=========  ====  =======  ========  =========
Corner     Mode  0 V, mA  0.45 V    0.864 V
=========  ====  =======  ========  =========
tt         0     25.6     22.0      19.1
tt         1     23.2     19.8      18.1
tt         2     24.1     20.6      18.7
ss_cold    0     26.6     22.6      18.5
ss_cold    1     23.1     19.4      17.1
ss_cold    2     24.3     20.6      17.8
ff_hot     0     24.7     21.6      19.9
ff_hot     1     22.6     19.7      15.7
ff_hot     2     23.8     20.8      19.6
=========  ====  =======  ========  =========

The lowest limit is 15.7 mA (ff_hot, Miller mode, 0.864 V) and the highest 26.6 mA. At 1.14 V and ss_cold the limit stays at 17.1 mA or more, so the 10 mA rows keep at least 7 mA of margin: the output error at 10 mA there moves by 0.0002% in each mode, and supply rejection at ss_cold by 0.02 dB or less. With 4.7 uF the output charges at the limit in 4.7 uF x 0.9 V / 15.7 mA = 270 us at most, which the timed wait in none mode (RAMP_LARGE_CYCLES, 400 us) covers with the soft start's 30 us and 100 us to spare. A short released with 4.7 uF in none mode is back within 4% after 180 to 184 us (below).

The limit's loop runs from the pass gate through the replica, the mirror and the comparison node to the pull-up and back to GATE. ``benches/ilim_stb.sp`` breaks it between GATE and GATEP, where ``benches/stb.sp`` breaks the regulation loop, with the output shorted through 0.1 Ohm or held at 0, 0.4 and 0.8 V through 1 GH, so that the load takes the limit at DC and the capacitor alone loads VOUT in the sweep. In none and feed-forward modes the saturated amplifier's load-tracking tail sinks a current that grows with the pass current. That local loop closes inside the amplifier on GATE and cannot be broken from outside, so the loop read at the break has one pole in the right half plane, and its phase margin figure starts at 0 deg at DC instead of 180 deg. The closed loop is stable when that figure rises to a positive margin at the crossover.

Core extracted, every corner, the limit's loop holds:

- 100 nF and 4.7 uF, every mode and held level: 56.7 deg and more (Miller mode, 4.7 uF at 0.8 V, tt), crossing at 80 kHz to 6 MHz.
- The 0.1 Ohm short with 100 nF: 61.9 deg and more (Miller mode, tt).
- 1 nF in Miller mode: 62.8 deg and more.
- 1 nF in none mode: 80 to 95 deg at 0.4 V, but 20 to 47 deg at 0.8 V, and at 0 V the loop crosses again at 5 to 12 MHz (-119 deg at ss_cold).
- 1 nF in feed-forward mode: 28 to 46 deg.

The last two are outside those modes' bands: 1 nF always counts Miller mode, and the regulation loop itself reads -34 to 26 deg at 1 nF in none and feed-forward modes (tt, 1 and 10 mA).

``benches/short.sp`` applies the short from VOUT to ground in a forced mode, holds it for 60 us and releases it (the 4.7 uF runs watch 300 us after release, the others 100 us). The recovery time runs from the release until the output is back within 4% of the set level, and its bound is C x 0.9 V / I_lim + 50 us with I_lim the output current in the short. Core extracted, 0.9 V setting, no load, on the limit's own branch before the merge (``make shorts`` records the merged design in ``doc/results/short_circuit.csv``):

=========  =====  ======  ==========  ===========  ===========  ========  =========  ==========
Corner     Mode   Cout    Supply, mA  VOUT, mV     Peak, mA     Back, us  Bound, us  Over, mV
=========  =====  ======  ==========  ===========  ===========  ========  =========  ==========
tt         2      100 nF  24.3        2.4          48.0         20.3      53.7       1.3
ss_cold    2      100 nF  24.5        2.4          50.6         36.2      53.7       -3.0
ff_hot     2      100 nF  24.0        2.4          31.1         9.9       53.8       14.3
tt         1      1 nF    23.2        2.3          59.9         57.8      50.0       -0.7
ss_cold    1      1 nF    23.1        2.3          72.5         75.2      50.0       -8.5
ff_hot     1      1 nF    22.7        2.3          41.8         39.2      50.0       11.1
tt         0      4.7 uF  25.9        2.6          50.3         182.6     215.6      0.3
ss_cold    0      4.7 uF  26.9        2.7          48.9         179.5     209.4      -1.8
ff_hot     0      4.7 uF  25.1        2.5          44.5         184.2     221.3      4.0
=========  =====  ======  ==========  ===========  ===========  ========  =========  ==========

The peak is the output current just after the short is applied, while the limit's loop catches up. The supply current in the short varies by less than 13 nA peak to peak over its last 10 us, so the loop settles without ringing. With 1 Ohm (tt, feed-forward, 100 nF) the output sits at 23.9 mV and recovers in 19.7 us. The overshoot after release stays within 1.6% at every corner, and ff_hot's 14.3 mV in feed-forward mode is the output's own level at no load there (+1.6%). On the limit's own branch, before the slew boost was merged, Miller mode at 1 nF missed its bound at tt and ss_cold: on release the output charges 1 nF at the limit in about 40 ns, Cc then lifts GATE with VOUT until the pass turns off, and the output rises only as fast as the amplifier's 0.5 uA low level slews Cc (about 8 mV/us). This is the cause of Miller mode's load-step recovery too.

With the limit the 100 nF start-up at tt (``startup.sp``, feed-forward mode, core extracted) peaks at 39.6 mA from the supply between RST_N release and the ripple window, against 62 mA without it, and still settles in 37.7 us. The output still steps ahead of the soft start, because the feed-forward cell sinks from GATE while the amplifier's inputs lie below its range; the limit only caps the current of that step. At ss_cold the peak is 40.1 mA and at ff_hot 31.8 mA. Because the capped step delivers less of the charge, the ss_cold start-up settles in 46.8 us against 45.7 us without the limit, and the output is 2.99% low when READY rises against 2.47% before.

On the merged design, with the slew boost and the current limit in place, feed-forward mode at ff_hot holds 46.2 deg and more from 22 nF to 4.7 uF at 0, 1 and 10 mA and both settings, the worst at 470 and 680 nF and 10 mA (the stability bench over 18 capacitors with the count map's threshold capacitors at ff_hot among them, ``signoff sim`` on commit c03b156, core extracted). The three corners' whole sweeps and the band table were not run again on the merged design.

The slew boost as built
-----------------------

``circuits/ldo_slew.spice`` holds the boost. VOUT reaches two detector gates through 2 pF of cap_cmim each, and each gate is biased from a stacked diode of 0.25 uA through a long, narrow device on the upper diode's gate, which holds the gate's time constant at 10 us and more (a 20 mV step decays in 9.7 to 93 us). A PMOS detector at 0.5 uA runs against a cascoded 1 uA NMOS reference and answers a fall of VOUT. An NMOS detector at 0.5 uA runs against a 1 uA PMOS reference and answers a rise. Each detector stays off until its current has doubled, so neither sees a steady error. On a fall, an NMOS of 1 um by 0.13 um with 3.7 kOhm in its source sinks 60 to 110 uA from Cc's inner plate (the port TOP of ``ldo_miller``). On a rise, a switch feeds that plate from a replica of 1/30 of the pass array with its gate on the plate, so the source fades as the pass turns off. Each reference diode is also coupled to VOUT through 0.5 pF, which high-passes VOUT at about 70 ns, so the boost stops as VOUT turns and the two detectors do not fire in turn. The cell is enabled in Miller mode, and its detector gates are held on their diodes until SS_DONE, because the soft start moves VOUT by its whole level.

It idles at 1.49 to 1.61 uA, its 0.25 uA bias included, and draws about 1 nA at tt and 73 nA at ff_hot while off. At idle it puts 0.04 nA into the plate at tt and about 10 nA of leakage at ff_hot, and it connects to nothing on GATE. In Miller mode at 1 and 15 nF, 0, 1 and 10 mA and both settings, the stability bench reads 58.9 to 94.6 deg at the three corners, within 0.65 deg of the design without the boost (core extracted, on the boost's own branch before the merge).

The specification's step in Miller mode at 0.9 V (``make load-steps`` on commit f5b4719, the bench's step held at 5 ns, ``doc/results/load_steps.csv``, core extracted, the merged design):

.. list-table::
   :header-rows: 1

   * - Capacitor
     - tt
     - ss_cold
     - ff_hot
   * - 1 nF
     - 71.6 / 69.2 mV, 0.92 us / 1.70 us
     - 72.7 / 56.8 mV, 1.01 us / 1.39 us
     - 71.4 / 98.9 mV, 0.26 us / 2.20 us
   * - 15 nF
     - 55.8 / 41.6 mV, 0.56 us / within 4%
     - 61.1 / 36.0 mV, 0.65 us / within 4%
     - 52.3 / 52.9 mV, 4.68 us / 2.16 us

(undershoot / overshoot, then the time outside 4% after the step up / down.)

A step with 100 ns edges moves the output by 218 to 220 mV at 1 nF and 93 to 112 mV at 15 nF (``loadstep_modes`` with ``edge=100n``, 0.9 V, 20 us hold, ``signoff sim`` at tt, ss_cold and ff_hot on commit f5b4719, core extracted), because the sink of about 80 uA cannot move the plate's 19 pC that fast. At ff_hot and 15 nF the output then oscillates at about 2.2 MHz and 90 mV peak to peak for the whole 20 us that the 10 mA is held, and settles after the release (the same deck with VOUT written out). With the specification's 1 us edges the same case rings for about 4 us and settles. The oscillation stays open as ``miller_fast_step``.

After an output short the boost does not serve. During the short the detector gates settle at the shorted level, so on the release the rise detector stays on for their 10 to 90 us and holds GATE up. In Miller mode at no load the output is then 4 to 16% low 100 us after the release at 1 and 15 nF (``make shorts``), while feed-forward and none modes recover within their bounds. With the full 10 mA load the output stays far below its setting, and it is not back within 4% 250 us after the release (0.52 V at tt 245 to 250 us after it; ``short`` bench, Miller mode, 1 nF, 0.9 V, 0.1 Ohm for 5 us, ``signoff sim`` on commit f5b4719, core extracted). This stays open as ``miller_short_recovery``, with the first attempt at it in the failures record.
