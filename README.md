# Letsplit-ldo

Letsplit-ldo is a 1.4 V, 10 mA low-dropout regulator for the analog rail of a CMOS image sensor's column readout, built on the SKY130 1.8 V devices. It runs from 1.7 to 1.95 V and -40 to 85 C into loads of 0.1 to 10 mA with 300 pF of MIM output capacitance, and its main figure is supply rejection of -26 dB or better from 10 kHz to 10 MHz. The PMOS pass device is split in two sections that share VOUT. A long-channel slow section, driven by a two-stage Miller error amplifier, sets the DC value. A minimum-length fast section, driven through a rail-to-rail buffer with a gain of 1.5 by a flipped-voltage-follower (FVF) stage, holds VOUT at high frequency with the output pole dominant. A supply-injection device (M_PSR) puts the supply ripple on the buffer input, so the fast gate follows the supply and the fast section's source-gate voltage stays still. M_PSR is sized so that the fast gate follows the supply by 1 + gds/gm of the fast section, about 1.15, rather than for 0 dB at the buffer input as the specification states, because the buffer has a gain of 1.5 (doc/design_review.rst, row 31). The FVF's output x reaches the buffer through a 1.8 pF capacitor, and the buffer's input takes its DC from 0.815 of the slow gate, so below about 380 kHz (1.8 pF with the 235 kOhm that the divider and XRISO put on xb) the fast gate follows the slow gate and the split between the sections is a static relation between the two gates. A slow trim loop only centres x. A clamp keeps the error amplifier off its rail after a load release, and a pull-up from the fast gate lifts the slow gate when the fast loop turns its section off. Two class-B paths (ldo_assist), off at every settled point, act on fast edges of VOUT: a droop source that sources VOUT when it falls and a release sink that sinks it when it rises, each a common gate that passes the charge of a capacitor on VOUT to the gate of its output device. The core is enabled 1.4 us after EN (ldo_delay), so the slow loop starts first behind the soft start.

The fast-path core (buffer, FVF amplifier and fast section) is drawn, DRC-clean and LVS-matched, and the regulator's rows are simulated with it extracted. A real-number SystemVerilog model (model/ldo_model.sv) takes its parameters from block runs at each corner and agrees with the transistors' supply rejection within 1.5 dB. The reference manual is doc/datasheet.md. The IP has no logic: EN is a static pin on transistor inverters, so there is no RTL, logic testbench, reset test or OpenROAD flow.

The design is not signed off. Supply rejection, phase margin, regulation, accuracy, start-up, quiescent current and the model's rows are met at the four sign-off corners, rejection with 0.08 dB to spare at ss_hot and the margin with 1.27 degrees at ss_cold. Every transistor stays within the kit's 1.95 V with EN low, over EN pulses and over the supply ramp at tt, ss_cold and ss_hot, and not at ff_hot, whose 1.95 V supply leaves no room for the kicks of the enable edges. After a load release VOUT settles within 0.2 mV, after the load step within 1 uV peak-to-peak, and every start-up over the supply and temperature box within 1.4 %. The undershoot and the step after start-up at ss_hot and ff_hot, the release overshoot, the margin over mismatch, and the project's rows over supply, temperature and mismatch are still missed (see Results and signoff/pending).

## Block diagram

