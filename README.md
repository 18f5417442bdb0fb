# horizon-rail

horizon-rail is a low-dropout regulator IP on IHP SG13G2 for a processor or accelerator's logic domain. It delivers 0 to 10 mA at 0.8 or 0.9 V, chosen by the VSEL pin, from a 1.14 to 1.32 V input over -20 to 105 C, and it stays stable with any output capacitance from the domain's 1 nF on-chip decap to a 4.7 uF external capacitor (10 mOhm ESR, 0.5 nH lead).

No single compensation is stable over that range, so the regulator measures its output capacitance at start-up. With the pass device off, a 1 mA source charges the output while a 4 MHz clock counts the time to 50 mV. The count selects Miller compensation (small capacitors), a feed-forward transconductor (medium) or no compensation (large), and the mode is latched until the next reset. A soft start then ramps the reference in 20 to 30 us and READY rises.

Two parts handle what the small-signal loop does not. A current limit on the pass gate, from a replica of 1/600 of the pass array, holds the output current at 15.7 to 26.6 mA in a short once its loop has settled. In Miller mode a slew boost, which sees only fast moves of VOUT through 2 pF, drives the Miller capacitor's inner plate so that a load step no longer waits for the amplifier's low bias level.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, cap_cmim and rppd. The start-up controller is SystemVerilog, synthesised by Yosys to the kit's sg13g2 cells. The start-up runs co-simulate that gate-level netlist in Icarus through ngspice's d_cosim, with every analog block on transistors, and a shorter bench runs the same netlist as the kit's transistor netlists at each corner.

## Block diagram

