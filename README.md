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

Every row of the specification is in `signoff/raven_gauge.toml` through its locked limits, and every row that is not met stands in `signoff/pending` with its reason. Unless a row says otherwise, each figure comes from one run of `.ci/run` in a fresh clone of commit 1012ae9, on 8 cores, which ended SIGNOFF FAIL only because the runs that stopped early were not yet on the pending list. That run took 51 minutes and 301 CPU-minutes. The circuit and the benches of that commit are the ones here. No figure is signed off. Every figure is from the schematic, since no block is drawn yet.

| Row | Limit | Figure (schematic) | Made by |
|---|---|---|---|
| accuracy_typ | within 10 fF | -0.51 fF at tt (VHOLD 0.44664, 1.60207, 0.83262 V; Cr 1.4996 pF, Coff 5.4985 pF) | accuracy bench, tt |
| accuracy_mismatch | within 30 fF | -6.45 fF worst (ss_cold sample 2); tt -4.80 to 1.98, ss_cold -6.45 to 3.25, ff_hot -1.80 to 1.70 | accuracy bench, 10 seeds at each corner |
| conversion_typ | within 15 fF | no figure: the conversion stopped with 'timestep too small' at 12.8 us, in the Z ramp | conversion bench, tt |
| supply_current_typ | at most 200 uA | no figure, as above; 128 uA in fast-test at tt, 6.0 pF | fasttest bench, tt |
| conversion_fast | within 80 fF | 23.5 fF worst (tt, 7.0 pF); tt -1.6 and 23.5, ss_cold -0.35 at 6.0 pF, ff_hot 0.11 and 9.14; ss_cold at 7.0 pF stopped with 'timestep too small' at 31.3 us | fasttest bench, three corners, 6.0 and 7.0 pF |
| phase_margin_ctov | at least 55 degrees | 85.6 (worst, ff_hot) | stab_ctov |
| phase_margin_gain | at least 55 degrees | 81.8 (worst, ss_cold) | stab_gain |
| phase_margin_ramp | at least 55 degrees | 72.0 (worst, ff_hot, reset during a fast-test step) | stab_ramp |
| bias_startup | 95 to 105 % | 100.0 at every corner and supply ramp from 1 us to 1 ms | startup |
| hold_droop_hot | within 2 mV | no figure: the hold bench stopped with 'timestep too small' at 3.75 us | hold bench, ff_hot |
| comp_offset_change (the project's own) | at most 1 mV | 0.156 mV worst over 10 seeds at tt (the row names no corner, so it runs at tt) | comp_offset bench, 10 seeds at each corner |

The model, the logic bench as a signoff bench, the OpenROAD flow, the layout and the planted faults are not built yet.

### Run time

Each whole-circuit bench prints its cost with `rusage all`. The figures below are from the same CI run, with eight ngspice runs sharing the 8 cores, one thread each.

| Bench | Clock cycles | Time points a cycle | Newton iterations | Wall time |
|---|---|---|---|---|
| accuracy (one of 31 runs) | 160 | 179 | 152,484 to 164,576 | 432 to 513 s |
| fasttest | 220 to 348 | 192 to 223 | 253,428 to 462,835 | 675 to 1,125 s |
| conversion | 102 of about 2,000 before it stopped | 171 | 209,050 | 313 s |

These miss the targets of 3 minutes for an accuracy run, 8 minutes for a fast-test conversion and 40 minutes for a conversion. At 3 s a cycle on a loaded machine a whole conversion would take about 100 minutes. The design notes list what was cut and what each solver setting gave against its reference run.

### Other figures

| Figure | Value | Made by |
|---|---|---|
| non-overlap gap, delayed phase to opposite phase | 3.28 to 3.44 ns at ff_hot, 3.41 to 3.57 ns at tt | `python3 scripts/unit_sim.py benches/unit/clkgen_phases.sp --corner ff_hot` (and tt) |
| N0 at cap wcs (ss_cold), fast-test | N0 9, Nr 86, Nx 7 fast counts at 6.0 pF, Cr 1.6479 pF, Coff 6.0425 pF | fasttest bench, ss_cold |
| N0 at tt, fast-test | 1 (see the design notes on the fast-test ramp's settling) | fasttest bench, tt |
| largest VGS, VGD, VDS | HV 5.32 V (VDS and VGS, rg_clkgen's slow delay xlats), LV 1.57 V (rg_lslv), at ff_hot, 3.6 V, over four phases | `make stress` |

## Commands

```
make            # build the d_cosim library and the gm/ID tables
make convert    # one conversion at tt on the 6.0 pF sensor, prints N0, Nr, Nx and Cx
make stress     # largest VGS, VGD and VDS of every device over four phases at ff_hot
make test       # pytest, then signoff run on each configuration in signoff/
```

To run one bench at one corner while you design, use `signoff sim signoff/raven_gauge.toml BENCH --corner tt --samples 0`.

## Tools

The project needs ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, each row with its reason.

## Documents

- `doc/blocks.rst`: ports of every block.
- `doc/logic.rst`: the sequencer, counter and result registers.
- `doc/design_review.rst`: findings of the design reviews and the runs that cover them.
- `doc/design_notes.rst`: design failures met, with cause and fix, and the run-time measurements.
