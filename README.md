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

Every row of the specification is in `signoff/raven_gauge.toml` through its locked limits, and every row that is not met stands in `signoff/pending` with its reason. Unless a row says otherwise, each figure comes from one run of `signoff run signoff/raven_gauge.toml` on commit 731f1f7, whose circuit and benches are those here, on 8 cores with eight ngspice runs at a time. It ended SIGNOFF ERROR after 60 minutes and 242 CPU-minutes, because the whole conversion at tt ran into its 60-minute limit, so conversion_typ and supply_current_typ come from the run of commit 3161042 (the same but for the comparator's 0.5 um plate reset switches, the tripb capacitor and the control routes' wire loads), which gave them in 3,395 s. No figure is signed off. Every figure is from the schematic, since no block is drawn yet.

| Row | Limit | Figure (schematic) | Made by |
|---|---|---|---|
| accuracy_typ | within 10 fF | -1.875 fF at tt (Cr 1.4996 pF, Coff 5.4985 pF) | accuracy bench, tt |
| accuracy_mismatch | within 30 fF | -6.944 fF worst (ss_cold sample 2); tt -6.427 to -0.587, ss_cold -6.944 to 2.004, ff_hot -1.325 to 0.606 | accuracy bench, 10 seeds at each corner |
| conversion_typ | within 15 fF | +3.337 fF at tt (N0 101, Nr 1316, Nx 510; Cr 1.4996 pF, Coff 5.4985 pF) in the run of 3161042; no value in the run of 731f1f7 (60-minute limit) | conversion bench, tt, whole conversion |
| supply_current_typ | at most 200 uA | 130.9 uA mean over that conversion (run of 3161042) | conversion bench, tt |
| conversion_fast | within 80 fF | -13.64 fF worst (ff_hot, 6.0 pF); tt 5.15 and -1.87, ss_cold -6.73 and 1.71, ff_hot -13.64 and 9.14 at 6.0 and 7.0 pF | fasttest bench, three corners, 6.0 and 7.0 pF |
| phase_margin_ctov | at least 55 degrees | 85.7 (worst, ff_hot) | stab_ctov |
| phase_margin_gain | at least 55 degrees | 81.2 (worst, ss_cold) | stab_gain |
| phase_margin_ramp | at least 55 degrees | 62.5 (worst, ff_hot) | stab_ramp |
| bias_startup | 95 to 105 % | 100.0 at every corner and supply ramp from 1 us to 1 ms | startup |
| hold_droop_hot | within 2 mV | +1.174 mV at ff_hot (switch step at the ramp start 0.203 mV), with the bench's staircase still stepping after the rising clock edge; the bench now steps it after the falling edge, as the ramp does, and has not been run whole since | hold bench, ff_hot, whole run |
| comp_offset_change (the project's own) | at most 1 mV | 0.500 mV worst over 10 seeds at tt (the row names no corner, so it runs at tt); 0.531 mV at ss_cold and 0.469 mV at ff_hot, once each outside CI | comp_offset bench, 10 seeds |
| logic_reset | 0 unknown output bits | 0 in reset and after release | `signoff sim signoff/raven_gauge.toml logic --corner tt` (Icarus) |
| flow_violations | 0 | 0 (router and the PDK's KLayout DRC deck without its global density rules) | `signoff sim signoff/raven_gauge.toml flow --corner tt` |
| flow_setup_slack | at least 0 ns | 51.95 ns (slow corner, 5 % derate) | the same flow run |
| flow_hold_slack | at least 0 ns | 0.082 ns (fast corner, 5 % derate) | the same flow run |

The logic bench prints no failures figure yet, because its self-checking bench around the real-number model needs the model. The model, the layout of rg_core and the planted faults are not built yet.

### Run time

Each whole-circuit bench prints its cost with `rusage all`, and the conversion and fast-test decks print their PSP MOS count (311, beside 4 of the kit's R3 resistors) and their time points a ramp cycle, counted while RSTR is low. The figures are from the same run, eight runs sharing the 8 cores, one thread each. In that run a device evaluation took 65 % longer than in the CI run of commit 2d5d0d6 (the fast-test deck at tt, 6.0 pF: 1.81 ms against 1.09 ms of load time an iteration), while a fast-test run with that commit's comparator and clock generator took 318 s beside 334 s for this circuit, side by side on the same machine. The wall times below are therefore the machine's as much as the circuit's.

| Bench | Clock cycles | Time points a cycle | Wall time | Target |
|---|---|---|---|---|
| accuracy (one of 31 runs) | 160 | 113 to 120 | 129 to 164 s (89 to 132 s in the CI run of 2d5d0d6) | 1 minute |
| fasttest (one of 6 runs) | 95 to 222 ramp cycles | 186 to 195 a ramp cycle | 268 to 475 s (133 to 299 s) | 3 minutes |
| conversion at tt, whole | 1,939 ramp cycles of about 2,070 (run of 3161042) | 195 a ramp cycle | 3,395 s in the run of 3161042; over 3,600 s in that of 731f1f7 | at most 1.5 s a ramp cycle and 50 minutes (goal 1.2 s and 40 minutes) |
| hold at ff_hot, whole, 2 ns step | about 2,100 | 197 | 3,312 s | 120 points a held cycle, 25 minutes |
| CI, `time .ci/run` | | | 41 minutes and 172 CPU-minutes for commit 2d5d0d6; the whole `signoff run` of 731f1f7 60 minutes (stopped by the conversion's limit) and 242 CPU-minutes | at most 60 minutes and 200 CPU-minutes (aim 30 minutes) |

The first cut took 503 points a ramp cycle and 139 minutes for a whole conversion; the second revision of the clock and decision path (one switching burst a clock edge, the clock gated to RAMP, ngspice's default charge tolerance) brought every whole-circuit row into CI. The accuracy, fast-test and hold decks still miss their own targets, and CI its aim of 30 minutes; both are on the pending list. In the run of 731f1f7 the whole conversion and the hold run each needed about 55 to 60 minutes against their 60-minute limit, and the conversion ran into it, so this circuit does not yet pass CI on the machine as it ran that day. The design notes give the measurements behind each step.

### Other figures

| Figure | Value | Made by |
|---|---|---|
| gap, delayed phase falling to opposite phase rising | 1.14 ns at tt, 1.49 ns at ss_cold, 1.08 ns at ff_hot, above each opening phase's 0.34 to 0.41 ns fall | `python3 scripts/unit_sim.py benches/unit/clkgen_phases.sp --corner tt` (and ss_cold, ff_hot) |
| last edge of a clock transition after the 1.2 V clock edge | 2.89 ns at tt, 3.89 ns at ss_cold, 2.81 ns at ff_hot (plan: 4 ns) | the same unit bench |
| comparator decision, 0.5 mV overdrive | 0.95 ns at tt, 1.07 ns at ss_cold, 1.09 ns at ff_hot, 0.76 to 1.35 ns before the latch clock falls | `python3 scripts/unit_sim.py benches/unit/decision_path.sp --corner tt` (and ss_cold, ff_hot) |
| fast-test ramp residual at the decision, over 0.35 to 2.3 V | spread 0.23 mV at tt, 0.30 mV at ss_cold, 0.12 mV at ff_hot, around 0.91, 3.84 and 0.60 mV | `python3 scripts/unit_sim.py benches/unit/ramp_fast.sp --corner tt` (and ss_cold, ff_hot) |
| N0 in fast-test at 6.0 pF | 6 at tt, 6 at ss_cold, 7 at ff_hot; at mismatch seeds 1, 2 and 3: 5, 9, 2 at tt, 4, 7, 2 at ss_cold, 5, 9, 4 at ff_hot | fasttest bench; `python3 scripts/unit_sim.py benches/fasttest.sp --corner tt --seed 1 --param cx=6p --option method=gear` (and the other corners and seeds) |
| largest VGS, VGD, VDS | HV 3.696 V (VGD, rg_clkgen's p1d NOR), every device within 3.7 V; LV 1.589 V (rg_lslv's latch PMOS), at ff_hot, 3.6 V, over four phases | `make stress` |

## Commands

```
make            # build the d_cosim library and the gm/ID tables
make convert    # one conversion at tt on the 6.0 pF sensor, prints N0, Nr, Nx and Cx
make stress     # largest VGS, VGD and VDS of every device over four phases at ff_hot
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
- `doc/design_notes.rst`: design failures met, with cause and fix, and the run-time measurements.