```
 vdd ──┬─────────────┬──────────────────────┬───────────────────────┬────────────┐
       │             │                      │ R_D, M_PSR            │            │
   ┌───┴────┐   ┌────┴─────┐          ┌─────┴──────────┐  ┌───────┴──────┐ ┌───┴────┐
en─┤ldo_bias├ib─┤ ldo_ea   ├── gs ─┬──┤ ldo_fvf      x ├─┤├ xb  buffer   ├─┤pass    │
   └────────┘   │ 2-stage  │       │  │ CG, R_x, sink  │ 1.8p gain 1.5   │ │fast    │
 vref ─(10 k)───┤ Miller,  │       │  │ vb replica     │  └──┬───────┬───┘ │L 0.15  │
                │ clamp,   │       │  └─────┬──────────┘     │xb     └gf ──┤        │
                │ pull-up  │       │    vbg │ vr  gpsr       │             └───┬────┘
                └────┬─────┘  ┌────┴────┐ ┌─┴────────────────┴─┐               │
                     fb       │pass slow│ │ ldo_track           │               │
               ┌─────┴───┐    │ L 0.35  │ │ gs divider to xb,   │               │
               │ divider ├xref└────┬────┘ │ trim OTA (x, xref), │               │
               └────┬────┘         │      │ vb and gpsr filters │               │
                    │              └──────┴─────────────────────┴──── vout ─────┘
                    └──── vsns (tied to vout at the load)                │
                                                                    ┌────┴────┐
                                                                    │cout 300p│
                                                                    └─────────┘
 ldo_core (drawn): ldo_buffer + ldo_fvf + ldo_pass_fast + the coupling capacitor
 ldo_assist: droop source and release sink on vout, release pull-up from gf to gs
 ldo_delay: delayed enable of ldo_core and of the release pull-up
```

## Results

