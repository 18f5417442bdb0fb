Compensation bands: design notes
================================

These notes place the poles and zeros of the loop at the edge of each compensation band, and name what moves each edge. Small-signal figures come from ``make poles`` (``benches/poles.sp``, recorded in ``doc/results/poles.csv``): the operating point of the closed loop in each mode at 0, 1 and 10 mA, and the gate node's impedance with VOUT held at AC ground, on the schematic because they read device probes. Margins and crossovers come from ``make pm-sweep`` at tt, ss_cold and ff_hot (``doc/results/pm_sweep_CORNER.csv``), which simulates the drawn error amplifier, feed-forward cell and Miller path extracted. The band table that joins them with the count map is ``doc/results/bands.csv`` (``make bands``).

Symbols: gm_p is the pass array's transconductance, Gm the error amplifier's (pair gm times its mirror ratio, 1 at the low level and 4 with HI), Re its output resistance and A = Gm Re its gain, Cg the gate node's capacitance, Co the output capacitor, beta the divider ratio (0.875 at 0.8 V, 0.778 at 0.9 V). Cc = 10 pF and Rz = 50 kOhm form the Miller path; the feed-forward cell has Cf = 2 pF, Rf = 80 kOhm, a pair of gm_f each and a 1:3 mirror, so that it drives g_ff = 1.5 gm_f into its output node, which reaches GATE through Ck = 10 pF.

Band plan
---------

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
     - Today (poles and sweeps)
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

Where the bands end
-------------------

Worst margin over 0, 1 and 10 mA and both settings, from the three sweeps:

.. list-table::
   :header-rows: 1

   * - Edge
     - Binding load
     - tt
     - ss_cold
     - ff_hot
   * - Miller, top
     - 0 mA
     - 45.2 deg at 6.8 nF, 40.0 at 10 nF
     - 47.9 deg at 6.8 nF, 41.4 at 10 nF
     - 48.2 deg at 2.2 nF, 41.1 at 3.3 nF
   * - Feed-forward, bottom
     - 10 mA
     - 42.4 deg at 47 nF, 47.9 at 68 nF
     - 45.4 deg at 47 nF (0 mA reads 41.0 there)
     - 40.9 deg at 33 nF, 48.4 at 47 nF
   * - Feed-forward, top
     - 1 mA
     - 48.7 deg at 220 nF, 43.6 at 330 nF
     - 48.3 deg at 220 nF, 42.8 at 330 nF
     - 47.3 deg at 150 nF, 43.0 at 220 nF
   * - None, bottom
     - 10 mA
     - 43.3 deg at 330 nF, 50.8 at 470 nF
     - 41.5 deg at 330 nF, 48.9 at 470 nF
     - 39 deg at 68 nF, 47 at 100 nF

Feed-forward stays between 38 and 44 deg from its top edge up to 4.7 uF at every corner, so it does not hold to 4.7 uF.

Miller mode at no load
----------------------

With Co well above Cc and Cc well above Cg, the Miller loop is

    L(s) = (beta Gm / (s Cc)) (1 + s Cc (Rz - 1/gm_p)) / (1 + s Co / gm_p)

with its crossover near beta Gm / (2 pi Cc), the output pole at gm_p / (2 pi Co) and a left-half-plane zero at 1 / (2 pi Cc (Rz - 1/gm_p)). At no load the pass carries only the minimum current of Miller mode (72 uA at tt), so gm_p is at its least and the output pole falls with Co until it passes under the crossover.

.. list-table::
   :header-rows: 1

   * - 0 mA, 0.8 V
     - gm_p
     - Gm
     - beta Gm / (2 pi Cc)
     - zero
     - 45 deg by the formula
     - 45 deg in the sweep
   * - tt
     - 1.87 mS
     - 9.50 uS
     - 132 kHz
     - 322 kHz
     - 6.5 nF
     - between 6.8 and 10 nF
   * - ss_cold
     - 2.25 mS
     - 9.80 uS
     - 137 kHz
     - 321 kHz
     - 7.7 nF
     - between 6.8 and 10 nF
   * - ff_hot
     - 1.53 mS
     - 14.8 uS
     - 206 kHz
     - 323 kHz
     - 4.6 nF
     - between 2.2 and 3.3 nF

At ss_cold and 6.8 nF the formula gives 45.8 deg at 92 kHz against 47.9 deg at 92 kHz in the sweep. At ff_hot the sweep's edge lies below the formula's; the formula leaves out the gate node's own capacitance and the extracted wiring, and this was not traced further. The edge scales as gm_p Cc / (beta Gm): it moves up with the minimum pass current in Miller mode, with Cc, and with a smaller Gm at the low level. At ff_hot Gm is 1.5 times its tt value because the off high and boost tails of the amplifier leak into the pair (the failures record, "Compensation bands", attempt 1).

