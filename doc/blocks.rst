Block reference
===============

Every block is one subcircuit in ``netlist/``. The analog runs on VDDA with
sg13_hv MOS, and every control that reaches a switch is a VDDA-level signal
from ``rg_lshv``. A bias pin (``ib``) is a diode-connected PMOS to VDDA inside
the consumer, and ``rg_bias`` sinks 0.5 uA from it.

Port order is the order in the ``.subckt`` line.

rg_bias
-------

Constant-gm reference with start-up and an rppd resistor. The reference
branch carries 2.5 uA at tt.

========== ===== ===========================================
Port       Dir   Use
========== ===== ===========================================
vdda       sup   analog supply
vssa       sup   analog ground
ib_ctov    out   0.5 uA sink for the C-to-V op-amp
ib_gain    out   0.5 uA sink for the gain op-amp
ib_ramp    out   0.5 uA sink for the ramp op-amp
ib_comp    out   0.5 uA sink for the comparator
========== ===== ===========================================

rg_ota
------

Two-stage Miller op-amp with a PMOS input pair (inputs from 0.3 to 1.4 V).
One cell serves the three uses. Each use sets its currents and compensation
once, in a wrapper kept in the file of the cell that uses it: ``rg_ota_ctov``
and ``rg_ota_gain`` in ``rg_core.spice``, ``rg_ota_ramp`` in
``rg_ramp.spice``. The stability benches instantiate the same wrappers.

========== ===== ===========================================
Port       Dir   Use
========== ===== ===========================================
inp        in    non-inverting input
inn        in    inverting input
out        out   output
vdda       sup   analog supply
vssa       sup   analog ground
ib         in    bias, 0.5 uA sunk by rg_bias
========== ===== ===========================================

rg_caparray
-----------

Common-centroid cap_cmim array of 0.25 pF units (Cr 6, Coff 22, Cf1 20,
Cs2 16, Cf2 4, four dummies to fill 9 x 8). The top plate (PLUS) of each
capacitor faces the summing node.

========== =========================================
Port       Capacitor
========== =========================================
s1         C-to-V summing node: Cr, Coff and Cf1 top plates
v1         C-to-V output: Cf1 and Cs2 bottom plates
pr         Cr bottom plate
po         Coff bottom plate
c2b        Cs2 top plate (gain-stage input switch)
s2         gain summing node: Cf2 top plate
vh         gain output (VHOLD): Cf2 bottom plate
vssa       dummies
========== =========================================

rg_core
-------

C-to-V integrator, Av = 4 gain stage with hold, drive switches and the array.
It is built from small groups (op-amp wrappers, reset, plate drives, hold
switch, the array and the wire loads), which the stability benches wire up
the same way with one loop opened.

========== ===== ===========================================
Port       Dir   Use
========== ===== ===========================================
sense      pad   sensor sense plate (C-to-V summing node)
exc        pad   sensor drive plate
vhold      out   held gain-stage output
vcm        ref   1.000 V
vexl       ref   0.500 V
vexh       ref   1.462 V
vg0        ref   0.445 V
rst1       in    C-to-V reset and SENSE-to-VCM switch closed
rst2       in    Cf2 short closed
smp        in    Cs2 T-switch closed (low holds VHOLD)
smpb       in    complement of smp (T-switch shunt to VG0)
drv        in    step switches closed, rest switches open
drvb       in    complement of drv
selr       in    Cr step switch fed VEXH (phase R)
selrb      in    complement of selr
selx       in    EXC step switch fed VEXH, Coff step switch fed VEXL (phase X)
selxb      in    complement of selx
ib_ctov    in    bias of the C-to-V op-amp
ib_gain    in    bias of the gain op-amp
vdda       sup   analog supply
vssa       sup   analog ground
========== ===== ===========================================

rg_ramp
-------

Switched-capacitor ramp integrator, Ci3 40 pF, Cs3 0.1 pF and 15 more Cs3
units for fast-test. The fast-test units share the normal unit's phases
through switches held by FAST, which is static for a whole conversion; with
FAST low their switch nodes are parked on VSSA. The unit samples on p2 and
steps the ramp on p1, in the comparator's offset-storage half, so each step
has a whole clock cycle to settle before the decision that reads it and the
ramp stands still while the comparator looks at it. Decision k reads k steps,
and the first reads the ramp at VR0. A 2 pF capacitor on the summing node
takes the kick of a fast-test step.

========== ===== ===========================================
Port       Dir   Use
========== ===== ===========================================
vramp      out   ramp output
vr0        ref   0.350 V, ramp start and op-amp reference
vrsl       ref   0.600 V
vrsh       ref   0.980 V
rstr       in    Ci3 reset closed (ramp held at VR0)
fast       in    VDDA-level fast-test enable, static
fastb      in    its complement
p1 p2      in    non-overlapping phases, summing-node side switches
p1d p2d    in    delayed phases, plate side switches
ib         in    bias of the ramp op-amp
vdda       sup   analog supply
vssa       sup   analog ground
========== ===== ===========================================

