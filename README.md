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

This is a first cut. Every row of the specification is in `signoff/raven_gauge.toml` through its locked limits, and every row that is not met yet stands in `signoff/pending` with its reason. The figures below come from one `make test` run in a fresh clone, which ended SIGNOFF OPEN, so none of them is signed off.

| Row | Limit | Figure | Made by |
|---|---|---|---|
| phase_margin_ctov | at least 55 degrees | 79.7 (worst, ss_cold), schematic | `signoff run signoff/raven_gauge.toml` (stab_ctov at tt, ss_cold, ff_hot) |
| phase_margin_gain | at least 55 degrees | 74.8 (worst, ss_cold), schematic | `signoff run signoff/raven_gauge.toml` (stab_gain) |
| phase_margin_ramp | at least 55 degrees | 71.8 (worst, ff_hot), schematic | `signoff run signoff/raven_gauge.toml` (stab_ramp) |
| bias_startup | 95 to 105 % | 100 at every corner and supply ramp, schematic | `signoff run signoff/raven_gauge.toml` (startup) |
| conversion_typ | within 15 fF | not measured: the bench did not finish within 20 minutes | conversion bench at tt |
| supply_current_typ | at most 200 uA | not measured, as above | conversion bench at tt |
| conversion_fast | within 80 fF | not measured: the bench did not finish within 8 minutes | fasttest bench |
| accuracy_typ, accuracy_mismatch | within 10 fF, within 30 fF | not measured: the bench did not finish within 6 minutes | accuracy bench |

The model, logic bench, OpenROAD flow, layout and planted faults are not built yet.

## Commands

```
make            # build the d_cosim library and the gm/ID tables
make convert    # one conversion at tt on the 6.0 pF sensor, prints N0, Nr, Nx and Cx
make test       # pytest, then signoff run on each configuration in signoff/
```

## Tools

The project needs ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Documents

- `doc/blocks.rst`: ports of every block.
- `doc/logic.rst`: the sequencer, counter and result registers.
- `doc/design_review.rst`: findings of the plan's design review and the runs that cover them.
- `doc/design_notes.rst`: design failures met, with cause and fix.
