Core layout
===========

The drawn core is the cell ``rg_core``: the capacitor array ``rg_caparray``,
the two op-amps ``rg_ota_ctov`` and ``rg_ota_gain`` with their Miller
capacitors and nulling resistors, and the switch groups ``rg_core_reset``,
``rg_core_hold`` and ``rg_core_drives``. You build it with ``make layout``,
which runs ``layout/rg_core.py`` and writes ``build/gds/rg_core.gds``. The
script needs gdstk in Python and KLayout with the PDK under ``$PDK_ROOT``.

Every MOS device, tap, nulling resistor and Miller capacitor is a kit PCell.
The script has KLayout draw each variant alone (``layout/pcell.py``), keeps it
in ``build/pcell/`` and places it by reference. The 0.25 pF array units are
drawn by the script, because their TopMetal1 pad is smaller than the PCell's
(see `Coupling into the summing nodes`_). Wiring is drawn on fixed tracks:
Metal1 and Metal2 inside a transistor row, Metal3 tracks along the row,
Metal4 risers between rows and blocks, Metal5 and TopMetal1 in the array, and
TopMetal2 for SENSE.

The schematic that LVS compares is ``netlist/rg_core.spice`` with
``rg_ota.spice`` and ``rg_caparray.spice``. It has no estimated wire loads,
since the extracted netlist now carries the real ones. The stability benches
keep their own estimate in ``benches/stab_core.inc``.

Floorplan
---------

.. image:: rg_core_layout.png
   :width: 100%

The picture shows the drawing layers up to TopMetal2. It was drawn from the
built GDS by ``python3 layout/render.py
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp``.

The cell is 257.1 x 337.6 um. The array sits at the bottom centre. The C-to-V
op-amp is placed above its left half and the gain op-amp above its right half,
each as five rows from bottom to top:

========= ============================================================
Row       Contents
========= ============================================================
switches  reset switches (C-to-V) or Cf2 short and Cs2 T-switch (gain)
NMOS      current mirror, interdigitated, between the two halves of the
          second-stage NMOS
pair      PMOS input pair, common centroid, in its own NWell on the tail
PMOS 1    second stage, tail, bias diode, tail, second stage
PMOS 2    second stage, tail, tail, second stage
========= ============================================================

The Miller capacitor and its rppd resistor are placed outboard of each op-amp.
The plate drives for Cr, Coff and EXC form one NMOS row below the array, where
the pr and po tracks leave it. Every row has a substrate or well tap strip on
both sides. vssa is the only net that taps the substrate.

Switches sit beside the nets they serve. The reset switches are at the foot of
the C-to-V op-amp, where the SENSE riser arrives. The hold switches are at the
foot of the gain op-amp, where the s2 and vhold risers leave the centre column.
Only NMOS switches touch s2 and vhold. In every switch row the gates connect
below the devices and the channel ends above, so the clock tracks are separated
from the summing-node tracks by the device height.

Ports
-----

Every port is labelled on metal in the top cell.

========== ===========================================================
Layer      Ports
========== ===========================================================
TopMetal1  sense
Metal4     vcm, vg0, vhold, rst1, rst2, smp, smpb, ib_ctov, ib_gain, vdda, vssa
Metal3     exc, vexl, vexh, drv, drvb, selr, selrb, selx, selxb
========== ===========================================================

Capacitor array
---------------

The array holds 9 x 8 units of 12.855 um (0.25 pF) on an 18 um pitch, inside
a ring of 38 dummy units. Each unit is a cap_cmim whose bottom plate is Metal5
and whose top plate is reached through Vmim and TopMetal1. The summing nodes
(SENSE, and s2 of Cf2) are on the top plates, so the bottom-plate parasitics
to the substrate land on the driven nets (pr, po, v1, vhold).

The map below shows the array as it is drawn, row r7 at the top. R marks a
unit of the dummy ring.

====== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Row    ring  c0    c1    c2    c3    c4    c5    c6    c7    c8    ring
====== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
ring   R     R     R     R     R     R     R     R     R     R     R
r7     R     Coff  Cs2   Cf1   Cf1   D     Coff  Cf1   Cs2   Coff  R
r6     R     Cf1   Cs2   Coff  Coff  D     Cf1   Coff  Cs2   Cf1   R
r5     R     Coff  Cs2   Cf1   Cf1   Cf2   Coff  Cf1   Cs2   Cr    R
r4     R     Cf1   Cs2   Cr    Coff  Cf2   Cr    Coff  Cs2   Coff  R
r3     R     Coff  Cs2   Coff  Cr    Cf2   Coff  Cr    Cs2   Cf1   R
r2     R     Cr    Cs2   Cf1   Coff  Cf2   Cf1   Cf1   Cs2   Coff  R
r1     R     Cf1   Cs2   Coff  Cf1   D     Coff  Coff  Cs2   Cf1   R
r0     R     Coff  Cs2   Cf1   Coff  D     Cf1   Cf1   Cs2   Coff  R
ring   R     R     R     R     R     R     R     R     R     R     R
====== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

D marks the four dummies of the schematic. They and the ring units have both
plates on vssa, so LVS drops them as shorted dummies.

==========  =====  ============  =============
Capacitor   Units  Top plate     Bottom plate
==========  =====  ============  =============
Cr          6      sense         pr
Coff        22     sense         po
Cf1         20     sense         v1
Cs2         16     c2b           v1
Cf2         4      s2            vhold
dummy       4+38   vssa          vssa
==========  =====  ============  =============

