Design review
=============

The plan of horizon-rail was reviewed before any circuit existed, by working concrete cases through it at the worst corner with hand calculations and small behavioural models. A second reading of the plan and the specification added the cases R1 to R5, and a review of the first cut, which read its netlists and benches, ran its CI in a clean clone and tried a co-simulated start-up, added the findings 24 to 30. A review of the third landing, which ran stability and load-step cases on the schematic with the mode forced and worked hand cases through the changed plan, added the findings 31 to 38. A review of the plan beyond the specification added the findings 39 to 46. Each case is listed below with its severity, the fix that the design carries, and the bench, make target or row that covers it. A case whose part is not built yet says so, and stays on the pending list in ``signoff/pending``.

The whole-circuit start-up bench (``startup``) runs the synthesised controller at gate level in Icarus through ngspice's d_cosim, with every analog block on transistors. ``make startup-cases`` runs the same bench with a charged output, reset pulses, a ramping supply and the 9 kOhm reset load, and records the results in ``doc/results/startup_cases.csv``. ``make block-benches`` runs the block benches at every corner and records them in ``doc/results/block_benches.csv``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Feed-forward lead zero at 574 kHz against a 20 kHz gate pole leaves 22 to 32 degrees at 100 nF
     - high
     - gm_f Rf Cf sized near beta A1 Cg, the zero within three times the gate pole, 1/(Rf Cf) above unity gain
     - ``phase_margin`` row; ``make pm-sweep`` over 0, 1 and 10 mA
   * - 2
     - DC supply rejection of 24 to 34 dB with a triode pass and a gate that does not follow VIN
     - high
     - EA output referenced to VIN (alpha at least 0.9); pass sized for GATE at 0.35 V or more
     - ``psrr_dc`` and ``psrr_100k`` rows at every corner
   * - 3
     - Feed-forward DC output current into GATE moves VOUT by 7.4%
     - high
     - no DC path from the cell into GATE
     - ``vout_accuracy`` in mode 2; ``ffgm_dc`` in ``make block-benches``
   * - 4
     - No soft start, so 100 nF overshoots to about 1 V and misses 60 us
     - high
     - ``ldo_softstart`` ramps the reference in 20 to 30 us
     - ``startup_settle`` and ``startup_settle_tt`` rows, with the overshoot printed
   * - 5
     - Count bands drawn too narrow for the source, threshold and comparator spread
     - high
     - count model with the comparator delay and synchroniser, T1 and T2 as checked parameters
     - logic testbench with cases across each threshold; ``make pm-sweep``
   * - 6
     - Warm restart or reset during sensing latches Miller on a large capacitor
     - high
     - comparator armed in RESET, current-limited discharge, SENSE only after the wait
     - logic testbench (warm restart, reset pulse in SENSE); ``make startup-cases`` (warm restart at 100 nF, reset pulse in SENSE at 100 nF); the warm restart at 4.7 uF did not finish there and is pending as ``startup_cases``
   * - 7
     - Output level at the start of SENSE undefined at ff_hot
     - high
     - discharge holds VOUT within 2.5 mV of 0 V; reset load is none or 9 kOhm
     - ``discharge`` in ``make block-benches``; ``startup`` prints VOUT when SENSE starts, at ff_hot with no load and, in ``make startup-cases``, with 9 kOhm
   * - 8
     - Start-up CPU time of hours with 50 MHz ripple through every run
     - breaks CI
     - 10 MHz ripple with 2 ns edges in a short window, runs end at their figure, 11 start-up runs
     - CI wall time printed by ``.ci/run``
   * - 9
     - Uncompensated mode needs a fast gate node and more current than planned
     - margin
     - per-mode current budget, mirror ratio switched with the tail
     - ``phase_margin`` at 4.7 uF, ``ea`` bench at both levels, ``iq`` in mode 0
   * - 10
     - Floating comparator output into a kit gate draws 13 to 62 uA
     - medium
     - CMP driven low when the comparator is off, and gated before the synchroniser
     - ``iq`` row (CMP level printed); ``sense_off`` in ``make block-benches``; logic reset test
   * - 11
     - Raw comparator output chatters the source under a domain load
     - medium
     - CMP sets a latch that holds the source off until RESET
     - ``sense_cmp`` in ``make block-benches``; ``make startup-cases`` with the 9 kOhm load at 1 nF
   * - 12
     - Charge on the Miller inner node kicks GATE when the path switches in
     - medium
     - inner node held at VSS before the mode is latched
     - ``startup`` at 1 nF; ``make startup-cases`` with VIN ramping and RST_N low at 1 nF, tt and ff_hot
   * - 13
     - READY rose before regulation, and load before READY upset sensing
     - medium
     - READY at the end of the soft start, load only after READY
     - ``startup`` prints READY time and the error at READY, and applies the load after it
   * - 14
     - Asynchronous reset, clock gating and MODE 3 undefined
     - low to medium
     - kit clock-gate cell, asynchronous reset, MODE 3 never latched and decoded as feed-forward
     - logic testbench and reset test
   * - 15
     - VSEL low is the harder loop case
     - low
     - ``phase_margin`` runs both settings
     - ``phase_margin`` row
   * - 16
     - Disabled feed-forward cell sources 3 to 10.5 uA into GATE
     - high
     - pair and bias to VSS and mirror gate to VIN when off
     - ``vout_accuracy`` in modes 0 and 1; ``ffgm_off`` at ff_hot in ``make block-benches``
   * - 17
     - No-load output drifts high at ff_hot and 1.32 V
     - high
     - EA output saturated to within 0.1 V of VIN, minimum pass current
     - ``vout_accuracy`` at 0 mA
   * - 18
     - GATE at 0.15 V leaves the EA out of saturation at ss_cold
     - medium
     - pass sized so that GATE stays at or above 0.35 V
     - ``ea`` row at ss_cold; ``vout_accuracy``
   * - 19
     - Overshoot is worst with no load in reset
     - medium
     - locked start-up runs have no reset load
     - ``startup_settle`` rows; ``make startup-cases`` with the 9 kOhm load
   * - 20
     - Miller transmission gate dead zone near mid-rail
     - low
     - gate placed at the VOUT end
     - ``miller_switch`` at ss_cold in ``make block-benches``
   * - 21
     - Ripple through a whole start-up is out of CPU reach
     - breaks CI
     - ripple only in a window after READY and in ``loadstep``
     - ``startup`` ripple window figures; CI wall time
   * - 22
     - Low EA bias makes the 1 nF start-up slew-limited
     - medium
     - slew boost during RAMP
     - ``startup_settle`` at 1 nF, every corner
   * - 23
     - Device limits of cap_cmim and narrow rppd units
     - low
     - repeated capacitor instances, divider units at least 1 um wide
     - ``vout_accuracy``; ``divider`` in ``make block-benches``; LVS when drawn (pending)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - READY releases the domain while 4.7 uF is still at 0.15 to 0.32 V
     - high
     - in mode 0 the RAMP state lasts 400 us, so READY rises after the slowest 4.7 uF charge
     - logic testbench; ``startup`` prints the output error when READY rises; model check pending
   * - R2
     - Miller inner node held at VSS leaves Cc loading GATE in modes 0 and 2
     - high
     - after the mode is latched, modes 0 and 2 short the inner node to GATE
     - ``phase_margin`` at 4.7 uF and 100 nF; ``psrr_100k``
   * - R3
     - A short reset in RUN takes the cold-start exit before the comparator is valid
     - high
     - RESET is left only after a valid comparator reading has passed the synchroniser
     - logic testbench (short reset in RUN with a charged output)
   * - R4
     - A 40-cycle discharge wait leaves 1 uF and 4.7 uF partly charged, so they count as medium
     - high
     - wait of 1400 cycles after CMP last read high; minimum RST_N low time of 3 ms for a restart in the datasheet
     - logic testbench (warm restarts); a restart released just under 50 mV stays open and listed
   * - R5
     - A one-sided bar on the model's undershoot error passes a model that is far too low
     - medium
     - the error is defined as the absolute difference over the transistors' undershoot
     - pending with the model

