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

Every row of the specification is in `signoff/raven_gauge.toml` through its locked limits, and every row that is not met stands in `signoff/pending` with its reason. Unless a row says otherwise, each figure comes from one `.ci/run` on a fresh clone of commit 4b9c932 (empty HOME, 8 cores, eight ngspice runs at a time), which ended SIGNOFF OPEN with every whole-circuit row met. No figure is signed off. Every figure is from the schematic, since no block is drawn yet.

| Row | Limit | Figure (schematic) | Made by |
|---|---|---|---|
| accuracy_typ | within 10 fF | -1.972 fF at tt (Cr 1.4996 pF, Coff 5.4985 pF) | accuracy bench, tt |
| accuracy_mismatch | within 30 fF | -3.135 fF worst (tt sample 5); tt -3.135 to -0.686, ss_cold -3.043 to -0.509, ff_hot -1.741 to 0.487 | accuracy bench, 10 seeds at each corner |
| conversion_typ | within 15 fF | +2.093 fF at tt (N0 113, Nr 1331, Nx 522, M 1218, LSB 1.231 fF; Cr 1.4996 pF, Coff 5.4985 pF) | conversion bench, tt, whole conversion |
| supply_current_typ | at most 200 uA | 131.0 uA mean over that conversion | conversion bench, tt |
| conversion_fast | within 80 fF | 17.86 fF worst (ss_cold, 6.0 pF); tt 12.09 and -1.87, ss_cold 17.86 and 1.71, ff_hot 0.11 and 9.14 at 6.0 and 7.0 pF | fasttest bench, three corners, 6.0 and 7.0 pF |
| phase_margin_ctov | at least 55 degrees | 85.7 (worst, ff_hot) | stab_ctov |
| phase_margin_gain | at least 55 degrees | 81.2 (worst, ss_cold) | stab_gain |
| phase_margin_ramp | at least 55 degrees | 62.5 (worst, ff_hot) | stab_ramp |
| bias_startup | 95 to 105 % | 100.0 at every corner and supply ramp from 1 us to 1 ms | startup |
| hold_droop_hot | within 2 mV | +1.254 mV at ff_hot (switch step at the ramp start 0.204 mV) | hold bench, ff_hot, whole run |
| comp_offset_change (the project's own) | at most 1 mV | 0.500 mV worst over 10 seeds at tt (the row names no corner, so it runs at tt); 0.531 mV at ss_cold and 0.469 mV at ff_hot, once each outside CI | comp_offset bench, 10 seeds |
| logic_reset | 0 unknown output bits | 0 in reset and after release | `signoff sim signoff/raven_gauge.toml logic --corner tt` (Icarus) |
| flow_violations | 0 | 0 (router and the PDK's KLayout DRC deck without its global density rules) | `signoff sim signoff/raven_gauge.toml flow --corner tt` |
| flow_setup_slack | at least 0 ns | 51.96 ns (slow corner, 5 % derate) | the same flow run |
| flow_hold_slack | at least 0 ns | 0.084 ns (fast corner, 5 % derate) | the same flow run |

The logic bench prints no failures figure yet, because its self-checking bench around the real-number model needs the model. The model, the layout of rg_core and the planted faults are not built yet.

### Run time

Each whole-circuit bench prints its cost with `rusage all`, and the conversion and fast-test decks print their PSP MOS count (311, beside 4 of the kit's R3 resistors) and their time points a ramp cycle, counted while RSTR is low. The figures are from the CI run of commit 4b9c932, eight runs sharing the 8 cores, one thread each.

| Bench | Clock cycles | Time points a cycle | Wall time | Target |
|---|---|---|---|---|
| accuracy (one of 31 runs) | 160 | about 120 | 78 to 101 s at a 4 ns largest step | 1 minute |
| fasttest (one of 6 runs) | 96 to 225 ramp cycles | 186 to 195 a ramp cycle | 168 to 331 s | 3 minutes |
| conversion at tt, whole | 1,978 ramp cycles of 2,107 | 196 a ramp cycle | 2,620 s, 1.32 s a ramp cycle with the cycles outside RAMP counted in | at most 1.5 s a ramp cycle and 50 minutes (goal 1.2 s and 40 minutes) |
| hold at ff_hot, whole, 2 ns step | about 2,100 | 197 | 2,383 s | 120 points a held cycle, 25 minutes |
| CI, `time .ci/run` | | | 43.8 minutes, 171.1 CPU-minutes user and 0.8 sys | at most 60 minutes and 200 CPU-minutes (aim 30 minutes) |

The first cut took 503 points a ramp cycle and 139 minutes for a whole conversion; the second revision of the clock and decision path (one switching burst a clock edge, the clock gated to RAMP, ngspice's default charge tolerance) brought every whole-circuit row into CI. The accuracy, fast-test and hold decks still miss their own targets, the conversion meets its 1.5 s a ramp cycle and 50 minutes but not its goal of 1.2 s and 40 minutes, and CI misses its aim of 30 minutes; these are on the pending list. The design notes give the measurements behind each step.

### Other figures

| Figure | Value | Made by |
|---|---|---|
| gap, delayed phase falling to opposite phase rising | 1.14 ns at tt, 1.49 ns at ss_cold, 1.08 ns at ff_hot, above each opening phase's 0.34 to 0.41 ns fall | `python3 scripts/unit_sim.py benches/unit/clkgen_phases.sp --corner tt` (and ss_cold, ff_hot) |
| last edge of a clock transition after the 1.2 V clock edge | 2.89 ns at tt, 3.89 ns at ss_cold, 2.81 ns at ff_hot (plan: 4 ns) | the same unit bench |
| comparator decision, 0.5 mV overdrive | 0.95 ns at tt, 1.07 ns at ss_cold, 1.09 ns at ff_hot, 0.76 to 1.35 ns before the latch clock falls | `python3 scripts/unit_sim.py benches/unit/decision_path.sp --corner tt` (and ss_cold, ff_hot) |
| fast-test ramp residual at the decision, over 0.35 to 2.3 V | spread 0.23 mV at tt, 0.30 mV at ss_cold, 0.12 mV at ff_hot, around 0.91, 3.84 and 0.60 mV | `python3 scripts/unit_sim.py benches/unit/ramp_fast.sp --corner tt` (and ss_cold, ff_hot) |
| N0 in fast-test at 6.0 pF | 7 at tt, 6 at ss_cold, 8 at ff_hot; at mismatch seeds 1, 2 and 3: 7, 7, 7 at tt, 6, 6, 6 at ss_cold, 7, 8, 7 at ff_hot | fasttest bench; `python3 scripts/unit_sim.py benches/fasttest.sp --corner tt --seed 1 --param cx=6p --option method=gear` (and the other corners and seeds) |
| held Z level over 10 mismatch seeds | 0.4274 to 0.4342 V at tt, 0.4522 to 0.4590 V at ss_cold, 0.4174 to 0.4231 V at ff_hot | the accuracy runs named above |
| largest VGS, VGD, VDS | HV 3.696 V (VGD, rg_clkgen's p1d NOR), every device within 3.7 V; LV 1.469 V (the bench's clock-gating cell); in an earlier run, where the comparator tripped, 1.589 V on rg_lslv's latch PMOS; at ff_hot, 3.6 V, over four phases | `make stress` |

## Commands

```
make            # build the d_cosim library and the gm/ID tables
make convert    # one conversion at tt on the 6.0 pF sensor, prints N0, Nr, Nx and Cx
make stress     # largest VGS, VGD and VDS of every device over four phases at ff_hot
make crossings  # each block's shortest testbench at the four crossings, writes doc/crossings.rst
make flow       # the logic through OpenROAD and the PDK's DRC deck, in build/flow
make test       # pytest, then signoff run on each configuration in signoff/
```

To run one bench at one corner while you design, use `signoff sim signoff/raven_gauge.toml BENCH --corner tt --samples 0`, and a block bench with `python3 scripts/unit_sim.py benches/unit/DECK.sp --corner tt`.

## Tools

The project needs ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, each row with its reason.

## Documents

- `doc/blocks.rst`: ports of every block.
- `doc/logic.rst`: the sequencer, counter and result registers, their testbench and their layout flow.
- `doc/design_review.rst`: findings of the design reviews and the runs that cover them.
- `doc/crossings.rst`: the block testbenches at the crossings of the ranges, generated by `make crossings`.
- `doc/design_notes.rst`: design failures met, with cause and fix, and the run-time measurements.
