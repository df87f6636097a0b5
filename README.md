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

Every row of the specification is in `signoff/raven_gauge.toml` through its locked limits, and every row that is not met stands in `signoff/pending` with its reason. Unless a row says otherwise, each figure comes from one run of `.ci/run` in a fresh clone of commit 801f5ed, on 8 cores with eight ngspice runs at a time, which ended SIGNOFF OPEN in 102 minutes and 585 CPU-minutes. The circuit and the benches of that commit are the ones here. No figure is signed off. Every figure is from the schematic, since no block is drawn yet.

| Row | Limit | Figure (schematic) | Made by |
|---|---|---|---|
| accuracy_typ | within 10 fF | -0.444 fF at tt (VHOLD 0.446601, 1.602002, 0.832626 V; Cr 1.4996 pF, Coff 5.4985 pF) | accuracy bench, tt |
| accuracy_mismatch | within 30 fF | -6.742 fF worst (ss_cold sample 2); tt -5.108 to 2.289, ss_cold -6.742 to 3.622, ff_hot -1.615 to 1.642 | accuracy bench, 10 seeds at each corner |
| conversion_typ | within 15 fF | +3.32 fF at tt (N0 102, Nr 1320, Nx 512; Cr 1.4996 pF, Coff 5.4985 pF), from the whole conversion run outside CI on one thread (139 minutes); in CI it does not reach DONE within its 60 minutes | conversion bench, tt, the run folder of commit 34f180c run whole |
| supply_current_typ | at most 200 uA | 134.1 uA mean over that whole conversion, outside CI as above; 131.3 uA in fast-test at tt, 6.0 pF | conversion bench, tt, as above; fasttest bench, tt |
| conversion_fast | within 80 fF | 23.55 fF worst (tt, 7.0 pF); tt 6.87 and 23.55, ss_cold 21.33 and 14.32, ff_hot 0.11 and -8.88 at 6.0 and 7.0 pF | fasttest bench, three corners, 6.0 and 7.0 pF |
| phase_margin_ctov | at least 55 degrees | 85.6 (worst, ff_hot) | stab_ctov |
| phase_margin_gain | at least 55 degrees | 81.8 (worst, ss_cold) | stab_gain |
| phase_margin_ramp | at least 55 degrees | 72.0 (worst, ff_hot, reset during a fast-test step) | stab_ramp |
| bias_startup | 95 to 105 % | 100.0 at every corner and supply ramp from 1 us to 1 ms | startup |
| hold_droop_hot | within 2 mV | +1.592 mV at ff_hot, from the whole hold bench run outside CI on one thread (132 minutes); in CI it does not end within its 60 minutes | hold bench, ff_hot, the run folder of the CI run of commit 801f5ed run whole |
| comp_offset_change (the project's own) | at most 1 mV | 0.219 mV worst over 10 seeds at tt (the row names no corner, so it runs at tt) | comp_offset bench, 10 seeds |
| logic_reset | 0 unknown output bits | 0 in reset and after release | `signoff sim signoff/raven_gauge.toml logic --corner tt` (Icarus) |
| flow_violations | 0 | 0 (router and the PDK's KLayout DRC deck without its global density rules) | `signoff sim signoff/raven_gauge.toml flow --corner tt` |
| flow_setup_slack | at least 0 ns | 93.47 ns (slow corner, 5 % derate) | the same flow run |
| flow_hold_slack | at least 0 ns | 0.085 ns (fast corner, 5 % derate) | the same flow run |

The logic bench prints no failures figure yet, because its self-checking bench around the real-number model needs the model. The model, the layout of rg_core and the planted faults are not built yet.

### Run time

Each whole-circuit bench prints its cost with `rusage all`. The accuracy and fast-test figures are from the same CI run, eight runs sharing the 8 cores, one thread each; the conversion and hold figures are from 20.5 us and 15 us windows of their decks with five to seven runs at a time, and from whole runs of that CI run's run folders, two at a time (design notes, whole-circuit run time).

| Bench | Clock cycles | Time points a cycle | Wall time | Target |
|---|---|---|---|---|
| accuracy (one of 31 runs) | 160 | 338 to 343 | 565 to 637 s | 3 minutes |
| fasttest | 220 to 348 | 429 to 480 | 1,013 to 1,821 s | 8 minutes |
| conversion, KLU | 164 of about 2,000 | 423 | 632 s, about 3.9 s a cycle | 40 minutes, at most 60 |
| hold at ff_hot, 2 ns step | 120 of 2,100 | 482 | 578 s, about 4.8 s a cycle | 15 minutes |
| hold at ff_hot, whole, two runs on 8 cores | 2,100 | 495 | 7,948 s | 15 minutes |
| conversion at tt, whole, two runs on 8 cores | about 2,000 | not reached | no DONE after 135 minutes | 40 minutes, at most 60 |
| conversion at tt, whole, one to three runs on 8 cores | 2,072 | 487 | 8,366 s (139 minutes), 4.0 s a cycle | 40 minutes, at most 60 |

Every whole-circuit bench misses its target. A whole conversion takes 139 minutes on one thread, more than twice the 60 minutes allowed, and CI takes 102 minutes on 8 cores against the specification's aim of 30 minutes; both are on the pending list. The design notes trace the cost of a clock cycle to the gate edges in series after each clock edge, and list what was cut and what each solver setting gave against its reference run.

### Other figures

| Figure | Value | Made by |
|---|---|---|
| non-overlap gap, delayed phase to opposite phase | 3.22 to 3.26 ns at ff_hot, 3.36 to 3.39 ns at tt, 4.33 to 4.37 ns at ss_cold; delayed phases fall 1.97, 2.04 and 2.50 ns after their own phase | `python3 scripts/unit_sim.py benches/unit/clkgen_phases.sp --corner ff_hot` (and tt, ss_cold) |
| N0 at cap wcs (ss_cold), fast-test | N0 9, Nr 87, Nx 8 fast counts at 6.0 pF, Cr 1.6479 pF, Coff 6.0425 pF | fasttest bench, ss_cold, CI run of commit 801f5ed |
| N0 at tt, fast-test | 1 (see the design notes on the fast-test ramp's settling) | fasttest bench, tt, CI run of commit 801f5ed |
| largest VGS, VGD, VDS | HV 4.16 V (VDS, rg_lshv_detect's xmdet_pa) and 4.12 V (VGS, rg_comp's hold driver xmc4), LV 1.57 V (rg_lslv), at ff_hot, 3.6 V, over four phases | `make stress` |

## Commands

```
make            # build the d_cosim library and the gm/ID tables
make convert    # one conversion at tt on the 6.0 pF sensor, prints N0, Nr, Nx and Cx
make stress     # largest VGS, VGD and VDS of every device over four phases at ff_hot
make flow       # the logic through OpenROAD and the PDK's DRC deck, in build/flow
make test       # pytest, then signoff run on each configuration in signoff/
```

To run one bench at one corner while you design, use `signoff sim signoff/raven_gauge.toml BENCH --corner tt --samples 0`.

## Tools

The project needs ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, each row with its reason.

## Documents

- `doc/blocks.rst`: ports of every block.
- `doc/logic.rst`: the sequencer, counter and result registers, their testbench and their layout flow.
- `doc/design_review.rst`: findings of the design reviews and the runs that cover them.
- `doc/design_notes.rst`: design failures met, with cause and fix, and the run-time measurements.