Findings of the first cut's review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - No start-up row has a value, because the controller's kit cells at transistor level cost about 1 min of CPU per simulated us and stop with 'timestep too small' behind the source impedance
     - breaks CI
     - the start-up runs co-simulate the gate-level netlist in Icarus through d_cosim, into kit inverters on VIN behind 0.5 Ohm and 2 nH; ``ctrl_tr`` keeps the netlist at transistor level at each corner
     - ``mode_select``, ``decision_time``, ``startup_settle`` and ``startup_settle_tt`` rows; ``ctrl_latch`` row at every corner
   * - 25
     - The Miller and feed-forward bands do not meet between about 7 and 47 nF, and feed-forward and none miss 45 degrees near T2 at ss_cold
     - breaks the capacitor range
     - the fourth design (findings 31 to 35): Cc of 60 pF with Rz of 10 kOhm and a low level of 5.8 to 6.4 uS, a listed lag-lead switched onto GATE in feed-forward mode, and a tail that follows the load in none and feed-forward modes; T1 = 6 and T2 = 27 from ranking every pair of thresholds on the band table. Three redesigns of the third landing and the tries of the fourth are in the failures record ("Compensation bands")
     - ``make pm-sweep`` at tt, ss_cold and ff_hot, ``make count-map`` and ``make bands`` (``doc/results/bands.csv``: all 69 rows at 45 deg or more with T1 = 6 and T2 = 27, the worst 46.1 deg, feed-forward at 47 nF, ff_hot); pending only as ``ff_above_band``, feed-forward above its band at ff_hot after a short reset
   * - 26
     - READY rose at ss_cold with 100 nF and the output 14% low, because the ramp count ended with the reference at about 86% of VREF
     - breaks function
     - the ramp lasts 160 cycles (40 us), sized on the slowest corner's ramp of 27.4 us to 95% (``softstart``), so the reference has arrived when SS_DONE connects VREF
     - ``ready_error`` row at every corner
   * - 27
     - A short reset at the end of SENSE leaves 600 nF at about 28 mV, which then counts as medium
     - breaks mode selection near T2
     - a saturated count ends after T2 cycles, and the 1400-cycle wait stays; capacitors just above T2 can still count short after such a pulse, so the minimum RST_N low time goes into the datasheet, and feed-forward is swept up to 4.7 uF, where it holds 45 deg at tt and ss_cold and dips to 41.9 deg from 150 nF to 1 uF at ff_hot and 10 mA
     - ``make startup-cases`` (1 us reset pulse 1.5 us before the end of a saturating SENSE at 600 nF and 1 uF, the pulse time worked out from T2 in the RTL: both latch none with T1 = 6 and T2 = 27, with 6.8 and 4.6 mV left when SENSE begins again); the datasheet is pending as ``datasheet``, and feed-forward above its band as ``ff_above_band``
   * - 28
     - The tail-headroom figure of ``ea`` reads device probes, which extraction renumbers
     - breaks CI once the amplifier is drawn
     - the bench reads nets only: replicas of the tail, pair and output devices take their gates from the amplifier's nets and their drains and sources follow the amplifier's own
     - ``ea_tail_headroom`` on the extracted amplifier (259.04 mV at ss_cold, ``signoff run signoff/ldo_erramp.toml``)
   * - 29
     - MODE was read at the instant LOOP_EN switched, and read 0 at 1 nF
     - breaks mode selection
     - ``startup`` and ``ctrl_tr`` read MODE 50 ns after LOOP_EN rises
     - ``mode_select`` and ``ctrl_latch`` rows
   * - 30
     - The quiescent current of 112.3 uA leaves 7% of margin, and feed-forward mode keeps the amplifier's boost level on
     - costs margin
     - no circuit change yet; any current that the band redesign adds must be found elsewhere
     - ``iq`` row in every mode