```
 VIN ──┬────────────────┬──────────────────────┬───────────────┐
       │ ┌──────────┐   │ ┌──────────┐  GATE  ┌┴────────┐      │
 VREF ─┼►│softstart ├──►└►│ erramp   ├───┬───►│  pass   ├──┬───┼──► VOUT
       │ └──────────┘ FB ►│ OTA, 2   │   │    └─────────┘  │   │
       │                  │ biases   │   ├◄─ miller ◄──────┤   │
       │                  └──────────┘   │   Cc Rz TG      │   │
       │                                 └◄─ ffgm ◄────────┤   │
       │  ┌──────────┐  FB                   gm Rf Cf      │   │
 VSEL ─┼─►│ divider  │◄────────────────────────────────────┤   │
       │  └──────────┘                                     │   │
 IBIAS─┼─►┌──────────┐ tails  ┌──────────────────────┐     │   │
       │  │ bias     ├───────►│ sense: 1 mA source,  │◄────┘   │
       │  └──────────┘        │ comparator, discharge├─CMP─┐   │
       │                      └──────────────────────┘     ▼   │
 CLK ──┼──────────────────────────────────────────►┌──────────────┐
 RST_N ┴──────────────────────────────────────────►│ ctrl, FSM    ├──► READY, MODE[1:0]
                                                   └──────────────┘  enables to every block
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | 1.14 to 1.32 V, also supplies the logic |
| VSS | ground | |
| VOUT | output | 0.8 V (VSEL low) or 0.9 V (VSEL high), 0 to 10 mA |
| VREF | input | 0.7 V reference |
| IBIAS | input | 10 uA bias current into a diode-connected NMOS |
| CLK | input | 4 MHz, needed from RST_N release until READY |
| RST_N | input | asynchronous reset, held low until VIN is in range and CLK runs |
| VSEL | input | output setting. Static. Set it before RST_N rises, and change it only while RST_N is low. |
| READY | output | soft start finished and the output within 4%, the domain may leave reset |
| MODE[1:0] | output | latched mode: 0 none, 1 Miller, 2 feed-forward |

## Results

Figures come from the sign-off run of `.ci/run` on commit 513e76b, in a clean clone with an empty HOME on 2026-12-25 (3130 s on 8 cores, exit 1 for the two rows named in the table's last column; see `signoff/pending`). `scripts/corner_figures.py` made the table's figures from that run's values. In `signoff/ldo.toml` the error amplifier, the feed-forward cell and the Miller path are simulated extracted from their drawn layout (capacitance only) and every other block, the current limit and the slew boost among them, from its schematic; the sign-off reports such a mixed netlist as the schematic. The three blocks' own configurations, each at SIGNOFF PASS in that run, simulate them alone, extracted. The limits are the specification's, except the last five rows, which are the project's own. Each cell gives the least and greatest value at the corner over the row's conditions. The start-up rows come from the whole circuit on transistors with the controller co-simulated at gate level, with T1 = 6 and T2 = 27. `doc/datasheet.rst` gives the same run's figures in its table of electrical characteristics.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Output error, every load, setting, input and mode (3 sigma) | within 4% | not judged | not judged | not judged | open: one of 2160 runs gave no value (`signoff/pending`) |
| Phase margin, 1 nF, 100 nF, 4.7 uF at 0, 1, 10 mA | at least 45 deg | 55.3 to 90.1 | 58.9 to 90.0 | 50.7 to 92.5 | met, core extracted |
| Mode latched for 1 nF, 100 nF, 4.7 uF | correct | correct | correct | correct | met, core extracted |
| Decision time | at most 25 us | 3.25 to 9.25 | 3.25 to 9.25 | 3.25 to 9.25 | met, core extracted |
| Settling within 4% at 0.9 V, 1 nF and 100 nF | at most 60 us | 28.7 to 39.9 | 32.8 to 51.0 | 25.2 to 32.9 | met, core extracted |
| Settling within 4%, both settings | at most 60 us | 28.6 to 39.9 |  |  | met, core extracted |
| Settling with 4.7 uF (model, at the current limit) | at most 500 us | 199.6 | 202.1 | 196.6 | met, model |
| Supply rejection at DC | at least 36 dB | 40.1 | 38.3 | 38.1 | met, core extracted |
| Supply rejection at 100 kHz | at least 20 dB | 26.4 | 25.2 | 26.5 | met, core extracted |
| Supply rejection at 1 MHz (stretch) | at least 10 dB | 21.9 | 20.9 | 23.1 | met, core extracted |
| Quiescent current, each mode | at most 120 uA | 94.9 to 112.2 |  |  | met, core extracted |
| Error amplifier tail margin | at least 0 mV |  | 249.9 |  | met, amplifier extracted |
| Load-step undershoot (stretch) | at most 120 mV | 42.2 | 34.4 | 56.3 | met, core extracted |
| Model against transistors | at most 25% | 1.35 |  |  | met, model |
| State-machine testbench misses | 0 | 0 |  |  | met, RTL around the model |
| Unknown outputs after reset | 0 | 0 |  |  | met, RTL |
| Flow setup slack, slow and fast corner, 5% derate | at least 0 ns | 198.1, 199.2 |  |  | met, routed |
| Flow hold slack, slow and fast corner, 5% derate | at least 0 ns | 0.29, 0.12 |  |  | met, routed |
| Flow routing and DRC violations | 0 | 0 |  |  | met, routed |
| Output error when READY rises, 1 nF and 100 nF | within 4% | +0.09 to +0.45% | -1.01 to -0.16% | +0.51 to +1.29% | met, core extracted |
| Mode latched by the controller's transistor netlist for a count at 1 nF | Miller | no value | Miller | Miller | tt stopped with 'timestep too small'; the bench now limits its step to 5 ns, and all three corners latch Miller with it (`signoff sim`, not a whole CI run) |
| Undershoot in Miller mode at 1 nF, 0.1 to 10 mA in 1 us | at most 100 mV | 71.6 | 72.7 | 71.4 | met, core extracted; the same step from `make load-steps` on commit f5b4719, with the bench's step held at 5 ns |
| Supply current into a 0.1 Ohm short, feed-forward mode, 100 nF | at most 40.12 mA | 24.4 | 24.6 | 24.1 | met, core extracted |
| Peak supply current in the start-up at 100 nF | at most 40.12 mA | 37.3 | 37.3 | 29.8 | met, core extracted |

The same run signs off each drawn block alone (SIGNOFF PASS for all three: DRC, LVS, extraction and the block's row on its extracted netlist): the feed-forward cell's phase margin at 100 nF reads 50.9 deg and more over the three corners, the Miller path's at 1 nF 67.2 deg and more, and the amplifier's tail margin 249.9 mV at ss_cold. Four slips are planted as faults and each is caught: in `signoff/ldo.toml`, divider units a tenth of their length (the quiescent-current row), the divider's setting switch with its gates swapped (the model's 4.7 uF settling, which reads 999 us because the output sits at 0.8 V) and the lower threshold compared with `<=` (the logic testbench, 2 misses); in `signoff/ldo_miller.toml`, an open via on the Miller capacitor's top plate (LVS).

The model's 4.7 uF start-up and its load step against the transistors are described in `doc/model.rst`, and the controller's flow in `doc/flow.rst`.

With only the domain's 1 nF, the 10 mA load that the start-up bench applies 12 us after READY (1 us edge) pulls the output down by 79.2 to 81.1 mV at tt, ss_cold and ff_hot, against 34.1 to 66.3 mV with 100 nF, where it comes 7 to 8 us after READY (`load_drop_mv` of the `startup` bench at 0.9 V, `signoff sim` on commit f5b4719, core extracted, the controller co-simulated). The specification sets no limit there.

The compensation bands meet at every corner. The phase-margin sweeps (`doc/results/pm_sweep_tt.png`, `pm_sweep_ss_cold.png`, `pm_sweep_ff_hot.png`, core extracted) and the count map give the band table `doc/results/bands.csv`: with T1 = 6 and T2 = 27 all of its 69 rows (tt, ss_cold and ff_hot, each E6 step from 1 nF to 4.7 uF in the mode that the count selects) hold 45 deg, the worst 46.1 deg for feed-forward at 47 nF at ff_hot, and 16 rows are under the aim of 55 deg. Miller takes 1 to 15 nF, feed-forward 22 to 100 nF and none 150 nF and up. A reset shorter than the minimum RST_N low time can leave a capacitor above 150 nF counting short, into feed-forward mode, which holds 45.9 deg and more from 150 nF to 4.7 uF at ff_hot (50.4 at tt, 54.1 at ss_cold; the stability bench after the lag-lead went to 45 pF, see `doc/compensation.rst`). `doc/compensation.rst` holds the band plan, the changed design and the poles and zeros at each band edge, and `doc/failures.rst` records the redesigns and tries. The block benches at five crossings of the ranges (`doc/results/crossings.csv`) show every block working, and every start-up case with a value (`doc/results/startup_cases.csv`) latches the mode meant; the two warm restarts with 4.7 uF gave none (pending as `startup_cases`). `signoff/pending` lists every open row.

`make load-steps` (`doc/results/load_steps.csv` and `.png`, core extracted) records the specification's load step, 0.1 to 10 mA with 1 us edges and back, in each mode at the smallest and largest capacitor it takes, with the bench's step held at 5 ns. With the slew boost, Miller mode (1 to 15 nF) moves the output by 52 to 73 mV down and 36 to 99 mV up and is back within 4% within 4.7 us at tt, ss_cold and ff_hot (`scripts/load_steps.py --mode 1` on commit f5b4719), against 231 to 287 mV and 32 to 45 us without it. The feed-forward and none rows are kept from the run on commit c03b156, whose bench let its step grow to 50 ns: there the feed-forward cases and the none cases at tt and ff_hot stopped at the bench's time-out and gave no value, and none mode at ss_cold read 9.2 to 9.4 mV; the run before the boost, which does not act in those modes, read 12 to 54 mV and 9 to 12 mV there. `make shorts` (`doc/results/short_circuit.csv`) records shorts of 0.1 and 1 Ohm at no load in each mode: once the limit's loop has caught up the supply current settles at 23.9 to 27.0 mA at every corner, after an output-current peak of 31.5 to 72.9 mA just after the short is applied; feed-forward and none modes recover within C x 0.9 V / I_lim + 50 us, and Miller mode does not recover within 100 us (pending as `miller_short_recovery`).

## Using it

You need the machine's EDA tools on PATH (Yosys with read_slang, Icarus Verilog, ngspice 45), the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

Set up and run the whole-circuit start-up at the typical corner:

    make startup-tt

Run the tests:

    make test

`make signoff` runs the whole sign-off, which is what `.ci/run` does after the tests. These targets record their results in `doc/results/`:

| Target | Records |
|---|---|
| `make pm-sweep CORNER=tt` (also `ss_cold`, `ff_hot`) | phase margin of each mode against 25 capacitors from 1 nF to 10 uF, 0, 1 and 10 mA, both settings, `pm_sweep_CORNER.csv` and `.png` |
| `make count-map` | the count that the sense block and the controller give each capacitor at each corner, with 20 seeds at tt near T1 and T2, `count_map.csv` |
| `make bands` | the band table joining the two, `bands.csv` |
| `make poles` | loop parameters at each mode and load for the notes on the band edges, `poles.csv` |
| `make startup-cases` | start-up with a charged output, reset pulses, a ramping supply and the 9 kOhm reset load, `startup_cases.csv` |
| `make load-steps` | the specification's load step (0.1 to 10 mA with 1 us edges, and back) in each mode at the smallest and largest capacitor it takes, at tt, ss_cold and ff_hot, `load_steps.csv` and `.png`; `MODE=1` runs Miller mode's rows again and keeps the others |
| `make datasheet-curves` | worst phase margin against capacitance from the band table, supply rejection from 10 Hz to 100 MHz at three corners and the co-simulated start-up at 1 nF and 100 nF (tt), `phase_margin`, `psrr_sweep` and `startup_curves` as `.csv`, and `phase_margin.png`, `psrr.png` and `startup.png` |
| `make shorts` | output shorts of 0.1 and 1 Ohm, applied for 60 us and removed, in each mode at the smallest and largest capacitor it takes, at tt, ss_cold and ff_hot, `short_circuit.csv` |
| `make mismatch-margins` | supply rejection at DC and the phase margin at 100 nF, 10 mA and 0.8 V over 20 mismatch seeds at ff_hot and ss_cold, `mismatch_margins.csv` |
| `make block-benches` | block benches at every corner, `block_benches.csv` |
| `make crossings` | block benches at five crossings of the ranges, `crossings.csv` |
| `make model-startup`, `make model-sweep` | the real-number model's 4.7 uF start-up with 0 to 10 mA at three corners, `model_startup.csv` and `model_startup_4u7.png`, and its count, mode, settling and load step from 10 to 220 nF at tt, `model_sweep.csv` |
| `make layout`, `make layout-images` | GDS of the drawn blocks in `build/layout/`, their pictures in `doc/` |
| `make flow-rows`, `make flow-image` | the controller through the stock OpenROAD flow in `build/flow/`, its slack and violation rows on stdout, and its routed picture `doc/layout_ldo_ctrl.png` |

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each block (the current limit `ldo_ilim` and the slew boost `ldo_slew` among them), `ldo_core` (analog core) and `ldo_top` (core and logic) |
| `rtl/ldo_ctrl.sv` | start-up controller |
| `flow/` | synthesis script and the logic's make rules |
| `scripts/` | SPICE netlist writer for the synthesised logic, mode boundaries read from the RTL's thresholds (`mode_bounds.py`), the configuration and `signoff sim` helper of the recording scripts (`signoff_runs.py`), phase-margin sweep and band table, count map, loop parameters, load steps, output shorts (`shorts.py`), supply rejection and margin under mismatch (`mismatch_margins.py`), start-up cases, block benches, layout rule check, per-corner table of a sign-off run, the real-number model's block runs and records (`model_bench.py`, `model_records.py`) |
| `benches/` | ngspice decks, one for each specification row and each block check; `benches/lib/` holds the bench sources and the controller's co-simulation wrapper, `benches/model/` the model's block decks |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `model/` | real-number model of the analog core and its testbench (`doc/model.rst`) |
| `tests/` | script tests, logic testbenches, test cases |
| `layout/` | the drawing script of the error amplifier, feed-forward cell and Miller path |
| `doc/` | the datasheet (`datasheet.rst`), design review, design failures, notes on the compensation bands (`compensation.rst`), recorded results, layout pictures |