rg_comp
-------

Preamplifier with offset storage, latch and SR latch, timed by rg_clkgen's
phases. The preamplifier sees the inputs through two 0.1 pF capacitors. In
the p1 half their preamplifier plates are reset to one bias level and, from
p1d, the inp capacitor samples inn; in the p2 half (from p2d) it sits on inp.
The latch decides at the falling clock edge, while ``lat`` is high, before
the plates return to the bias level. So the NMOS pair always works at one
level, and its offset does not follow the input level. With the clock
stopped the comparator holds its stop state: latch in reset, plates in offset
storage, bias on. ``trip`` goes high at the first decision with inp above inn
and stays high until ``clr``.

At a ramp start VRAMP can lie 2 V below VHOLD, so the first move of the inp
capacitor takes its plate below ground and turns that input device off. A
cascode on each input device's drain, biased one diode above the pair's bias
level, keeps VDDA off that device. The set-reset latch is a pair of
cross-coupled inverters that ``set`` and ``clr`` pull down against the PMOS,
so no stacked node floats at VDDA for a gate edge to kick past it.

========== ===== ===========================================
Port       Dir   Use
========== ===== ===========================================
inp        in    ramp (VRAMP)
inn        in    held value (VHOLD)
p1         in    plate reset
p1d p1db   in    inp capacitor to inn, and its complement
p2d p2db   in    inp capacitor to inp, and its complement
lat        in    latch clock, decision while high
clr        in    SR latch clear, high outside RAMP
trip       out   VDDA-level trip
vdda       sup   analog supply
vssa       sup   analog ground
ib         in    bias, 0.5 uA sunk by rg_bias
========== ===== ===========================================

rg_clkgen
---------

Non-overlapping phases from the gated clock in the VDDA domain, four NOR
gates and three clock inverters. p2 lies inside the high half of ``clk`` and
p1 inside the low half. Each phase waits for the other half's delayed phase
to fall, and each delayed phase follows its own phase by one or two
inverters, so every gap comes from gate delays. ``lat`` is high from the
falling edge of ``clk`` until p1d rises. The clock reaches the VDDA domain
only in RAMP: stopped low, it holds p1 and p1d high and ``lat`` low, the
comparator's stop state. Unit bench ``benches/unit/clkgen_phases.sp``: the
gap between a delayed phase falling and the opposite phase rising is 1.08 to
1.50 ns at ff_hot, tt and ss_cold, above each opening phase's own 0.34 to
0.41 ns fall, and the last edge of a transition comes 2.57 to 3.89 ns after
the 1.2 V clock edge.

The switch order needs both switches of one phase off before either switch of
the other phase turns on, or VRSH and VRSL meet through a Cs3 plate. The
summing-node side opens before the plate side (p1 before p1d), so the sampled
charge is set by the plate-side switch alone.

========== ===== ===========================================
Port       Dir   Use
========== ===== ===========================================
clk        in    VDDA-level gated clock
p1 p2      out   phases
p1d p2d    out   delayed phases
p1db p2db  out   complements of the delayed phases
lat        out   comparator latch clock
vdda       sup   analog supply
vssa       sup   analog ground
========== ===== ===========================================

rg_lshv
-------

1.2 V to VDDA level shifters, each output straight from the latch.
``rg_lshv`` has both
outputs and serves the controls whose switches need a complement (smp, drv,
selr, selx, fast). ``rg_lshv1`` has one output and serves the rest. One
``rg_lshv_detect`` per circuit tells every shifter that VDDD is absent, and
then each ``out`` is low and each ``outb`` high. The detector draws about
0.7 uA at tt with VDDD present. The parameter ``wp`` sets the pull-up
width: 0.3 um for loads up to 50 fF a side, 1 um up to 130 fF and for the
clock.

========== ===== ===========================================
Port       Dir   Use
========== ===== ===========================================
in         in    1.2 V logic input
out        out   VDDA-level copy
outb       out   VDDA-level complement (``rg_lshv`` only)
absent     in    high while VDDD is absent, from ``rg_lshv_detect``
vdda       sup   analog supply
vddd       sup   logic supply
vss        sup   ground
========== ===== ===========================================

rg_lslv
-------

VDDA to 1.2 V level shifter on the comparator output. Only its input stage
uses HV devices.

========== ===== ===========================================
Port       Dir   Use
========== ===== ===========================================
in         in    VDDA-level input
out        out   1.2 V logic output
vdda       sup   analog supply
vddd       sup   logic supply
vss        sup   ground
========== ===== ===========================================