Findings of the third landing's review
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The feed-forward cell sets the loop through an accidental lag-lead: GATE read 12.4 pF in feed-forward mode against 1.0 pF in none (tt), the disabled cell put about 13 pF on GATE at ff_hot, and feed-forward read 38 to 44 deg from 330 nF to 4.7 uF
     - breaks the bands
     - the cell's current reaches GATE whole through folded 1:3 mirrors, and feed-forward mode switches in a listed lag-lead of 9 kOhm (rppd) and 30 pF (cap_cmim to VIN) with its switch at the resistor's far end; disabled, the cell reaches GATE only through two small switch drains (0.02 pF, a copy of the poles bench without the cell)
     - ``doc/results/poles.csv`` (GATE's capacitance and the switched branch in every mode and corner) and the band table: feed-forward from 22 to 100 nF at 46.1 deg and more (ff_hot) and, above its band after a short reset, 45.3 deg and more at tt and ss_cold
   * - 32
     - None's bottom edge follows the amplifier's current at 10 mA (41.5 deg at 330 nF, ss_cold)
     - breaks the bands near T2
     - a replica of 1/1200 of the pass array on GATE, 9 to 10 uA at 10 mA and under 0.3 uA at no load, mirrored 1:1.5 into the high level's tail (none mode) and 1:1 into the boost level's (feed-forward mode), so the no-load current is unchanged; the ground current at 10 mA rises by 89 to 95 uA, under 1% of the load
     - the band table: none from 150 nF at 49.7 deg and more (ss_cold); ``iq`` in every mode (107.3, 110.7 and 111.8 uA at tt, the CI run on commit 30b8e1f)
   * - 33
     - The replica tail is a positive-feedback loop through the amplifier's source-side diode
     - costs the band edge
     - the replica mirrors into the tail, whose current lowers the pair's output resistance, and the loop it closes lowers Re: its gain read -0.3 to -0.4 at 10 mA and about -0.1 at 1 mA with the 1:1 mirror, from Re with the replica's gate held for AC and free (not run again on the 1:1.5 mirror); Re is read with the replica connected
     - ``make poles`` (the replica in place) and copies of its bench with the replica's gate held, in the notes on the compensation bands
   * - 34
     - Miller's top edge needs a larger Cc / (beta Gm), and the obvious ways break other rows
     - breaks the bands near T1
     - Cc of 60 pF with Rz of 10 kOhm, the low level on its own pair with 57 kOhm in each source at the same 0.5 uA, drain switches on the off tails (Gm 5.8 to 6.4 uS at every corner), the transmission gate 40 um and 80 um (7.2% of Rz at ss_cold, 8.8% at the ss_cold_fastrc crossing)
     - the band table: Miller from 1 to 15 nF (22 nF for some seeds) at 59.5 deg and more, its top edge at 33 to 47 nF at ff_hot; ``signoff run signoff/ldo_miller.toml`` and ``signoff/ldo_erramp.toml`` at SIGNOFF PASS; ``vout_accuracy`` at ff_hot in every mode
   * - 35
     - GATE's strays decide none's edge
     - costs the band edge
     - the Miller path is opened at its GATE end (0.06 pF), the disabled feed-forward cell adds 0.02 pF, and the lag-lead is switched out at its far end
     - ``doc/results/poles.csv``: in none mode GATE carries 0.38 to 1.42 pF over the pass array's own, most of it at 10 mA the replica's loop and the amplifier's output devices, so the 0.5 pF budget is met only at no load at tt and ff_hot; pending as ``gate_cap``
   * - 36
     - The quiescent current leaves no room for a stronger feed-forward cell
     - breaks iq
     - the cell's tail stays at 11 uA; its g_ff of 0.51 to 0.68 mS comes from a pair in weak inversion and the 1:3 mirrors on both sides, and the replica's current is zero at no load
     - ``iq`` in every mode: 111.8 uA in feed-forward mode at tt (the CI run on commit 30b8e1f)
   * - 37
     - Miller mode's large-signal load step is slow
     - costs the domain's supply
     - a larger low level raises the output error through the mirrors' offset, and the load-tracking tail in Miller mode would lift Gm about thirtyfold at 10 mA, so the slew boost of finding 39 answers it instead
     - ``make load-steps`` (``doc/results/load_steps.csv``), as for finding 39
   * - 38
     - Mode boundaries were worked out by hand in benches and scripts
     - breaks the locked rows when a threshold moves
     - ``scripts/mode_bounds.py`` reads T1, T2 and ARM_CYCLES from the RTL and writes the benches' boundaries (``build/logic/mode_bounds.spice``); the start-up cases' reset-pulse time, the load steps' capacitors and the count map's seeds come from the same reading
     - ``tests/scripts/test_mode_bounds.py`` (moving T1 or T2 moves the bench modes, the expected modes and the reset pulse) and ``test_load_steps.py``

Findings of the review of the plan beyond the specification
-----------------------------------------------------------

A review of the landed design (core extracted) ran held-out load steps and an output short with the mode forced, and worked hand cases through the plan for the slew boost, the current limit, feed-forward above its band, the rest of the core drawn and a light load range. Its findings 39 to 46 follow, and finding 47 came from reading the documents against runs on the shipped design. Findings 43 and 44 belong to the light load range, which is not built yet, and stay on the pending list under ``light_range``. The figures below come from runs on the merged design (core extracted, the three drawn blocks from their layout and the slew boost and current limit from their schematics), named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Miller mode cannot answer a load step: 231 to 287 mV of undershoot and 32 to 45 us outside 4% at 1 and 15 nF, because GATE moves against VOUT only by charging Cc (60 pF) from the 0.5 uA low level
     - costs the domain's supply
     - ``ldo_slew``: two AC-coupled detectors on VOUT (2 pF each) against references of twice their 0.5 uA idle current, an NMOS sink (60 to 110 uA) and a replica-fed source on Cc's inner plate, armed after the soft start in Miller mode only; it idles at 1.5 to 1.6 uA
     - ``miller_undershoot`` row at every corner; ``make load-steps`` (``doc/results/load_steps.csv``, 71.4 to 72.7 mV at 1 nF on commit f5b4719, the bench's step held at 5 ns)
   * - 40
     - A slew boost keyed on a DC offset of FB against REF fires in regulation, where the 4% row allows 28 mV at FB
     - breaks iq, model_agreement and stability
     - detection only through the 2 pF coupling from VOUT, whose gates are biased through devices of 10 us and more; the boost's output devices are off at idle, so its DC current into Cc's plate is 0.04 nA at tt and about 10 nA of leakage at ff_hot; it is off in feed-forward mode, so the model needs no part of it
     - ``iq`` in every mode; ``model_agreement`` (1.35% at tt, the model bench on the merged design); the output error in Miller mode moved by 0.002% at tt and 0.17% at ff_hot and 10 mA (dcreg, nominal)
   * - 41
     - A boost pulled from GATE in Miller mode bypasses Cc through Rz (0.5 V within about 11 ns at 50 uA)
     - breaks Miller-mode stability
     - the boost drives Cc's inner plate, a new port of ``ldo_miller`` (redrawn, its configuration at SIGNOFF PASS); it puts nothing on GATE; each reference diode is also coupled to VOUT through 0.5 pF, which ends the boost as VOUT turns, so the two detectors do not fire in turn
     - ``phase_margin_miller`` in ``signoff/ldo_miller.toml``; the stability bench in Miller mode at 1 and 15 nF, 0, 1 and 10 mA, both settings, three corners (58.9 to 94.6 deg, at most 0.65 deg from the design without the boost); ``make load-steps`` at 1 and 15 nF
   * - 42
     - The pass array feeds any output short: 156 to 165 mA from VIN into 0.1 Ohm at ff_hot, and 62 mA in the start-up at 100 nF
     - breaks the domain's supply and the pass array's metal
     - ``ldo_ilim``: a replica of 1/600 of the pass array with its drain held at VOUT by a cascode, an 80:1 self-cascoded mirror against a 0.5 uA reference from ``ldo_bias``, and a pull-up on GATE, with 0.2 pF and 100 kOhm from GATE to the comparison node; the limit reads 15.7 to 26.6 mA over the corners, modes and output levels
     - ``short_supply`` and ``startup_supply_peak`` rows; ``make shorts`` (``doc/results/short_circuit.csv``); ``benches/ilim_stb.sp`` (56.7 deg and more at 100 nF and 4.7 uF, 61.9 deg and more in the short); the model's 4.7 uF start-up with the limit as a parameter (``startup_settle_large``, 199.6 us at tt)
   * - 43
     - The light range's limit cannot charge 4.7 uF in time, and READY rises early
     - breaks startup_settle_large and READY
     - not built: the light load range is not built yet
     - pending as ``light_range``
   * - 44
     - The light range's quiescent current misses 40 uA with a scaling of 5
     - breaks its own row
     - not built: the light load range is not built yet
     - pending as ``light_range``
   * - 45
     - Each added row costs CI time that it does not have
     - breaks CI's time
     - each new bench was timed at ss_cold before it joined CI (``loadstep_modes`` at 1 nF, 199 s of CPU alone with its step held at 5 ns, ``signoff sim`` of the bench of commit f5b4719, under its 15-minute time-out; ``short`` at 100 nF with a 20 us short, 51 s alone before the merge and 39 s on the merged design), CI keeps one short case of each part, and the long cases are make targets with recorded results
     - CI's printed wall time (recorded under ``ci_time`` in ``signoff/pending``)
   * - 46
     - Supply rejection and phase margin have no room for mismatch at ff_hot: with 20 seeds, supply rejection at DC spread from 35.73 to 37.08 dB and the phase margin at 100 nF, 10 mA, 0.8 V from 45.4 to 47.4 deg (reproduced on commit 94cda05: 35.73 dB least, sigma 0.37 dB; 45.39 deg least, sigma 0.54 deg)
     - breaks psrr_dc and phase_margin on some dice
     - the feed-forward cell's fold mirror 1.5 um long at the same W/L (its output no longer follows the supply step), the lag-lead at 9 kOhm and 45 pF and Cf at 5 pF; supply rejection at DC reads 38.1 dB and more and the locked phase margins 50.7 deg and more without mismatch
     - ``make mismatch-margins`` (``doc/results/mismatch_margins.csv``, on the merged design: supply rejection at DC 37.75 dB least and 37.26 dB at mean less 3 sigma at ff_hot, 37.91 and 37.17 dB at ss_cold; the phase margin 52.17 deg least and 51.70 deg at mean less 3 sigma at ff_hot, 61.22 and 60.96 deg at ss_cold)
   * - 47
     - The Miller-mode load-step bench let its step grow to 50 ns and read the dip at 1 nF up to 11 mV low
     - hides margin
     - the bench's step held at 5 ns
     - ``miller_undershoot`` row; ``make load-steps``
