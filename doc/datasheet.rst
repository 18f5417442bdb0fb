horizon-rail datasheet
======================

horizon-rail is a low-dropout regulator for a logic domain on IHP SG13G2. It delivers 0 to 10 mA at 0.8 or 0.9 V from a 1.14 to 1.32 V input, and it is stable with any output capacitance from the domain's 1 nF on-chip decap up to a 4.7 uF external capacitor. At start-up it measures the output capacitance and latches one of three compensation modes, so you do not configure anything for the capacitor you place.

The regulator has a PMOS pass array, an error amplifier with three bias levels and a tail that follows the load, a Miller path (60 pF with 10 kOhm), a feed-forward transconductor with a switched lag-lead on the pass gate, a soft start, a resistive divider for the two settings and a sense block with a 1 mA source, a comparator and a current-limited discharge. A synthesised state machine on VIN runs the start-up from CLK.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VIN
     - supply
     - 1.14 to 1.32 V. Also supplies the start-up logic.
   * - VSS
     - ground
     -
   * - VOUT
     - output
     - 0.8 V (VSEL low) or 0.9 V (VSEL high), 0 to 10 mA
   * - VREF
     - input
     - 0.7 V reference
   * - IBIAS
     - input
     - 10 uA bias current, sunk by a diode-connected NMOS
   * - VSEL
     - input
     - output setting. Static. Set it before RST_N rises, and change it only while RST_N is low.
   * - CLK
     - input
     - 4 MHz. Needed from RST_N release until READY rises, then gated off inside.
   * - RST_N
     - input
     - asynchronous reset, active low. Hold it low until VIN is in range and CLK runs.
   * - READY
     - output
     - asserted at the end of the soft start, with the output within 4%; the domain may leave reset
   * - MODE[1:0]
     - output
     - latched compensation mode: 0 none, 1 Miller, 2 feed-forward

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Input voltage VIN
     - 1.14 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -20 C
     - 25 C
     - 105 C
   * - Load current
     - 0
     -
     - 10 mA
   * - Output capacitance, 1 nF on chip plus any external capacitor
     - 1 nF
     -
     - 4.7 uF
   * - External capacitor's ESR and lead inductance (above 1.5 nF)
     -
     - 10 mOhm, 0.5 nH
     -
   * - CLK frequency
     -
     - 4 MHz
     -
   * - Load while RST_N is low or READY is low
     - none, or 9 kOhm
     -
     -

The load should stay off, or at most 9 kOhm (0.1 mA at 0.9 V), until READY rises, because the capacitance is measured with the pass device off.

Start-up
--------

After RST_N rises, the controller synchronises the release for two CLK cycles and enters RESET, where the discharge holds VOUT near 0 V and the comparator is armed. With a discharged output it moves to SENSE after 8 cycles. In SENSE the pass device is off and a 1 mA source charges the output, and the controller counts CLK cycles until the comparator sees 50 mV or the count reaches T2. The count selects the mode, which is latched until the next reset:

.. list-table::
   :header-rows: 1

   * - Count
     - Mode
     - MODE[1:0]
   * - below T1
     - Miller compensation
     - 1
   * - T1 to T2 - 1
     - feed-forward
     - 2
   * - T2 (saturated)
     - none
     - 0

The regulation loop then starts in RAMP, where the soft start ramps the reference in 20 to 30 us. RAMP lasts 200 cycles (50 us) in Miller and feed-forward modes, because the output follows the ramp slowest in feed-forward mode (100 nF at ss_cold is within 4% 43 us after the latch), and 1600 cycles (400 us) in none mode, so that READY rises only after the slowest 4.7 uF charge at the current limit. In RUN, READY is asserted and CLK is gated off inside the controller.

.. list-table::
   :header-rows: 1

   * - Phase
     - Duration at 4 MHz
   * - reset release and arming
     - 10 cycles (2.5 us)
   * - SENSE
     - up to T2 cycles (6.75 us)
   * - RAMP, Miller and feed-forward
     - 200 cycles (50 us)
   * - RAMP, none
     - 1600 cycles (400 us)

Thresholds and capacitor bands
------------------------------

The thresholds are T1 = 6 and T2 = 27 (parameters of ``rtl/ldo_ctrl.sv``). They were chosen on the band table ``doc/results/bands.csv`` (``make pm-sweep`` at each corner, ``make count-map`` and ``make bands``, with the error amplifier, the feed-forward cell and the Miller path extracted from their layout), which gives the mode that each capacitor of the E6 series latches at each corner and the worst phase margin there over 0, 1 and 10 mA and both settings:

