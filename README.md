# Raven-Gauge

Raven-Gauge is a capacitance-to-digital converter IP for a tyre-pressure monitor on IHP SG13G2. It reads a 6 to 7 pF MEMS pressure sensor by ratiometric conversion. Each result is three conversions through one switched-capacitor front end, one ramp and one comparator: a zero phase (N0), a 1.5 pF cap_cmim reference Cr (Nr), and the sensor less a 5.5 pF cap_cmim offset Coff driven in antiphase (Nx). You compute the value as Cx = Coff + Cr (Nx - N0) / (Nr - N0), so the ramp step, the offsets and the front-end gain cancel.

The analog runs on sg13_hv MOS from VDDA (2.7 to 3.6 V). The sequencer, the 11-bit counter and the three result registers are SystemVerilog on the 1.2 V rail and run inside ngspice through d_cosim with Verilator.

```
 EXC pad <-- drive switches <-- VEXL/VEXH        VR0, VRSL/VRSH       CLK (8 MHz)
    |                                                  |                   |
   Cx (sensor)                                   +-----v-----+      +------v------+
    |                                            |  rg_ramp  |<-----|  rg_clkgen  |
 SENSE pad -> rg_core ---------- VHOLD --------->| SC ramp   |      | phi1, phi2, |
              C-to-V integrator (Cf1)            | FAST x16  |      | latch clock |
              Av = 4 gain stage with hold        +-----+-----+      +------+------+
              rg_caparray (Cr, Coff, Cf1, Cs2, Cf2)    | VRAMP             |
   rg_bias ---- bias currents ----> op-amps, rg_comp <-+-------------------+
   rg_comp -- trip --> rg_lslv --> logic (1.2 V) --> rg_lshv --> switches
```

## Results

Every row of the specification is in `signoff/raven_gauge.toml` through its locked limits, and every row that is not met stands in `signoff/pending` with its reason. rg_core is drawn (`doc/layout.rst`), and every bench of `signoff/raven_gauge.toml` simulates Magic's extraction of it, capacitance only, with each transistor's fingers joined (`make extract`). The other blocks are simulated from their schematics, with junction areas and estimated wire loads. The stability benches break the op-amp loops inside rg_core, so they use its schematic subcircuits.

Unless a row says otherwise, each figure comes from one `.ci/run` on a fresh clone of commit 348c02f (empty HOME, 8 cores). That run ended SIGNOFF FAIL, because the whole conversion at tt did not finish within its 60-minute time-out (see Run time). No figure is signed off.