The figures are from the `signoff run signoff/letsplit.toml` of .ci/run on 2026-12-25 on a clean clone of commit 21eda73 with an empty HOME (the circuit of 6c7b749, with the stress benches at Gear's tightened tolerances). The column "from" says where each figure comes from: "extracted" is the regulator with ldo_core extracted by Magic (capacitance only) and the other blocks as schematics, "schematic" is the buffer alone as a schematic, and "model" is the real-number model with parameters from block runs at the same corner. Each cell is the worst over the row's loads, supplies, temperatures or samples at that corner. The table is printed by `scripts/results_table.py` from the run's spec/values.csv, with each row's status as signoff gave it; a missed row stands in signoff/pending with its reason.

| row | limit | tt | ss_cold | ss_hot | ff_hot | from | status |
|---|---|---|---|---|---|---|---|
| psr | <= -26 dB | -27.9 | -26.51 | -26.08 | -30.04 | extracted | met |
| psr_hf | <= -15 dB | -12.71 | -12.77 | -12.4 | -13.48 | extracted | stretch, printed only |
| undershoot | <= 120 mV | 119.4 | 99.94 | 132.7 | 139 | extracted | missed, listed open |
| regulation | <= 12 mV | 0.5155 | 0.4054 | 0.3743 | 0.828 | extracted | met |
| vout_typical | <= 1 % | 0.1573 |  |  |  | extracted | met |
| vout | <= 2 % | 0.1573 | 0.119 | 0.1553 | 0.2172 | extracted | met |
| vout_sigma | <= 8 mV | 3.521 |  |  |  | extracted | met |
| phase_margin | >= 45 deg | 52.79 | 46.27 | 53.48 | 59.46 | extracted | met |
| buffer_phase_margin | >= 45 deg | 64.09 | 70.44 | 63.88 | 67.14 | extracted | met |
| tracking_phase_margin | >= 45 deg | 87.45 | 86.64 | 87.86 | 88.18 | extracted | met |
| buffer_range | >= 50 % |  | 99.55 |  |  | schematic | met |
| startup | <= 2 % | 0.4272 | 1.045 | 1.381 | 0.006831 | extracted | met |
| bias_startup | >= 90 % | 99.97 | 100 | 99.94 | 99.96 | extracted | met |
| iq | <= 420 uA | 407.3 |  |  |  | extracted | met |
| iq_low | <= 200 uA | 407.3 |  |  |  | extracted | stretch, printed only |
| shutdown | <= 1 uA | 0.05179 |  |  |  | extracted | met |
| model_agreement | <= 3 dB | 1.704 | 1.066 | 0.473 | 0.727 | model | met |
| model_psr | <= -26 dB | -27.88 | -26.54 | -26.21 | -29.98 | model | met |
| device_voltage | <= 1.95 V | 1.868 | 1.861 | 1.758 | 2.015 | extracted | missed, listed open |
| device_voltage_ramp | <= 1.95 V | 1.868 | 1.755 | 1.754 | 1.985 | extracted | missed, listed open |
| step_after_startup | <= 120 mV | 113.5 | 88.92 | 124.4 | 133.9 | extracted | missed, listed open |
| psr_box | <= -26 dB | -21.87 | -17.1 | -17.1 | -26.71 | extracted | missed, listed open |
| psr_mid | <= -26 dB | -27.54 | -22.64 | -25.84 | -31.56 | extracted | missed, listed open |
| psr_mismatch | <= -26 dB | -26.81 | -25.15 | -24.79 | -28.52 | extracted | missed, listed open |
| undershoot_mismatch | <= 120 mV | 126.7 | 108 | 139.3 | 143.5 | extracted | missed, listed open |
| phase_margin_mismatch | >= 45 deg | 43.51 |  |  |  | extracted | missed, listed open |
| release_overshoot | <= 120 mV | 136.2 | 113.2 | 162.3 | 146.1 | extracted | missed, listed open |
| release_settle | <= 28 mV | 25.34 | 30.55 | 28.14 | 27.86 | extracted | missed, listed open |
| release_dip | <= 28 mV | 25.34 | 30.55 | 28.14 | 14.59 | extracted | missed, listed open |
| step_after_release | <= 120 mV | 160.8 | 184.5 | 207.9 | 162.9 | extracted | missed, listed open |
| step_settle | <= 5 mV | 0 | 0.001 | 0.001 | 0.001 | extracted | met |
| startup_box | <= 2 % | 0.5093 | 1.381 | 1.381 | 0.1101 | extracted | met |
| startup_settle_box | <= 5 mV | 0.088 | 0.164 | 0.164 | 0.039 | extracted | met |
| startup_peak | <= 2 % | 8.992 | 9.87 | 6.792 | 7.979 | extracted | missed, listed open |
| startup_peak_box | <= 2 % | 10.04 | 11.64 | 11.64 | 9.092 | extracted | missed, listed open |
| phase_margin_box | >= 45 deg | 44.24 | 46.27 | 46.27 | 42.48 | extracted | missed, listed open |
| undershoot_box | <= 120 mV | 141.3 | 143.9 | 143.9 | 139 | extracted | missed, listed open |
| model_error | <= 3 dB | 1.704 | 1.066 | 0.612 | 0.901 | model | met |

The project adds step_after_startup (a 0.1 to 10 mA step 20 us after the supply ramp, judged only from a settled VOUT), psr_box, psr_mismatch, undershoot_mismatch, phase_margin_mismatch, model_error (the model's worst error at 30 kHz, 100 kHz, 1 MHz and 10 MHz), release_overshoot, release_settle and release_dip (a 10 to 0.1 mA release with a 5 ns edge, 10 us after a 0.1 to 10 mA step: its peak, its largest error from 1 to 30 us after the edge, and its largest fall from the peak onward), step_after_release (the step 0.5, 1, 2 and 3 us after a release), startup_peak and startup_peak_box (the highest VOUT over the supply ramp and over re-enable with the supply up, at 0.1 and 10 mA), device_voltage and device_voltage_ramp (the largest voltage across any two terminals of any transistor, limited to the kit's 1.95 V, over EN low for 0.2, 2 and 100 us and then high, and over the supply ramp, at 10 mA, 0.1 mA and no load), psr_mid (0.3, 1 and 3 mA; psr_box also runs these loads), step_settle (VOUT peak-to-peak over 1 us, 10 us after the step), startup_box and startup_settle_box (start-up at both supply and both temperature ends), phase_margin_box and undershoot_box. Two faults are planted in copies and caught in the same run: M_PSR at a tenth of its width fails model_psr, and the Miller capacitor on vdd fails phase_margin. The supply current at every corner is in the datasheet.

signoff/core.toml judges ldo_core alone: zero DRC errors (KLayout deck and Magic), LVS match, extraction, and the buffer's closed-loop bandwidth from x to gf with the fast section as load held to 150 MHz (326.7, 286.6, 277.6 and 390.6 MHz at tt, ss_cold, ss_hot and ff_hot, extracted, in `signoff run signoff/core.toml` on the circuit of 6c7b749). The drawn core is 138.8 x 68.0 um with the coupling capacitor (doc/ldo_core_layout.png). A copy with the fast section drawn one finger short must fail LVS, and does.

The split ratio was swept under 100 mVpp supply ripple (`make split`, doc/split_sweep.rst, on the schematic without wiring loads, because the sweep changes the drawn fast width, and before the fast path was coupled). No share from 20 to 50 % of the pass width clipped the fast section, and the 400 um fast section over the 1500 um slow one (21 %) is kept, because the fast width is set by the 10 mA step at ss -40 C.

## Corners

The corners tt, ss_cold, ss_hot and ff_hot are defined in the datasheet (Operating conditions) and in the locked limits file. The project's row psr_box runs every corner's process at 1.7 and 1.95 V and at -40 and 85 C. The crossings run (`make crossings`, doc/crossings_table.rst) adds ss -40 C at 1.95 V, ff 85 C at 1.7 V, and passives against transistors.

## Ports of `ldo`

The ports are listed in the datasheet (Ports). ldo wraps ldo_loops, which brings out the buffer loop (gf and gfs) and the trim loop (vb and vbg) so the benches can break them. ldo_core's own ports add x (the FVF output), xb (the buffer input), xt (the split divider's tap, which gates the buffer's tail clamp), gpsr (M_PSR's gate) and vr (the vb replica).