.. list-table::
   :header-rows: 1

   * - Corner
     - Miller
     - Feed-forward
     - None
     - Worst phase margin
   * - tt
     - 1 to 15 nF (22 nF either)
     - 33 to 100 nF (150 nF either)
     - 220 nF to 4.7 uF
     - 49.2 deg (150 nF)
   * - ss_cold
     - 1 to 15 nF
     - 22 to 100 nF
     - 150 nF to 4.7 uF
     - 49.7 deg (150 nF)
   * - ff_hot
     - 1 to 15 nF
     - 22 to 100 nF
     - 150 nF to 4.7 uF
     - 46.1 deg (47 nF)

Where a capacitor can count on either side of a threshold (22 nF and 150 nF at tt, over 20 mismatch seeds), both modes hold 45 deg on it.

.. image:: results/phase_margin.png
   :alt: worst phase margin against output capacitance at tt, ss_cold and ff_hot

Reset and restart
-----------------

Charge left on the output can only shorten a count. The controller therefore waits in RESET, with the discharge on, until the comparator has read below 50 mV for 1400 cycles (350 us) before it senses. The discharge is limited to about 2 mA, so a charged output takes about C times 0.9 V over 2 mA to empty: about 2.1 ms for 4.7 uF.

To restart the regulator, hold RST_N low for at least 3 ms. A shorter pulse can leave a large capacitor partly charged, and a capacitor above 150 nF can then count into feed-forward mode, which holds 45.9 deg and more there up to 4.7 uF at every corner and load.