| Row | Limit | Worst figure | Corner | Netlist of rg_core | Made by |
|---|---|---|---|---|---|
| accuracy_typ | within 10 fF | -3.261 fF (Cr 1.4996 pF, Coff 5.4985 pF) | tt | extracted | accuracy bench |
| accuracy_mismatch | within 30 fF | -5.144 fF (sample 2); tt -4.935 to 0.165, ss_cold -5.144 to 0.209, ff_hot -4.172 to 0.565 | ss_cold | extracted | accuracy bench, 10 seeds at each corner |
| conversion_typ | within 15 fF | not measured in that run; +2.093 fF (N0 113, Nr 1331, Nx 522, M 1218, LSB 1.231 fF) in the CI run of commit 4b9c932 | tt | schematic | conversion bench, whole conversion |
| supply_current_typ | at most 200 uA | not measured in that run; 131.0 uA in the CI run of commit 4b9c932 | tt | schematic | conversion bench |
| conversion_fast | within 80 fF | 18.64 fF (7.0 pF); tt -1.60 and -1.87, ss_cold -6.73 and 1.71, ff_hot -4.03 and 18.64 at 6.0 and 7.0 pF | ff_hot | extracted | fasttest bench |
| phase_margin_ctov | at least 55 degrees | 85.5 | ff_hot | schematic | stab_ctov |
| phase_margin_gain | at least 55 degrees | 79.8 | ss_cold | schematic | stab_gain |
| phase_margin_ramp | at least 55 degrees | 61.6 | ff_hot | schematic | stab_ramp |
| bias_startup | 95 to 105 % | 100.0 at every supply ramp from 1 us to 1 ms | every corner | none | startup |
| hold_droop_hot | within 2 mV | +1.681 mV (switch step at the ramp start 0.206 mV); +1.254 mV on the schematic in the CI run of commit 4b9c932 | ff_hot | extracted | hold bench, whole run |
| comp_offset_change (the project's own) | at most 1 mV | 0.500 mV over 10 seeds (the row names no corner, so CI runs it at tt); 0.531 mV at ss_cold and 0.469 mV at ff_hot with the same seeds (`signoff sim signoff/raven_gauge.toml comp_offset --corner C`, commit 110222e) | tt | none | comp_offset bench |
| logic_reset | 0 unknown output bits | 0 in reset and after release | tt | none | logic bench (Icarus) |
| flow_violations | 0 | 0 (router and the PDK's KLayout DRC deck without its global density rules) | | none | flow bench |
| flow_setup_slack | at least 0 ns | 51.96 ns (slow corner, 5 % derate) | | none | flow bench |
| flow_hold_slack | at least 0 ns | 0.084 ns (fast corner, 5 % derate) | | none | flow bench |
| coupling_fF (`signoff/core.toml`) | at most 2 fF | 1.654 fF, po into SENSE | | extracted | coupling bench on Magic's netlist |

`signoff run signoff/core.toml` passes in the same CI run: zero DRC errors in the kit's KLayout deck, an LVS match of 110 devices and 21 ports, the coupling row, and the planted layout fault caught by LVS. The planted C-to-V Miller fault of `signoff/raven_gauge.toml` is caught by phase_margin_ctov. The real-number model, the logic bench around it and their faults are not built yet.

### Code budget

The plan asks for N0 within 60 to 140 and M = Nr - N0 within 1179 to 1250 counts in normal mode. A normal-mode conversion of the 6.0 pF sensor was run at each corner on commit 4b9c932, before rg_core was drawn. At ss_cold and ff_hot these ran outside CI with `signoff sim signoff/raven_gauge.toml conversion --corner C`. At ff_hot that run reached its 60-minute time-out, so the same deck was then run by ngspice alone, which took 4,472 s.

| Corner | N0 | Nr | Nx | M | Cr | LSB = Cr/M | cx_error |
|---|---|---|---|---|---|---|---|
| tt (CI run of 4b9c932) | 113 | 1331 | 522 | 1218 | 1.4996 pF | 1.231 fF | +2.09 fF |
| ss_cold | 108 | 1326 | 78 | 1218 | 1.6479 pF | 1.353 fF | +1.87 fF |
| ff_hot | 118 | 1333 | 1058 | 1215 | 1.3514 pF | 1.112 fF | +0.56 fF |

At ss_cold (cap wcs) Coff is 6.042 pF, above the 6.0 pF sensor, so Nx lies below N0. On the drawn core the fast-test codes of the CI run of 348c02f give the same budget. Each fast count is r normal counts, where r is the fast step over the normal step, both measured by the block benches `benches/unit/ramp_fast.sp` and `benches/unit/ramp_step.sp` at each corner. Each figure is uncertain by one fast count (about r).

| Corner | Fast step | Normal step | r | N0 | M | LSB | Nx at 6.0 and 7.0 pF |
|---|---|---|---|---|---|---|---|
| tt | 16.20 mV | 0.9487 mV | 17.08 | 7, about 120 | 72, about 1230 | 1.219 fF | 31 and 79, about 529 and 1349 |
| ss_cold | 17.08 mV | 0.9481 mV | 18.02 | 6, about 108 | 67, about 1207 | 1.365 fF | 4 and 45, about 72 and 811 |
| ff_hot | 15.44 mV | 0.9501 mV | 16.25 | 8, about 130 | 74, about 1203 | 1.124 fF | 65 and 121, about 1056 and 1966 |

The ramp bow over the 1,333-cycle R ramp (0.35 to 1.62 V) is 0.05 steps at tt, 0.03 at ss_cold and 0.05 at ff_hot (`python3 scripts/ramp_bow.py` on the saved waveforms of those normal-mode runs).

### Run time

Each whole-circuit bench prints its cost with `rusage all`, and the conversion and fast-test decks print their time points a ramp cycle, counted while RSTR is low. The table compares the CI run of commit 4b9c932 (schematic core) with that of commit 348c02f (extracted core), eight runs sharing the 8 cores in each, one thread a run.

| Bench | Clock cycles | Time points a cycle | Wall time, 4b9c932 | Wall time, 348c02f | Target |
|---|---|---|---|---|---|
| accuracy (one of 31 runs) | 160 | about 90 | 78 to 101 s | 117 to 177 s | 1 minute |
| fasttest (one of 6 runs) | 95 to 225 ramp cycles | 186 to 195 a ramp cycle | 168 to 331 s | 271 to 559 s | 3 minutes |
| conversion at tt, whole | 1,978 ramp cycles of 2,107 | 196 a ramp cycle | 2,620 s, 1.32 s a ramp cycle | stopped at its 60-minute time-out | at most 1.5 s a ramp cycle and 50 minutes (goal 1.2 s and 40 minutes) |
| hold at ff_hot, whole, 2 ns step | about 2,100 | 197 | 2,383 s | 3,269 s | 120 points a held cycle, 25 minutes |
| CI, `time .ci/run` | | | 43.8 minutes, 171.1 CPU-minutes user and 0.8 sys | 62.0 minutes, 226.3 CPU-minutes user and 1.2 sys | at most 60 minutes and 200 CPU-minutes (aim 30 minutes) |

The extracted core leaves the time points as they were and makes each Newton iteration dearer. Measured alone on the accuracy bench at tt, one after the other on commit 37ee4b1, an iteration cost 1.452 ms on the schematic core and 1.624 ms on the extracted one (12 % more). Most of the rise in the table is the machine's, not the netlist's. The accuracy bench of commit 4b9c932 took 1.126 ms an iteration in its own CI run and 1.798 ms when it was run again alone, just after the CI run of 348c02f. The conversion, the hold deck and CI are therefore listed in `signoff/pending` with both runs. The design notes give the measurements behind each step.

### Other figures

| Figure | Value | Made by |
|---|---|---|
| gap, delayed phase falling to opposite phase rising | 1.14 ns at tt, 1.49 ns at ss_cold, 1.08 ns at ff_hot, above each opening phase's 0.34 to 0.41 ns fall | `python3 scripts/unit_sim.py benches/unit/clkgen_phases.sp --corner tt` (and ss_cold, ff_hot) |
| last edge of a clock transition after the 1.2 V clock edge | 2.89 ns at tt, 3.89 ns at ss_cold, 2.81 ns at ff_hot (plan: 4 ns) | the same unit bench |
| comparator decision, 0.5 mV overdrive, trip loaded by rg_lslv as in rg_top | 1.02 ns at tt, 1.15 ns at ss_cold, 1.16 ns at ff_hot, 0.68 to 1.27 ns before the latch clock falls | `python3 scripts/unit_sim.py benches/unit/decision_path.sp --corner tt` (and ss_cold, ff_hot) |
| fast-test ramp residual at the decision, over 0.35 to 2.3 V | spread 0.21 mV at tt, 0.30 mV at ss_cold, 0.13 mV at ff_hot, around 0.74, 3.96 and 0.35 mV | `python3 scripts/unit_sim.py benches/unit/ramp_fast.sp --corner tt` (and ss_cold, ff_hot) |
| N0 in fast-test at 6.0 pF | 7 at tt, 6 at ss_cold, 8 at ff_hot; on commit 4b9c932 at mismatch seeds 1, 2 and 3: 7, 7, 7 at tt, 6, 6, 6 at ss_cold, 7, 8, 7 at ff_hot | fasttest bench; `python3 scripts/unit_sim.py benches/fasttest.sp --corner tt --seed 1 --param cx=6p --option method=gear` (and the other corners and seeds) |
| held Z level over 10 mismatch seeds | 0.4241 to 0.4298 V at tt, 0.4417 to 0.4512 V at ss_cold, 0.4204 to 0.4266 V at ff_hot | the accuracy runs of the CI run of 348c02f |
| largest VGS, VGD, VDS (commit d8fda50) | HV 3.696 V (VGD, rg_clkgen's p1d NOR), every device within 3.7 V; LV 1.469 V (the bench's clock-gating cell); in an earlier run, where the comparator tripped, 1.589 V on rg_lslv's latch PMOS; at ff_hot, 3.6 V, over four phases | `make stress` |
| shifter outputs with VDDD absent, reference and VDDD currents with VDDA absent | every switch gate below 0.17 mV; references at most 29 nA; VDDD feeds 28.9 uA at tt and 67.7 uA at ff_hot into a grounded VDDA | `python3 scripts/unit_sim.py benches/unit/rail_order.sp --corner tt` (and ss_cold, ff_hot) |
| block benches at the crossings ss_cold_bcs, sf_cold, fs_cold, ff_hot_low | 43 of 45 cases pass; the clock gap is 0.844 ns at sf_cold and 0.997 ns at fs_cold against 1 ns; hold droop +0.855 mV at ff_hot_low on the schematic | `make crossings`, in `doc/crossings.rst` |

## Commands

```
make            # build the d_cosim library, the gm/ID tables and the extracted core
make layout     # draw rg_core in build/gds/rg_core.gds
make convert    # one conversion at tt on the 6.0 pF sensor, prints N0, Nr, Nx and Cx
make stress     # largest VGS, VGD and VDS of every device over four phases at ff_hot
make crossings  # each block's shortest testbench at the four crossings, writes doc/crossings.rst
make flow       # the logic through OpenROAD and the PDK's DRC deck, in build/flow
make test       # pytest, then signoff run on each configuration in signoff/
```

To run one bench at one corner while you design, use `signoff sim signoff/raven_gauge.toml BENCH --corner tt --samples 0`, and a block bench with `python3 scripts/unit_sim.py benches/unit/DECK.sp --corner tt`.

## Tools

The project needs ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Python 3 with NumPy, gdstk and pytest, KLayout's Python module for the PCells, Magic and netgen (through `signoff`), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, each row with its reason.

## Documents

- `doc/blocks.rst`: ports of every block.
- `doc/logic.rst`: the sequencer, counter and result registers, their testbench and their layout flow.
- `doc/layout.rst`: the drawn core, its array map and its extracted figures.
- `doc/design_review.rst`: findings of the design reviews and the runs that cover them.
- `doc/crossings.rst`: the block testbenches at the crossings of the ranges, generated by `make crossings`.
- `doc/design_notes.rst`: design failures met, with cause and fix, and the run-time measurements.
