Logic
=====

The logic runs one conversion as three phases (Z, R, X) on the 8 MHz clock
and keeps the code of each phase in its own result register. It is
synthesisable SystemVerilog in ``rtl/`` on the 1.2 V rail VDDD. Every flop
changes on the rising edge of CLK, and every switch control leaves a flop.

========================= ===========================================
Module                    Contents
========================= ===========================================
``rg_sequencer``          reset and input synchronisers, phase state
                          machine, switch controls, FAST latch, DONE
``rg_counter``            11-bit saturating ramp counter
``rg_results``            three result registers and the read port
``rg_logic``              top level
``rg_cosim``              d_cosim wrapper for ngspice, not synthesised
========================= ===========================================

Ports
-----

========== ===== ===================================================
Port       Dir   Use
========== ===== ===================================================
clk        in    8 MHz clock
rst_n      in    reset, asserted low at once, released on a clock edge
start      in    a rising edge starts a conversion
fast       in    fast-test mode, latched when a conversion starts
sel[1:0]   in    result register read select
trip       in    comparator trip from ``rg_lslv``, asynchronous
rst1       out   C-to-V reset and SENSE-to-VCM switch closed
rst2       out   Cf2 short closed
smp        out   Cs2 T-switch closed (low holds VHOLD)
drv        out   step switches closed
selr       out   phase R, Cr step switch fed VEXH
selx       out   phase X, EXC and Coff step switches fed their step levels
rstr       out   ramp held at VR0
clr        out   comparator SR latch cleared
fastq      out   latched FAST, to ``rg_ramp``
ramp_clock out   clock gated to RAMP (kit cell sg13g2_lgcp_1), to the
                 clock shifter
code[10:0] out   code of the selected phase
ovf        out   no trip by the last count plus the latency
under      out   trip at the first decision
done       out   all three results valid
========== ===== ===================================================

Sequence
--------

Each phase runs the same four steps. A step's cycles are counted from 0, and
a control listed against a cycle changes at the clock edge that begins it.

========= ======= ====== ====== ====== ====== ====== ======
Cycle     rst1    rst2   smp    drv    rstr   clr    notes
========= ======= ====== ====== ====== ====== ====== ======
ARM 0     1       1      1      0      1      1      selr and selx set
ARM 6     0       1      1      0      1      1
ARM 14    0       0      1      0      1      1
EXCITE 0  0       0      1      1      1      1      plates step
HOLD 0    0       0      0      1      1      1      VHOLD held
HOLD 1    1       0      0      1      1      1
RAMP 0    1       0      0      0      0      0      count 0
========= ======= ====== ====== ====== ====== ====== ======

ARM and EXCITE last 16 cycles each and HOLD 2. The phase sets selr and selx
at ARM 0 and keeps them to the end of its RAMP.

===== ====== ======
Phase selr   selx
===== ====== ======
Z     0      0
R     1      0
X     0      1
===== ====== ======

In RAMP the ramp makes one step and the comparator one decision a cycle.
``rg_clock_gate`` passes the clock only while RSTR is low: its latch takes
the enable while the clock is low, so the gated clock first rises one cycle
into RAMP, and the comparator decides at each of its falling edges. Outside
RAMP the clock shifter, ``rg_clkgen`` and the comparator are still, and the
comparator holds its stop state. The trip passes a two-flop synchroniser.
RAMP ends one cycle after the synchronised trip is first seen, and the next
phase's ARM (or DONE after X) starts at the following edge. The counter
starts three cycles into RAMP, so its value when the trip is seen is the
count of the decision that tripped; the first decision after the release
counts 0, and a trip at it stores 0 with UNDER. The ramp steps just after each
decision, so decision n reads n steps, and a trip at count 0 means that VHOLD
lies below the ramp's start at VR0.

======================= ================== ==================
Case                    Normal (FAST low)  Fast-test
======================= ================== ==================
counts                  0 to 2047          0 to 128
RAMP cycles, trip at n  n + 4              n + 4
RAMP cycles, no trip    2051               132
stored code, no trip    2047               128
======================= ================== ==================

A phase stores OVF when no trip has been seen by the last count plus the
latency. A trip at the last decision is seen at that point and stores the
last count without OVF. A phase stores UNDER when its code is 0 with a trip
seen, which includes a trip input that is already high when RAMP starts
(RAMP then lasts one cycle).

When no conversion runs, the controls rest at rst1, rst2, smp, rstr and clr
high, with drv, selr and selx low. This is also their state in reset.

Start, DONE and reset
---------------------

START passes a two-flop synchroniser. A synchronised rising edge of START
that comes while no conversion runs starts one, and ARM of phase Z begins
two edges after the first edge that sees START high. At that edge DONE falls,
the three result registers clear and fastq takes the synchronised FAST. A
conversion ignores START and FAST until it ends. DONE rises at the edge that
ends the RAMP of phase X, and DONE and the results hold until the next
accepted START edge. A host that holds START high until it sees DONE gets
exactly one conversion, and must lower START and raise it again for the
next.