If you release RST_N with the output still charged, the regulator restarts by itself. With 4.7 uF at 0.9 V the discharge and the wait take 2.61 ms before the mode is latched, and READY rises 400 us later, about 3.0 ms after RST_N release (the real-number model at tt with the controller's RTL, case ``warm_4u7`` of ``make logic-bench`` on commit 3c46515). With 100 nF the same restart latches after 402 us. On transistors, with the controller co-simulated, a restart with 4.7 uF left at 60 mV latches none 417 us after RST_N release (``make startup-cases``, case ``warm_4u7_short``, tt, core extracted, commit c37ff00).

Electrical characteristics
--------------------------

Every figure below comes from the sign-off run of ``.ci/run`` on commit 513e76b, in a clean clone with an empty HOME on 2026-12-25, on the design with the current limit and the slew boost; no circuit has changed since. That run ended with exit 1 on two rows, which have no figure below: one of the 2160 output-error runs had no operating point (see Limitations), and the controller's transistor netlist stopped at tt. "Core extracted" means the error amplifier, the feed-forward cell and the Miller path simulated from their extracted layout (capacitance only) and every other block from its schematic, "model" the real-number model with parameters from block runs at that corner, and "routed" the controller after the stock OpenROAD flow, timed at the slow and the fast Liberty corner. The controller's slack rows have no process corner and are given under tt. Each cell gives the least and greatest value at that corner over the row's conditions. The last two rows are the project's own limits, the others the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 14 12

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - Output error, 0 to 10 mA, both settings, 1.14 to 1.32 V, each mode (3 sigma, 20 samples)
     - within 4%
     - not judged
     - not judged
     - not judged
     - core extracted
   * - Phase margin, 1 nF, 100 nF and 4.7 uF at 0, 1 and 10 mA, both settings
     - at least 45 deg
     - 55.3 to 90.1
     - 58.9 to 90.0
     - 50.7 to 92.5
     - core extracted
   * - Mode latched for 1 nF, 100 nF and 4.7 uF
     - correct
     - correct
     - correct
     - correct
     - core extracted
   * - Time from RST_N release to the latched mode
     - at most 25 us
     - 3.25 to 9.25 us
     - 3.25 to 9.25 us
     - 3.25 to 9.25 us
     - core extracted
   * - Settling within 4% of 0.9 V, 1 nF and 100 nF
     - at most 60 us
     - 28.7 to 39.9 us
     - 32.8 to 51.0 us
     - 25.2 to 32.9 us
     - core extracted
   * - Settling within 4%, both settings, 1 nF and 100 nF
     - at most 60 us
     - 28.6 to 39.9 us
     -
     -
     - core extracted
   * - Settling within 4% of 0.9 V, 4.7 uF, charged at the current limit
     - at most 500 us
     - 199.6 us
     - 202.1 us
     - 196.6 us
     - model
   * - Supply rejection at DC, 10 mA, 1.14 V, 100 nF
     - at least 36 dB
     - 40.1 dB
     - 38.3 dB
     - 38.1 dB
     - core extracted
   * - Supply rejection at 100 kHz
     - at least 20 dB
     - 26.4 dB
     - 25.2 dB
     - 26.5 dB
     - core extracted
   * - Supply rejection at 1 MHz (stretch)
     - at least 10 dB
     - 21.9 dB
     - 20.9 dB
     - 23.1 dB
     - core extracted
   * - Quiescent current at no load, each mode
     - at most 120 uA
     - 94.9 to 112.2 uA
     -
     -
     - core extracted
   * - Error amplifier tail margin at 1.14 V
     - at least 0 mV
     -
     - 249.9 mV
     -
     - amplifier extracted
   * - Undershoot, 0.1 to 10 mA in 1 us, 100 nF (stretch)
     - at most 120 mV
     - 42.2 mV
     - 34.4 mV
     - 56.3 mV
     - core extracted
   * - Model against transistors, that undershoot
     - within 25%
     - 1.35%
     -
     -
     - model and core extracted
   * - State-machine testbench misses
     - 0
     - 0
     -
     -
     - RTL around the model
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
   * - Controller setup and hold slack, 5% derate (slow, fast corner)
     - at least 0 ns
     - setup 198.1 and 199.2 ns, hold 0.29 and 0.12 ns
     -
     -
     - routed
   * - Controller routing and DRC violations
     - 0
     - 0
     -
     -
     - routed
   * - Output error when READY rises, 1 nF and 100 nF (own limit)
     - within 4%
     - +0.09 to +0.45%
     - -1.01 to -0.16%
     - +0.51 to +1.29%
     - core extracted
   * - Mode latched by the controller's transistor netlist for the count of 1 nF (own limit)
     - Miller
     - no value: stopped with 'timestep too small'
     - Miller
     - Miller
     - transistors

The controller's transistor bench now holds its step to 5 ns, and with it all three corners latch Miller (``signoff sim`` on commit 354714b, one run each).

Current limit and slew boost
----------------------------

The output current is limited to 15.7 to 26.6 mA over the corners, modes and output levels (``benches/ilim_dc.sp``, core extracted), so once the limit's loop has settled a short on VOUT draws no more than the limit plus the quiescent current from VIN. Just after the short is applied, while the limit's loop catches up, the output current peaks at 31.5 to 72.9 mA at no load (``make shorts``, ``doc/results/short_circuit.csv``, commit 4863c15, core extracted), and at 96.1 mA (tt) and 106.1 mA (ss_cold) with 10 mA drawn before the short (``short`` bench, Miller mode, 1 nF, 0.9 V, 0.1 Ohm for 5 us, ``signoff sim`` on commit f5b4719, core extracted). The limit stays above 17 mA at 1.14 V and ss_cold, so it never acts at the rated 10 mA. With 4.7 uF the output charges at the limit, and the 400 us wait in none mode covers the slowest charge (270 us at 15.7 mA).

.. list-table::
   :header-rows: 1

   * - Short on VOUT, 0.9 V setting, no load
     - tt
     - ss_cold
     - ff_hot
   * - Supply current into 0.1 Ohm and 1 Ohm once the limit has settled (the short's last 10 us), every mode and capacitor
     - 24.2 to 26.0 mA
     - 24.2 to 27.0 mA
     - 23.9 to 25.2 mA
   * - Output current's peak just after the short is applied, every mode and capacitor
     - 34.7 to 69.0 mA
     - 33.5 to 72.9 mA
     - 31.5 to 62.0 mA
   * - Recovery within 4% after the release, feed-forward and none modes
     - 5.8 to 193.7 us, at least 21 us inside C x 0.9 V / I_lim + 50 us
     - 5.7 to 196.4 us, at least 3.9 us inside
     - 5.9 to 190.7 us, at least 34 us inside

The figures come from ``make shorts`` (``doc/results/short_circuit.csv``, 60 us shorts, commit 4863c15, core extracted). After a short in Miller mode (1 to 15 nF) the output is not back within 4% 100 us after the release at no load, nor 250 us after it with the full 10 mA load: see Limitations.

In Miller mode a slew boost drives the Miller capacitor's inner plate while the output moves fast. It detects VOUT's rate of change through 2 pF, never a steady error, and it acts only after the soft start. It idles at 1.5 to 1.6 uA and leaves the loop's small-signal margins within 0.65 deg of those without it. The specification's load step at 1 and 15 nF then moves the output by 52 to 73 mV down and 36 to 99 mV up, back within 4% within 4.7 us at tt, ss_cold and ff_hot (``make load-steps`` on commit f5b4719, core extracted). The largest rise, 99 mV, follows the release at 1 nF and ff_hot, and the slowest return, 4.7 us, follows the step up at 15 nF and ff_hot.

Typical curves
--------------

Supply rejection at 10 mA, 1.14 V input, 0.9 V and 100 nF in feed-forward mode (``make datasheet-curves`` on commit 89e6b7f, core extracted):

.. image:: results/psrr.png
   :alt: supply rejection against frequency at tt, ss_cold and ff_hot

Start-up at 0.9 V with no load at tt. The 1 nF and 100 nF panels are the whole circuit on transistors with the controller co-simulated at gate level (``make datasheet-curves`` on commit 89e6b7f), and the 4.7 uF panel is the real-number model (``make model-startup`` on commit 70df65b, drawn with ``MODEL_TRACE=build/model_records/startup_4u7_tt.txt``):

.. image:: results/startup.png
   :alt: VOUT, READY and MODE after RST_N release at 1 nF, 100 nF and 4.7 uF

Load step of 0.1 to 10 mA with 1 us edges in each mode at the smallest and largest capacitor it takes (``make load-steps``, as recorded in ``doc/results/load_steps.csv``):

.. image:: results/load_steps.png
   :alt: load-step response in each mode at three corners

Layout
------

The error amplifier, the feed-forward cell and the Miller path are drawn with ``layout/draw_core.py``, and the controller is placed and routed by the stock OpenROAD flow (``make flow-rows``).

.. image:: layout_ldo_erramp.png
   :alt: error amplifier layout

.. image:: layout_ldo_ffgm.png
   :alt: feed-forward cell layout

.. image:: layout_ldo_miller.png
   :alt: Miller path layout

.. image:: layout_ldo_ctrl.png
   :alt: routed start-up controller

Limitations
-----------

The following are measured and not yet improved. ``signoff/pending`` lists each with its figures.

- One of the sign-off's 2160 output-error runs (ss_cold, 10 mA, none mode, 1.32 V, 0.8 V, mismatch sample 15) finds no operating point, so the run on commit 513e76b did not judge the output error. The other 19 samples of that point and every other run give a value.
- After an output short in Miller mode (1 to 15 nF) at no load, the output is still 4 to 16% low 100 us after the short is removed (``make shorts``), because the slew boost's AC-coupled detectors settle at the shorted level during the short and hold the pass gate up after it. With the full 10 mA load the output stays far below its setting, and it is not back within 4% 250 us after the release: at tt it reads 0.52 V 245 to 250 us after the release (``short`` bench, Miller mode, 1 nF, 0.9 V, 0.1 Ohm for 5 us, ``signoff sim`` on commit f5b4719, core extracted; the same run at ss_cold stopped with 'timestep too small' 25 us after the release, with the output still under 0.45 V). Feed-forward and none modes recover within C x 0.9 V / I_lim + 50 us.
- In Miller mode a load step with 100 ns edges moves the output by 218 to 220 mV at 1 nF and 93 to 112 mV at 15 nF (``loadstep_modes`` with ``edge=100n``, 0.9 V, 20 us hold, ``signoff sim`` at tt, ss_cold and ff_hot on commit f5b4719, core extracted), because the boost cannot move the Miller capacitor's charge that fast. At ff_hot and 15 nF the output then oscillates at about 2.2 MHz and 90 mV peak to peak for as long as the 10 mA is held (the whole 20 us of that run), and settles only after the load is released.
- At 100 nF the output steps to about 0.49 V within 1.5 us of the latch, ahead of the soft start, and then waits for the reference. When LOOP_EN rises, REF and FB both lie below the amplifier's NMOS input range, so the amplifier sources only about 0.4 uA into GATE, while the feed-forward cell, enabled at the same edge and DC-coupled to GATE, sinks 1.3 to 2 uA (the start-up deck at tt on commit 0862c59, core extracted, with a zero-volt source in series with each block's GATE pin). The current limit caps the step: the supply current peaks at 29.8 to 37.3 mA over the three corners (``startup`` bench, commit 8129123) against 62 mA before it.
- The routed controller alone does not meet the kit's metal and active density minima (11 to 22% on Metal1 to Metal5), which the chip's own fill must provide.