## Use

| command | what it does |
|---|---|
| `make sim` | the typical-corner benches through `signoff sim`, and buffer_range at its corner |
| `make layout` | draws build/ldo_core.gds from layout/core.py |
| `make test` | draws the core, runs the model's testbench (`make model-check`), `signoff run` on signoff/letsplit.toml and signoff/core.toml, then the unit tests (`python3 tests/run.py`) |
| `make op` | the operating points that the netlist comments quote, and the pass sections' drain currents after a load release (schematic, device probes) |
| `make split` | the split-ratio sweep, writing doc/split_sweep.rst and doc/split_sweep.png |
| `make crossings` | the crossings run, writing doc/crossings_table.rst |
| `make plots` | the datasheet's curves in doc/*.png, from bench runs with ldo_core extracted and the model |
| `make spectra` | buck-ripple and column-logic spectra on the model, writing doc/spectra.rst and doc/spectra.png |
| `make model-check` | the model's self-checking testbench in Icarus at tt, part of `make test` |

CI runs `.ci/run`, which checks the tools, prints signoff/pending and calls `make test`. The run of e234d59 on a clean clone took about 39 minutes on 8 cores (read from its logs' times): about 11 in the model's testbench (its block runs and Icarus, make model-check), 23 in the specification rows of signoff/letsplit.toml and 3.3 in its planted faults, and about 1 each in signoff/core.toml and the unit tests. The specification aims at 30 minutes; the model's testbench and the rows' transients are the stages that cost most.

## Tools

The project needs `signoff` (the sign-off command, installed on the machine), ngspice 45, Magic, Netgen and KLayout (used by signoff), Icarus Verilog and Verilator with g++ (the model), the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3.11 or newer with the klayout and numpy modules, and GNU make; `make split`, `make plots` and `make spectra` also need matplotlib. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending, which is the one list of what is unmet or not yet built.

## Files

| folder | contents |
|---|---|
| model/ | the real-number model, its testbenches, and the command bench that extracts its parameters and compares it with the transistors |
| spice/ | one block a file; ldo.spice is the top level, ldo_cout.spice is generated by scripts/gen_cout.py |
| benches/ | one ngspice deck a bench; measure_psr.inc, measure_droop.inc, measure_settle.inc, measure_stress.inc and tian.inc are the measurements that several benches include |
| layout/ | the klayout.db scripts that draw ldo_core, with their own README |
| signoff/ | letsplit.toml, the locked limits copy, core.toml, pending |
| scripts/ | the loop-crossing measurement, the device voltage measurement, the capacitor generator, the split sweep, the crossings run and the results table |
| tests/ | unit tests of the project's measurements and scripts, synthetic networks in tests/cases, the layout fault in tests/faults |
| doc/ | datasheet, design review, design failures, split sweep, crossings table, spectra, curves and layout picture |