Feed-forward mode
-----------------

In feed-forward mode the amplifier runs at its boost level (Gm 116 to 139 uS, Re 0.37 to 0.44 MOhm, A about 50). The gate node's impedance has its 3 dB point at 31 to 37 kHz at 1 and 10 mA, an effective Cg of 11 to 13 pF: Ck reaches GATE through the cell's output node, whose resistance is low against 1/(2 pi f Ck) at those frequencies. The cell's path is high-passed by Rf Cf at 1 / (2 pi Rf Cf) = 995 kHz, and with g_ff about 300 uS against beta Gm of about 114 uS the lead zero

    z_f = 1 / (2 pi (1 + g_ff / (beta Gm)) Rf Cf)

sits near 280 kHz, with its pole at 995 kHz.

- **Top edge, 1 mA.** The crossover falls with Co: 99 to 112 kHz at 330 nF (tt and ss_cold). There it lies between the gate pole (31 kHz) and the lead zero (280 kHz), where the output and the gate node both act as poles, and the margin reads 42.8 to 44.4 deg. The prior-art report ("Auto-Reconfigurable Low Drop-Out Regulator Supporting Zero to Infinite Output Capacitance", section 3.5) places the zero on the gate pole: that takes (1 + g_ff / (beta Gm)) Rf Cf about nine times larger, or a gate pole nine times higher.
- **Bottom edge, 10 mA.** gm_p is 75 to 82 mS, about four times its 1 mA value, and the crossover climbs to 2.0 to 2.4 MHz at 47 nF, past 1 / (2 pi Rf Cf). Above that frequency the cell adds no more lead, and the margin reads 42 to 51 deg there. A larger Rf Cf, which moves the zero down for the top edge, moves this corner down too and raises the bottom edge; the coordinate search of attempt 3 found no setting that held both.

The two edges pull Rf Cf in opposite directions. The lever left is the gate pole itself: a lower Re Cg in feed-forward mode (less coupling capacitance on GATE, or a higher amplifier level) raises it towards the zero without moving 1 / (2 pi Rf Cf).

None mode at full load
----------------------

With Cc shorted and the cell off, the gate node reads 0.08 to 0.09 MOhm at the high level with its 3 dB point at 1.5 to 1.7 MHz (Cg about 1.2 pF) at tt and ss_cold. The loop is then the output pole, well below crossover, and the gate pole:

    crossover = beta A gm_p / (2 pi Co),   45 deg where it meets the gate pole

which puts the bottom edge at beta A gm_p / (2 pi f_gate) = 316 to 367 nF at 10 mA (tt and ss_cold), against 330 to 470 nF in the sweep. It moves down with a lower A or a higher gate pole, and up with the load, through gm_p. At ff_hot the disabled cell's output node leaks, so Ck loads GATE through a resistance: the gate's 3 dB point reads 0.13 MHz, but the load is a series RC whose lag stays bounded, and none holds from 100 nF there.

The band table and the thresholds
---------------------------------

The count map (``make count-map``, ``doc/results/count_map.csv``) gives 1 to 4.7 nF a count of 2 at every corner, 15 nF 4 or 5, 22 nF 5 or 6 over the seeds at tt, 220 nF 43 to 47 and 330 nF 55 (saturated) over the corners. Ranking every pair of thresholds on the band table put T1 = 6 first with T2 anywhere from 48 to 63 (first with the count map made under T2 = 80, where 330 nF counted 63 to 70), and T2 = 55 sits in the middle of that gap. The band table with T1 = 6 and T2 = 55 (``doc/results/bands.csv``) has 21 of its 69 rows under 45 deg:

- Miller from 10 nF at tt and ss_cold and from 3.3 nF at ff_hot up to 15 nF, worst 24.4 deg at 15 nF (ff_hot);
- feed-forward from 22 nF to 47 nF at tt, to 68 nF at ss_cold and to 33 nF at ff_hot, worst 29.2 deg at 22 nF (tt, where the seeds give both modes), and at 220 nF at ff_hot (43.0 deg);
- none at 330 nF at tt (43.3 deg) and ss_cold (41.5 deg).

The nominal counts ran first with T1 = 5 and T2 = 80; the whole map was then run again under T1 = 6 and T2 = 55, and every count under 55 came out the same.

What the attempts changed
-------------------------

The failures record ("Compensation bands") holds the three redesigns. In these terms: attempt 1 raised Cc, halved the amplifier's low tail and cut the leakage of its off tails at ff_hot, which moved the Miller edge; attempt 2 raised Cc to 80 pF and the minimum pass current to 80 uA, which moved it to about 95 nF at ff_hot on the schematic but cost the extracted 1 nF case its margin; attempt 3 searched the feed-forward cell's Rf Cf, g_ff and Ck and the amplifier's boost level, and met the trade-off above.