Every capacitor is point-symmetric about the array's centre: the unit at
(c, r) has a partner of the same capacitor at (8 - c, 7 - r). Suppose the
capacitance per unit varies linearly across the die, C(x, y) = C0 (1 + a x +
b y) with x and y measured from the centre. The linear terms of a unit and its
partner are equal and opposite, so every capacitor sums to exactly N C0 and
every ratio (Cr/Cf1, Coff/Cr, Cs2/Cf2) is free of the gradient. A quadratic
variation is not cancelled, but it is reduced because each capacitor is spread
over several columns and rows. The ring gives every active unit the same
neighbours, so edge effects of the MIM etch do not single out the outer units.

The kit's mismatch model has no gradient term. A mismatch simulation therefore
shows no benefit from the common-centroid placement, and none was run for it.
The argument above is geometric.

Inside the array the bottom plates drop through Via4 to Metal4 tracks that run
under each column, and pr and po leave the array downwards to the drives. v1,
c2b, s2 and vhold leave upwards, under the vssa plates of the ring and the
centre-column dummies, to the op-amps. The Cs2 top plates are joined on
TopMetal1 down each column and drop to Metal4 in the gap below the top ring.
The Cf2 top plates are joined the same way and drop to Metal4 in the gap above
the top Cf2 unit, and s2 then runs up under the centre column's dummies.

Coupling into the summing nodes
-------------------------------

Magic's extraction adds a fringe capacitance between every TopMetal edge and
the Metal5 plate around it. A wire that joins a unit's top plate crosses the
edge of that unit's own bottom plate, so a SENSE wire crossing a Cr or Coff
unit couples pr or po into SENSE. An earlier draw with the PCell's full-size
TopMetal1 pads and TopMetal1 bridges between the units extracted 29 fF from
po into SENSE (``signoff extract signoff/core.toml rg_core``). Two measures
bring it within the coupling_fF row:

- Each unit's TopMetal1 pad is 2.855 um square in the middle of the MIM, held
  5 um from its edges, with four Vmim.
- SENSE runs on TopMetal2. Each SENSE unit branches sideways to a trunk over
  the next Cs2 column or over the centre column, so a Cr or Coff plate edge is
  crossed once. The three trunks meet over the top ring and drop through a
  gap in it to the Metal4 riser of the C-to-V op-amp.

The trunks pass over the c2b and s2 pads, so SENSE couples 9.1 fF to c2b and
2.3 fF to s2. Neither is a drive net, and c2b only follows v1 through Cs2.

Input pairs and mirrors
-----------------------

Each input device is drawn as four single fingers (9.5 um in the C-to-V
op-amp, 5.7 um in the gain op-amp) in the order A B B A A B B A, where A is
the inn device and B the inp device. Both devices have their centroid at the
middle of the row, and the order mirrors about it. The pair has its own NWell,
tied to the tail, as the schematic's body connection asks.

The NMOS mirror is drawn as two fingers a side in the order A B B A, between
the two halves of the second-stage device, so both sides share one centroid.
The PMOS tail and second-stage devices are split into quarters placed
symmetrically about the column of the bias diode. Every finger is 5 to 10 um
wide, because Magic extracts one device a finger (see the design notes on the
extracted core).

LVS compares total width and length after parallel devices are merged, so the
split devices match the schematic's ``ng`` devices.

Results
-------

==================================== ==================================== ==========================================
Figure                               Value                                Command
==================================== ==================================== ==========================================
DRC, kit KLayout deck                0 violations                         ``signoff run signoff/core.toml``
LVS                                  110 devices and 21 ports match       ``signoff run signoff/core.toml``
coupling_fF                          1.654 fF, po into sense              ``signoff run signoff/core.toml``
next pairs                           pr-sense 0.535, rst1-sense 0.527,    ``python3 benches/coupling.py`` with
                                     smp-s2 0.173, rst2-s2 0.151 fF       ``SIGNOFF_NETLIST`` on the extracted core
planted fault cr_unit_on_coff        caught by LVS                        ``signoff run signoff/core.toml``
extracted wiring, whole cell         1346 fF                              ``signoff run signoff/core.toml`` (pex)
sense                                162 fF, 122 fF of it to vssa         ``signoff extract signoff/core.toml rg_core``
s2                                   38 fF, 22 fF of it to vssa           ``signoff extract signoff/core.toml rg_core``
vhold                                93 fF, 59 fF of it to vssa           ``signoff extract signoff/core.toml rg_core``
v1                                   362 fF, 193 fF of it to vssa         ``signoff extract signoff/core.toml rg_core``
==================================== ==================================== ==========================================

The net figures are the sums of the extracted capacitors in
``build/extracted/rg_core.spice`` that touch the net. The coupling row reads
the same netlist. It sums the capacitors of each pair of a drive or clock net
(pr, po, exc, rst1, rst2, smp, smpb, drv, drvb, selr, selrb, selx, selxb) and
a summing node (sense, s2), and judges the largest pair.

The planted fault, ``tests/faults/cr_unit_on_coff.patch``, moves the bottom
plate of the Cr unit at (c0, r2) onto the Coff track. LVS then finds Cr one
unit short and Coff one unit over.

The whole-circuit benches simulate this netlist with the fingers of each
transistor joined (``make extract``). Their figures on the drawn core are in
the README's results.