RST_N low clears every flop at once and puts the controls in their idle
state. Its release passes a two-flop synchroniser, so the logic leaves reset
on a clock edge.

Read port
---------

===== ================================ ================ ==================
SEL   CODE                             OVF              UNDER
===== ================================ ================ ==================
0     N0 (phase Z)                     Z                Z
1     Nr (phase R)                     R                R
2     Nx (phase X)                     X                X
3     0                                any phase        any phase
===== ================================ ================ ==================

The read port is combinational from the result registers and SEL.

Co-simulation in ngspice
------------------------

``make cosim`` builds ``build/cosim/rg_cosim.so`` with ``ngspice vlnggen``.
The subcircuit ``rg_logic`` in ``benches/rg_logic.inc`` contains the d_cosim
instance, adc_bridge inputs with the threshold at 0.6 V, and dac_bridge
outputs from 0 V to VDDD with 200 ps edges. The switch controls then pass
through kit ``sg13g2_buf_1`` cells, so every edge that the analog blocks see
comes from transistors. The subcircuit also brings out the three stored
results (``n0_*``, ``nr_*``, ``nx_*``) and the flags of each phase
(``ovf0 ovfr ovfx und0 undr undx``), so a bench can form Cx without the read
port.

The deck must hold the d_cosim model card itself, because the block runner
replaces ``$ROOT`` only in the deck's own lines:

.. code-block:: spice

   .model rg_cosim d_cosim simulation="$ROOT/build/cosim/rg_cosim.so" delay=10p
   .include benches/rg_logic.inc

The port order of ``rg_logic`` is:

.. code-block:: text

   clk rst_n start fast sel1 sel0 trip
   rst1 rst2 smp drv selr selx rstr clr fastq rclk
   done ovf under code10 .. code0
   n0_10 .. n0_0 nr_10 .. nr_0 nx_10 .. nx_0
   ovf0 ovfr ovfx und0 undr undx vddd vss

Note that the vlnggen shim tests each output bit with a 32-bit integer
shift, so bit 31 and above of a wider vector read wrong. The wrapper
therefore splits its outputs in two vectors of 31 bits.

Verification
------------

``make logic-test`` runs the self-checking testbench
``tests/cases/rg_logic_tb.sv`` in Icarus through ``tests/test_logic.py``.
It compares every control with the sequence table cycle by cycle, lists the
switch edges of each phase, and reads all three results through the read
port. Its cases are a normal conversion, trips 0.3 ns either side of a clock
edge, OVF in both modes, the last fast count, a trip at the first decision,
the counter's start (trips at the first, second and 129th decision),
a trip stuck high, START pulsed while busy, START held past DONE, FAST
toggled in a conversion, and a reset in the RAMP of phase R. It counts the gated clock's pulses in each
conversion against the RAMP cycles, and it counts
the output bits that are X or Z in reset and after it.

The signoff bench ``logic`` (``benches/logic.py``) runs the same testbench in
Icarus and prints that count as ``logic.reset_unknowns``, which the
logic_reset row holds at zero. Its second figure, ``logic.failures``, will
come from the self-checking bench around the real-number model, which is
not built yet, so the logic_bench row is on the pending list.

``benches/unit/cosim_smoke.sp`` runs one fast-test conversion in ngspice with
a bench ramp and comparator and prints ``n0``, ``nr`` and ``nx``
(10, 40 and 24 are expected):

.. code-block:: sh

   python3 scripts/unit_sim.py benches/unit/cosim_smoke.sp --corner tt

Layout
------

``make flow`` takes the logic through the stock OpenROAD flow on
sg13g2_stdcell (``flow/run.py`` with ``flow/config.mk`` and
``flow/constraint.sdc``) and checks the final GDS with the PDK's KLayout DRC
deck, antenna rules included. Results go to ``build/flow``. The signoff bench
``flow`` (``benches/flow.py``) runs it, counts the router's and the DRC deck's
violations, and times the routed design with its extracted parasitics in
OpenSTA at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) corner, one
corner loaded at a time, with a 5 % derate (early 0.95, late 1.05).

The clock is 8 MHz. Every input has 20 ns of input delay from a
sg13g2_buf_2 driver, and every output 10 ns of output delay into 10 fF. The
global density rules of the DRC deck (AFil.g, GFil.g, M1.j to M5.j) are left
out, because they hold for the filled die inside its seal ring and the PDK's
filler does not run on a lone block.

The flow leaves a 160 by 160 um die with a 120 by 120 um core, as the power
ring needs, and the figures below (``signoff sim signoff/raven_gauge.toml flow
--corner tt``, 152 s on two cores).

=========================== =================================================
Figure                      Value
=========================== =================================================
Cells                       501 (79 flip-flops), 7,853 um2, 56 % of the core
Router and DRC violations   0
Worst setup slack           93.47 ns, slow corner
Worst hold slack            0.085 ns, fast corner
=========================== =================================================

The flow repairs hold 50 ps past zero (HOLD_SLACK_MARGIN), which leaves
85 ps with the derate. The clock tree places a buffer every 50 um
(CTS_BUF_DISTANCE), because Liberty's fanout limit of 8 also binds the clock
root.
