# horizon-rail

horizon-rail is a low-dropout regulator IP on IHP SG13G2 for a processor or accelerator's logic domain. It delivers 0 to 10 mA at 0.8 or 0.9 V, chosen by the VSEL pin, from a 1.14 to 1.32 V input over -20 to 105 C, and it stays stable with any output capacitance from the domain's 1 nF on-chip decap to a 4.7 uF external capacitor (10 mOhm ESR, 0.5 nH lead).

No single compensation is stable over that range, so the regulator measures its output capacitance at start-up. With the pass device off, a 1 mA source charges the output while a 4 MHz clock counts the time to 50 mV. The count selects Miller compensation (small capacitors), a feed-forward transconductor (medium) or no compensation (large), and the mode is latched until the next reset. A soft start then ramps the reference in 20 to 30 us and READY rises.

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
| VSEL | input | output setting |
| READY | output | soft start finished and the output within 4%, the domain may leave reset |
| MODE[1:0] | output | latched mode: 0 none, 1 Miller, 2 feed-forward |

## Results

Figures come from the sign-off run of `.ci/run` in a clean clone on 2026-12-24 (commit "Co-simulate the start-up controller through d_cosim ..."), all on the schematic. The error amplifier, the feed-forward cell and the Miller path are now drawn by layout/draw_core.py (`make layout`), and `signoff run` on signoff/ldo_erramp.toml, ldo_ffgm.toml and ldo_miller.toml checks DRC, LVS and each block's row on its extracted netlist; the models configuration simulates those three blocks extracted. The table below has not been refreshed from that later run (commit "Draw the error amplifier, feed-forward cell and Miller path ..."), so its figures are still the schematic ones. The limits are the specification's, except the last two rows, which are the project's own. Worst value at each corner; for output error the 3-sigma range over 20 mismatch samples. The start-up rows come from the whole circuit on transistors with the controller co-simulated at gate level.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Output error, every load, setting, input and mode (3 sigma) | within 4% | -1.99 to +1.24% | -2.23 to +1.18% | -1.83 to +2.00% | met, schematic |
| Phase margin, 1 nF, 100 nF, 4.7 uF at 0, 1, 10 mA | at least 45 deg | 51.9 | 48.1 | 56.8 | met, schematic |
| Mode latched for 1 nF, 100 nF, 4.7 uF | correct | correct | correct | correct | met, schematic |
| Decision time | at most 25 us | 22.5 | 22.5 | 22.5 | met, schematic |
| Settling within 4% at 0.9 V, 1 nF and 100 nF | at most 60 us | 32.4 | 36.6 | 28.8 | met, schematic |
| Settling within 4%, both settings | at most 60 us | 32.4 | | | met, schematic |
| Settling with 4.7 uF (model) | at most 500 us | | | | not built |
| Supply rejection at DC | at least 36 dB | 42.1 | 42.3 | 40.7 | met, schematic |
| Supply rejection at 100 kHz | at least 20 dB | 33.8 | 41.6 | 27.5 | met, schematic |
| Supply rejection at 1 MHz (stretch) | at least 10 dB | 24.6 | 25.2 | 23.5 | met, schematic |
| Quiescent current, each mode | at most 120 uA | 112.3 | | | met, schematic |
| Error amplifier tail margin | at least 0 mV | | 259 | | met, schematic |
| Load-step undershoot (stretch) | at most 120 mV | 26.0 | 22.9 | 34.0 | met, schematic |
| Model against transistors | at most 25% | | | | not built |
| State-machine testbench misses | 0 | 0 | | | met, RTL |
| Unknown outputs after reset | 0 | 0 | | | met, RTL |
| Flow slack and violations | | | | | not built |
| Output error when READY rises, 1 nF and 100 nF | within 4% | -0.10 to +0.07% | -0.37 to -0.09% | +0.36 to +0.61% | met, schematic |
| Mode latched by the controller's transistor netlist for a count at 1 nF | Miller | Miller | Miller | Miller | met, schematic |

With only the domain's 1 nF, the 10 mA load that the start-up bench applies after READY (1 us edge) pulls the output down by 403 to 507 mV, against 31 to 66 mV with 100 nF (`load_drop_mv` of the same run). The specification sets no limit there, so a domain that steps its load this fast needs more than the 1 nF decap.

The whole CI run took 19.9 minutes on 8 cores, of which the sign-off took 19.6. One co-simulated start-up run takes 1.2 to 4 minutes, and the 100 nF run at ss_cold took 205 s (`doc/failures.rst`). `signoff/pending` lists every open row.

The phase margin against capacitance at tt is in `doc/results/pm_sweep_tt.csv` and `doc/results/pm_sweep_tt.png` (`make pm-sweep`, schematic): Miller holds 45 degrees up to 4.7 nF, feed-forward from 47 nF to 220 nF, and none from 470 nF, so no mode covers 4.7 to 47 nF yet. `make startup-cases` records the start-up with a charged output, reset pulses, a ramping supply and the 9 kOhm reset load in `doc/results/startup_cases.csv`, and `make block-benches` records the block benches at every corner in `doc/results/block_benches.csv`.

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
| `make block-benches` | block benches at every corner, `block_benches.csv` |
| `make crossings` | block benches at five crossings of the ranges, `crossings.csv` |
| `make layout`, `make layout-images` | GDS of the drawn blocks in `build/layout/`, their pictures in `doc/` |

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each block, `ldo_core` (analog core) and `ldo_top` (core and logic) |
| `rtl/ldo_ctrl.sv` | start-up controller |
| `flow/` | synthesis script and the logic's make rules |
| `scripts/` | SPICE netlist writer for the synthesised logic, phase-margin sweep and band table, count map, loop parameters, start-up cases, block benches, layout rule check, per-corner table of a sign-off run |
| `benches/` | ngspice decks, one for each specification row and each block check; `benches/lib/` holds the bench sources and the controller's co-simulation wrapper |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | script tests, logic testbenches, test cases |
| `layout/` | the drawing script of the error amplifier, feed-forward cell and Miller path |
| `doc/` | design review, design failures, notes on the compensation bands (`compensation.rst`), recorded results, layout pictures |
