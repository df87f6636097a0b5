Design notes
============

Each design failure met while building the converter is kept here with its cause and its fix.

Whole-circuit operating point
-----------------------------

The first accuracy deck asked for an AC analysis of the capacitance meter before its transient. ngspice found no operating point of the whole circuit, although each block on its own converged (rg_core, rg_ramp, and the clock generator with the comparator and shifters). Every node went to NaN during gmin and source stepping. The whole-circuit benches now start from zero with ramped supplies (VDDD first) and `uic`, with the reference pins given their initial voltages, and Cr and Coff are taken from the plate currents under a 1 V/us ramp in the same transient. cap_cmim has no voltage coefficient in the kit's model, so the ramp gives the same capacitance as a 1 kHz AC current.

Swapped-phase test
------------------

A first test of the ratio arithmetic expected a swapped zero and reference phase to give a value below Coff. It gives 6.5 pF for a 6.0 pF sensor, so the test now checks that value.

Loop-gain sign
--------------

The first stability benches reported 278 degrees of margin in reset. The current-injection ratio of the loop-gain formula had its sign reversed. The formula was checked against an ideal loop of known gain (``benches/unit/ota_tian_check.sp``) and corrected.

Summing-node DC path in the stability benches
---------------------------------------------

A 1 Tohm resistor as the summing node's DC path let leakage set the C-to-V output at 2.1 V in EXCITE. A 1 GH choke now gives the DC path, a short at DC and 60 Gohm at 10 Hz.

Operating point between open switches
-------------------------------------

At ss_cold (gain) and tt (ramp) the stability benches settled 50 to 440 mV away from their references, because nodes between open switches had no DC path and the operating point fell back to a transient one. The benches set ``rshunt=1e12`` and a nodeset at the running state, and quit with an error when the outputs lie more than 0.1 V off.

Gain-stage HOLD margin
----------------------

With rz = 32 kohm the nulling zero lifted the 0.3 pF HOLD loop to a 42 MHz crossover and 59 degrees. rz = 24 kohm gives 122 degrees there, and ARM becomes the worst case at 76 degrees.

Ramp fast-test margin
---------------------

With cc = 0.5 pF the ramp op-amp had 52 degrees in fast-test at ff_hot. cc = 0.8 pF with rz = 20 kohm gives 71.8 degrees.

Bias current
------------

The first rppd length (70 um) gave 0.93 uA an output. 108 um gives 0.52 uA at tt.

Start-up branch
---------------

With the start-up branch removed from a copy of rg_bias, the reference stayed off at ss_cold and the start-up bench printed no passing figure, but it still started at tt and ff_hot. Leakage in the models keeps the loop gain of the zero-current state near 4 when warm, so that state is unstable there. The branch is needed at ss_cold.

Sensor ESD junctions stall the transient
----------------------------------------

Every whole-circuit bench stopped at 443 ns of its power-up ramp, with steps of
1 to 4 fs and 27 Newton iterations a point. ngspice turns the breakdown fit of
the kit's dantenna (nbv 48.9 and 112.1 in darea and dperim) into a negative
breakdown voltage, so its reverse current steps from 0.25 fA at 76 mV to 37 pA
at 80 mV, and SENSE sat at 82 mV there. The sensor model's n-side junction is
now the drain of an off sg13_hv_nmos (gate, source and bulk on VSS), a kit
junction without the step.

A normal-mode conversion at reltol 1e-3 then stopped at 32.4 us with
'timestep too small' on the corner diode of the dpantenna on EXC. That model
(dpcorner) has no junction capacitance behind its 473 kohm series resistance,
so its inner node is held by gmin alone. The p-side junction is now the drain
of an off sg13_hv_pmos (gate, source and bulk on VDDA), which leaks a few pA
into the pad, as a real ESD diode does.

Whole-circuit run time
----------------------

In the first CI run the accuracy bench (20 us of four phases) did not finish
within 6 minutes, the fast-test bench within 8 minutes and the conversion
bench within 20 minutes, so their rows gave no value. After the sensor fix the
cost was set by device count and by the clock edges. Each cut below was
measured on the accuracy deck at tt, one ngspice thread, from its ``rusage
all`` record.

- The fifteen fast-test Cs3 units share one set of four switches, fifteen
  unit switches wide, in place of sixty switches. One ``rg_lshv_detect``
  serves every shifter, and the six controls that need no complement use
  ``rg_lshv1`` without the second driver. rg_top now has 364 MOS
  devices (counted from its netlist; ``make stress`` counts 408 with the
  bench's buffers).
- ``rg_clkgen`` stops its clock while ``rstr`` is high, that is outside RAMP.
  Only the clock's level shifter, the latch clock and the comparator then
  toggle in ARM, EXCITE and HOLD. With the latch clock also stopped, the
  accuracy deck fell from 145,395 to 82,510 Newton iterations
  (24,361 to 18,133 time points) at the same settings.
- Solver settings. Each candidate was run against a reference run of the same
  circuit at the project's setting (gear, reltol 1e-4, 2 ns maximum step) and
  accepted only with VHOLD of Z, R and X within 0.1 mV of it (accuracy deck)
  and the ramp step within 0.1 % over 100 ramp cycles (a 22 us window of the
  conversion deck, the Z ramp).

  ============================== ============================ ==============
  Setting                        Against the reference        Verdict
  ============================== ============================ ==============
  reltol 1e-3, trtol 20, 2 ns    VHOLD +0.031 to +0.034 mV,   rejected
                                 ramp step -0.74 %
  reltol 1e-3, trtol 10, 2 ns    VHOLD +0.012 to +0.014 mV,   accepted for
                                 ramp step -0.098 %           the accuracy
                                                              deck
  reltol 1e-3, trtol 10, 3 ns    ramp step +0.04 %, VHOLD of  accepted for
                                 Z +0.02 mV                   conversions
  reltol 1e-3, trtol 7, 2 ns     ramp step -0.38 %            rejected
  reltol 5e-4, trtol 7, 2 ns     ramp step -0.06 %, 1.9 times accepted, not
                                 the cost of trtol 20         used
  reltol 1e-3, trtol 20, 5 ns    VHOLD of Z +0.18 mV, ramp    rejected
                                 step -0.97 %
  reltol 1e-3, trtol 10, 5 ns    ramp step -0.24 %            rejected
  trap, reltol 1e-3              VHOLD +0.57 mV               rejected
  reltol 2e-3, or trtol 40       stopped, 'timestep too       rejected
                                 small' near 9.2 us
  ============================== ============================ ==============

  Gear order 3 (maxord) and itl4 30 changed nothing. Every comparison used
  KLU. The VHOLD comparisons were made on the circuit with the ramp's and the
  latch's clocks stopped, the ramp-step comparisons on the circuit before the
  comparator's offset storage, and neither was repeated on the final circuit.
  Trtol 20 stopped 5 of the first 13 mismatch samples of the accuracy deck
  with 'timestep too small' a few ns after a clock edge, at the reference
  pins, with KLU and without it. Trtol 10 ran through each of four such cases
  retried on a shortened window, where trtol 20 stopped again, so the
  benches use trtol 10 without KLU.

With the charge tolerance of 1e-15 C (see 'Whole-circuit runs stopped by
'timestep too small'' below) the settings were compared again, on the final
circuit, against a reference run at reltol 1e-4, trtol 7, chgtol 1e-15 and a
2 ns step. Reference: VHOLD of Z, R and X 0.446611, 1.601996 and 0.832636 V
(accuracy deck at tt, 1,281 s, 800 time points a cycle); ramp step 0.948980 mV
a cycle over the 100 cycles from 7.915 to 20.415 us of the conversion deck at
tt (Z ramp, VRAMP sampled 40 ns after each falling clock edge, 1,727 s). The
candidate runs shared the 8 cores with up to seven other runs.

======================================== ============================ ============
Setting (chgtol 1e-15 in each)           Against the reference        Verdict
======================================== ============================ ============
reltol 1e-3, trtol 10, 3 ns              VHOLD -0.031, -0.045,        rejected
                                         -0.137 mV; step -0.079 %
reltol 1e-3, trtol 10, 2 ns              VHOLD -0.001, +0.023,        rejected
                                         -0.010 mV; step -0.103 %
reltol 5e-4, trtol 10, 2 ns              VHOLD -0.008, +0.001,        accepted,
                                         -0.012 mV; step -0.094 %     not used
reltol 1e-3, trtol 7, 2 ns               VHOLD -0.008, +0.006,        accepted,
                                         -0.010 mV; step -0.054 %     used
======================================== ============================ ============

The accepted setting cost 611 s on the accuracy deck and 859 s on the 22 us
conversion window, against 470 s and 645 s for trtol 10 and 711 s and 958 s
for reltol 5e-4. Every whole-circuit deck now runs at reltol 1e-3, trtol 7
(ngspice's own), chgtol 1e-15 and a 2 ns step, with ``xtrtol`` 7. The hold
bench kept a 50 ns step until it stopped at ff_hot (below).

XSPICE lowers trtol to 1 for any deck with an A device, so the conversion
decks set ``xtrtol`` to the accepted trtol before the transient. The measured cost of each bench is in the README.

Run time on the final circuit. A conversion at 6.0 pF takes about 2,000 clock
cycles, and the plan asks for it within 40 minutes, at most 60 on one thread.
Three further settings were run on the first 20.5 us of the conversion deck at
tt (164 cycles, the Z ramp from 7.9 us), each against the run at the accepted
setting in the same batch of five to seven runs on the 8 cores, one thread
each, and against the reference above.

========================= =========== ================= ====== ============ ==========
Setting (with the         Newton      Accepted and      Wall   Ramp step,   Verdict
accepted one)             iterations  rejected points   time   vs reference
========================= =========== ================= ====== ============ ==========
accepted (sparse solver)  340,079     69,342 and 26,950 693 s  -0.054 %     (base)
KLU                       339,814     69,365 and 26,893 632 s  -0.000 %     used
vntol 1e-5, abstol 1e-10  324,148     69,304 and 26,996 660 s  -0.022 %     not used
KLU, vntol, abstol        323,087     69,196 and 26,873 699 s  +0.009 %     not used
10 ns largest step        331,245     64,092 and 27,441 664 s  +0.275 %     rejected
.option trtol=10          340,079     the same as base  695 s  -0.054 %     no effect
========================= =========== ================= ====== ============ ==========

On the accuracy deck at tt KLU gave VHOLD of Z, R and X -0.010, +0.006 and
-0.010 mV from the reference (549 s), and KLU with vntol and abstol +0.023,
+0.056 and -0.002 mV (557 s), both within the 0.1 mV of the test. The
whole-circuit decks now use KLU. The larger vntol and abstol cut iterations by
5 % but gave no lower wall time in their batch, so they are not used. The 10 ns
step moves the ramp step by more than the 0.1 % allowed. ``.option trtol``
changes nothing in these decks, since ``xtrtol`` sets it again for the A
devices.

In the ramp, 500 time points a cycle (wave of the base run, 8 to 20 us): 2 to
3 in each quiet 5 ns, about 215 in the 15 ns after the rising clock edge and
about 240 in the 15 ns after the falling one, where the clock's shifter, the
phase generator with its delays and the comparator's latch switch in turn.
Matrix load took 581 of the 693 s, that is the devices' model evaluation, so
the cost scales with the PSP instances (about 400 with the bench's buffers) and
with the points at the edges, and no solver setting tried reaches the 1.7 s a
cycle that 60 minutes needs. At 3.9 s a cycle (KLU, loaded) a conversion of
about 2,000 cycles would take about 2.1 hours, an estimate from the window and
not a run; it stays unmet: the conversion row and the mean supply current over
a conversion are on the pending list with this figure.

The run folders of the CI run of commit 801f5ed (KLU, 2 ns) were then run
whole, each on one ngspice thread, the two alone on the 8 cores. The hold bench
at ff_hot ended after 7,948 s (132 minutes; 1,037,393 accepted and 416,902
rejected points, 495 a cycle, 5,138,114 iterations) with a droop of
+1.592 mV over the ramp (VHOLD 2.194044 V, switching step +0.229 mV, Cf2
0.9009 pF), inside the 2 mV of its row on the schematic. The conversion at tt
had not reached DONE after 135 minutes, when it was stopped.

The conversion's run folder of a later CI run (commit 34f180c, the same deck)
was then run whole on one thread, sharing the 8 cores with up to three other
jobs (two 15 us hold windows and the logic flow on two cores).
It reached DONE at 258.9 us after 8,366 s (139 minutes; 2,072 clock cycles,
1,009,220 accepted and 399,629 rejected points, 487 a cycle, 4,992,035
iterations, 7,255 s of matrix load), 4.0 s a cycle. It stored N0 102,
Nr 1320 and Nx 512, and with Cr 1.4996 pF and Coff 5.4985 pF gave
Cx 6.00332 pF, an error of +3.32 fF, inside the 15 fF of the conversion
row, and a mean VDDA current of 134.1 uA over the conversion. It misses the
60 minutes on one thread by more than a factor of two.

Its waveform (VHOLD, VRAMP, the hold and ramp-reset controls, trip, DONE) was
read numerically. The three ramps start at 7.564, 24.939 and 194.564 us and
trip at 20.318, 189.943 and 258.568 us, 102, 1320 and 512 cycles, as the
stored codes. Sampled 40 ns after each falling clock edge, VHOLD moves by
+0.18, +0.07 and +0.32 mV over the Z, R and X ramps, and the ramp step
averages 0.9488, 0.9489 and 0.9486 mV (the reference run's 0.948980 mV).
Within a cycle VRAMP does not hold one level: at the rising edge it lies
about 4 mV below its value 40 ns after the falling edge. Read at the rising
edge, VRAMP first exceeds VHOLD 2.05 cycles before trip rises in each of the
three ramps, so that delay is the same in N0, Nr and Nx and cancels in the
ratio. Which instant of the cycle the comparator's sampled input really sees
was not traced.

Where a ramp cycle goes. The conversion deck at tt was run to 9.5 us with
every node saved (one thread, alone on the machine: 25,312 accepted and 9,135
rejected points, 120,712 iterations, 201 s, of which 172 s matrix load). Over
the twelve ramp cycles from 8.0 to 9.5 us it took 502 points a cycle. For each
step the node that moved most was taken as the one that set it: nodes of
rg_clkgen (with its outputs p1, p2, p1d, p2d and lat) for 55 % of the steps,
rg_comp for 28 %, the clock's level shifter (with clk_h) for 11 % and
rg_ramp for 5 %. After
the falling clock edge the steps stay between 10 and 60 ps for about 4 ns
while the shifter, lat, the phases, the comparator's reset chain and its
latch switch one after another, each edge taking 10 to 20 points, and the
delayed phases and the non-overlap feedback add further groups at 6 and 8 ns.
The rising edge is alike. The step only grows back to 2 ns once the last of
these gates has settled, about 15 ns after each edge. So the cost is set by
the number of gate edges in series after each clock edge, times the 415 PSP
devices evaluated at every iteration (the OSDI interface evaluates every
device at every iteration, with no bypass of quiet ones). ``.option
newtrunc`` gave the same counts to the point as the default on a 0.3 us run,
as this ngspice build has no voltage-based truncation test.

Hold bench with the ramp phases stopped. The hold bench has no rg_ramp, so
rg_clkgen's ramp phases drive no load there. With its rstr input tied to
VDDA, as outside RAMP, a 15 us window at ff_hot took 266 s against 437 s
(36,403 against 57,899 points, three runs on the 8 cores), which scales to
about 81 minutes for the whole bench, still above its 60. VHOLD at the first
sample moved by +0.073 mV, and its rise over the next 64 cycles by -0.04 mV,
because the clock's level shifter then drives a different load and the latch
edge moves. The bench keeps the product's state in RAMP.

Attempts at the conversion time, each recorded above:

#. Cuts that leave the circuit as it is: the fast-test units' shared
   switches, one VDDA-absent detector, one-output shifters, and the ramp and
   latch clocks stopped outside RAMP (accuracy deck 145,395 to 82,510
   iterations).
#. Solver settings against the reltol 1e-4 reference: reltol 1e-3 with
   trtol 7 and chgtol 1e-15 accepted; trtol 10 and 20, a 3, 5 and 10 ns
   largest step, and trap rejected.
#. KLU (9 % less wall time, taken); vntol and abstol (no gain); newtrunc
   (no effect in this build).
#. The cost per cycle traced to the gate edges in series after each clock
   edge, above. A conversion within 60 minutes needs 1.7 s a cycle against
   the 4.0 s of the whole run, and no setting that passes the reference
   comparison comes near. Fewer gates in series in rg_clkgen and rg_comp
   would change the clock generator and the comparator, which the design
   review would have to see first; the conversion row and the mean supply
   current therefore stay pending with the whole run's figure. Outside RAMP
   the latch clock still runs on the ungated clock (see 'Ramp clock stopped
   with the latch clock high' below), so the comparator, the clock's shifter
   and the latch-clock path set the cost of the accuracy deck and of the
   fronts of each phase; stopping the latch clock until HOLD would be a change
   to rg_clkgen of the same kind, not made.

Hold bench stopped at ff_hot. At its 50 ns step the hold bench stopped at
ff_hot with 'timestep too small' at 13.875 us, a rising clock edge, with a step
of 6.25e-20 s at the buffer node xbclk.net1 (CI run of commit 3cc9e30,
reproduced to 15 us: 523,382 iterations for 49,965 points, 538 s).
ngspice's smallest step is 1e-11 of the largest, 5e-19 s at 50 ns. With the
accepted 2 ns step the same run went past that edge to 15 us with 288,869
iterations for 57,898 points (578 s), so the hold bench now takes the
accepted step and KLU. At about 4.8 s a cycle on the loaded machine its 2,100
cycles still take more than its 60 minutes, and the row stays pending.

Ramp clock stopped with the latch clock high
--------------------------------------------

The first stopped clock held ``clk`` high, and with it ``lat``. The
comparator then kept the decision it had taken at the end of the previous
ramp through ARM and EXCITE, and set the trip latch as soon as ``clr`` fell at
the next RAMP. In fast-test at tt the R phase stored code 0 with UNDER
(``signoff sim signoff/raven_gauge.toml fasttest --corner tt --at
cx=6e-12``). Holding ``lat`` low instead would leave the new comparator's
input plates floating through ARM and EXCITE, because it stores its offset
after each decision, so the first decision of a ramp would use a stale
offset. ``lat`` therefore runs on the ungated clock, and only the ramp's
phases stop.

Non-overlap gap of the ramp phases
----------------------------------

The first clock generator left 1.34 to 1.38 ns between a delayed phase falling
and the opposite phase rising at ff_hot, against the 3 ns that the plan asks.
Long-channel (6 um) feedback inverters gave 3.5 ns, but the stress run showed
their outputs 2 V past both rails, because the long gate's gate-drain
capacitance is larger than the node's load. The feedback now uses a minimum
inverter into 120 fF of cap_cmim.

Shifter standby current
-----------------------

Each ``rg_lshv`` drew 0.69 uA from VDDA with VDDD present, not the tens of nA
its comment claimed, because the detector's two 0.15/20 PMOS pull-ups see
2.1 V of gate drive. The ten shifters drew about 7 uA. One detector now serves
all of them, and its comment gives its real current.

Start-up branch, rerun
----------------------

With the start-up devices (xs1 to xs3) removed from a copy of ``rg_bias``,
``signoff sim signoff/raven_gauge.toml startup --corner ss_cold`` printed an
operating point of 0.361 uA (held there by the nodeset) and then
ibias_pct of -4.4e-5 % to -1.5e-5 % after all four supply ramps, so the row
fails as it must. The bench's absolute band on the operating point and its
nodeset keep the zero-current solution from passing.

Fast-test ramp not settled at the decision
------------------------------------------

In fast-test at tt the Z phase stored N0 = 1, although the ramp started 95 mV
below VHOLD. Each fast step dumps sixteen Cs3 units (608 fC) onto the
summing node, the ramp op-amp slews for about 30 ns, and VRAMP was still
25 mV above its settled value, and above VHOLD, when the comparator decided
at the next rising edge (``signoff sim signoff/raven_gauge.toml fasttest
--corner tt --at cx=6e-12``, waveform of the first fast ramp). The ratio
cancels most of it (cx_error_fF -18.5 at tt), but a trip that early sets
UNDER on a good sensor at a corner where the ramp is slower. Raising the
ramp op-amp's currents by 1.5 and 1.6 times (ntail 24, nout 64) cut
stab_ramp's margin in the normal step from 91 to 30 degrees at tt, so that was
not taken. This stays open.

Whole-circuit runs stopped by 'timestep too small'
--------------------------------------------------

With the accepted settings (reltol 1e-3, trtol 10, 3 ns step, ``xtrtol``
10), the normal-mode conversion at tt stopped with 'timestep too small' at
12.8 us, node exc, 42 cycles into the Z ramp, after 102 clock cycles and
209,050 Newton iterations (the CI run in a fresh clone, 313 s on a loaded
machine). No code was stored, so conversion_typ and supply_current_typ have no
figure. The accuracy deck ran all 31 of its runs to the end with the same
settings, but a conversion has about 2,000 ramp cycles against its 24. In
the same CI run the fast-test conversion at ss_cold with 7.0 pF stopped at
31.3 us in the X phase, and the hold bench at ff_hot (reltol 1e-3, trtol 20)
at 3.75 us, node vexl, in ARM, a few ns after a clock edge. The cause was
numerical, and the EXC pad was only the first node that ngspice named.

How it was found. A scratch pass-through OSDI library in front of the kit's
PSP model (outside the repository) reported every model evaluation with a
terminal beyond 8 V or a NaN. In the hold bench at ff_hot the last steps
before the stop were about 0.13 ns long, across the comparator's latch edge.
There the Newton iterates of the latch and of the internal bulk nodes of its
devices grew to 1e10 V within eight iterations, the model returned NaN, and
from then on every retry started from that NaN solution: ngspice cuts the
step by 8 and starts again from the last iterate, and the OSDI devices read
it as it is. So the step fell to 6e-20 s and the run stopped; the named node
(vexl, exc) is only the first node of the list. Over 103 cycles of the
conversion deck (to 12.9 us) the same library counted 187 time points with
an iterate past 8 V, the worst 2.5e9 V.

Why the step was that long. ngspice's truncation test allows a charge error
of trtol times the larger of reltol times the charge and chgtol. With
ngspice's chgtol of 1e-14 C and trtol 10 that is 1e-13 C, more than the whole
swing of a 10 fF node at 3.3 V, so the latch, the phase drivers and the
shifters' internal nodes never limit the step.

Fix. chgtol 1e-15 C in every whole-circuit deck. Counts over the same 103
cycles of the conversion deck, one ngspice thread a run, four to seven runs
at a time, each through the scratch library. Slow delay: L for the
long-channel ``rg_clkgen_slow``, C for the 80 fF one with a minimum output
inverter (before the output inverter was widened, see below).

============================= ===== ================ ===================== ========
Setting (reltol 1e-3, 3 ns)   Delay Accepted points  Points past 8 V       Verdict
============================= ===== ================ ===================== ========
trtol 10                      L     17,548, stopped  187, 2.5e9 V, NaN     rejected
trtol 7                       L     21,031           54, worst 1.3e5 V     rejected
trtol 20, chgtol 1e-15        L     19,773           221, worst 2.3e7 V    rejected
trtol 10, chgtol 5e-15        L     21,082           134, worst 1.1e3 V    rejected
trtol 10, chgtol 3e-15        L     23,879           56, worst 1.7e3 V     rejected
trtol 10, chgtol 2e-15        L     26,228           0                     rejected
trtol 10, chgtol 2e-15        C     26,398           24, worst 1.5e4 V     (same)
trtol 7, chgtol 2e-15         C     31,114           0                     not used
trtol 10, chgtol 1e-15        C     30,733           1, 8.4 V at power-up  taken   
============================= ===== ================ ===================== ========

chgtol 1e-15 was taken, and trtol went to 7 in the comparison with the
reference run (whole-circuit run time, above). A smooth clock source without
breakpoints (tanh of a sine) stopped with NaN at 1.06 us during power-up and
was dropped. With the old charge tolerance the accuracy deck at tt also
stopped, at 1.13 us, once ``rg_clkgen_slow`` changed, so the accuracy deck
takes the same setting. The hold bench ran at trtol 20, which the table
rejects, and now runs at the whole-circuit setting, trtol 7 with chgtol 1e-15.

Long-channel delays drive their outputs past the rails
------------------------------------------------------

``make stress`` (the four-phase deck at ff_hot, 3.6 V, every node saved)
found 5.32 V across devices of ``rg_clkgen_slow``, the slow inverting delay
of the latch clock and of the delayed phases. Its 3 um inverters have a
gate-drain capacitance larger than the load on their outputs, so each input
edge pushes the output up to 1.7 V past a rail, as the long feedback
inverters did before. The thick-oxide devices are rated for 3.3 V. The fix is
the one taken for the feedback delay, a minimum inverter into a cap_cmim
load. The 80 fF
version (minimum inverter into a 7.3 um cap_cmim, then a minimum inverter
and a full-size output inverter) gives the delayed phases 1.97 to 2.50 ns
and a non-overlap gap of 3.22 to 4.37 ns (unit bench at ff_hot, tt and
ss_cold). With a minimum output inverter the 4 um NOR input that it drives
still kicked its output to 4.47 V; with the full-size output ``make stress``
finds at most 4.16 V on any device, on the shifters' VDDD-absent detector and
the comparator's hold driver (xmc4), which stay open. In the same run the
comparator's holdb dips to -0.52 V for about 0.3 ns at each falling edge of
lat, in 155 of the 159 cycles: latd and az fall first and pull holdb down
through the gate-drain capacitance of its 1 um-long driver xmc3 and of the az
gate, before xmc3 pulls it up. A stronger xmc3 or a small load on holdb would
end it; neither is made yet. The clock generator now
draws 49.4 uA at tt, against 44.4 uA with the long-channel delay, from the
slower edge at the 80 fF node.


Second revision of the clock and decision path
----------------------------------------------

The first cut spent 503 time points on a ramp cycle, because its clock
generator and comparator spread their switching over 17 ns of RC-slowed
delays after each clock edge, and its clock ran through ARM, EXCITE and HOLD.
The second revision keeps every function and switch order and changes four
things.

- The logic gates the clock with the kit's clock-gating cell
  (``rtl/rg_clock_gate.sv``, sg13g2_lgcp_1 in synthesis), enabled while RSTR
  is low, so the clock shifter, rg_clkgen and the comparator switch only in
  RAMP. The gated clock first rises one cycle into RAMP and the comparator
  decides at its falling edge, so the sequencer's trip latency went from 2
  to 3 and the first decision after the release counts 0 (logic testbench,
  case "counter start"; ``python3 -m pytest tests/test_logic.py``). The flow
  times the gated clock through the cell's gating arcs (``python3
  benches/flow.py``: no violations, setup slack 51.95 ns, hold slack
  0.082 ns).
- rg_clkgen is four NOR gates and three clock inverters: each phase waits for
  the other half's delayed phase to fall, and the delayed phases wait one or
  two inverters more. Unit bench ``benches/unit/clkgen_phases.sp`` (delays
  from the 1.2 V gated clock to mid-swing, gaps between mid-swings):

  ======================================== ====== ======= ======
  Figure                                   tt     ss_cold ff_hot
  ======================================== ====== ======= ======
  clock shifter, rising edge (ns)          0.88   1.43    0.73
  last edge after a rising edge (ns)       3.29   4.33    3.23
  last edge after a falling edge (ns)      3.25   4.27    3.15
  p1d falls to p2 rises (ns)               1.14   1.47    1.10
  p2d falls to p1 rises (ns)               1.14   1.48    1.10
  p1d fall, 10 to 90 % (ns)                0.53   0.54    0.60
  p1 falls to p1d falls (ns)               0.52   0.53    0.59
  clock generator current, running (uA)    38.2   29.9    43.2
  ======================================== ====== ======= ======

  Every gap is above 1 ns and above the opening phase's own fall at the
  three corners. At ss_cold the last edge of a transition (p2db, the PMOS
  complement of p2d, and the latch clock's fall) comes 4.33 ns after the
  clock edge, 0.33 ns past the 4 ns that the plan gives one burst; wider
  clock-shifter pull-ups (1.5 and 2 um against 1 um) moved it to 4.18 and
  4.13 ns, since the shifter is only 1.4 ns of it, and were not kept.
- rg_comp takes its timing from the phases: p1 resets both plates to vb,
  p1d puts the inp capacitor on inn, p2d puts it on inp, and the latch clock
  is high from the falling clock edge until p1d rises. Unit bench
  ``benches/unit/decision_path.sp``: a 0.5 mV overdrive decides in 0.96,
  1.12 and 1.07 ns at tt, ss_cold and ff_hot, with 1.5 to 2.0 ns left before
  the latch clock falls; every decision of the run is right; the comparator
  draws 8.6 uA running and 5.8 uA stopped at tt.
- The fifteen fast-test units share the normal unit's phases. Static FAST
  switches connect their switch nodes to VR0, the summing node and the
  references, and park them on VSSA while FAST is low, so they need no
  phases of their own. The ramp op-amp's second stage went from 40 to 64
  units and a 2 pF summing-node capacitor takes the kick of the sixteen-unit
  step (``benches/unit/ramp_fast.sp``, bench-pulse phases): the residual at
  the decision is 18.1, 46.9 and 2.2 mV at tt, ss_cold and ff_hot and spreads
  0.62, 0.91 and 0.51 mV over 0.35 to 2.3 V, inside the 1.5 mV that the ratio
  needs. stab_ramp at tt keeps 64.0 degrees in its worst configuration (fast
  with the ramp reset).

The shifters lost their output drivers: each output comes straight from the
latch, with pull-ups of 0.3 um for loads up to 50 fF a side and 1 um for the
clock, DRV, SELX and FAST, and pull-downs twenty times wider with their gates
on VDDD and their sources on a VDDD inverter. Unit bench
``benches/unit/lshv_loads.sp`` at sf_cold: every shifter at its load in
rg_top switches within 4.5 ns, and no device sees more than 3.66 V.

Comparator bench stopped at a clock edge
----------------------------------------

With the revised comparator, ``signoff sim signoff/raven_gauge.toml
comp_offset --corner tt`` (reltol 1e-3, largest step 10 ns) stopped with
'timestep too small' in three of ten mismatch samples, at clock edges (5.76,
5.135 and 2.823 us), naming node xbias.ng. The saved waveform of sample 2
shows every node settled up to the breakpoint of the clock source, and the
step collapsing from there, most often at the first clock edge after the
bench had stopped to alter its input. Attempts, each on the failing samples:

- reltol 1e-4: the three ran through, but samples 5 and 10 then stopped;
- 3 ns edges on the clock source (the kit buffer still gives the shifter its
  own edge): samples 5 and 10 ran, five others stopped;
- a charge tolerance of 1e-15 C: one of ten stopped;
- KLU, trapezoidal integration, itl4 100, a 0.15 pF capacitor on xbias.ng,
  or an ideal 27.8 kohm resistor in place of the bias's rppd: the sample
  still stopped, or another did.

With a largest step of 2 ns all ten run through at reltol 1e-4 (about 75 s a
run); sample 10 gives the same offsets as in its stopped run at 10 ns
(-3.47 mV at 0.4 V), and comp_offset_change is 0.156 mV worst. The cause
inside the solver is not found: no node of the saved waveform leaves its
rails before a stop.

Default charge tolerance
------------------------

The whole-circuit decks ran the first cut at a charge tolerance of 1e-15 C
(whole-circuit runs stopped by 'timestep too small', above). The stops named
EXC at 12.8 us, VEXL at 3.75 us and a bench buffer's inner node at 13.875 us,
and the scratch library traced them to Newton iterates at the edges of the
RC-slowed delay stages and the latch of the first-cut clock generator and
comparator. Those stages are gone in the second revision. Runs of the
revised decks, one ngspice thread each, at tt:

- fast-test at 6.0 pF, from the run folder of ``signoff sim
  signoff/raven_gauge.toml fasttest --corner tt``, the whole run's points
  over its ramp cycles: at 1e-15 C 408 points a ramp cycle and 337 s; at
  ngspice's default 280 points a ramp cycle and
  208 s, with the same codes (N0 4, Nr 78, Nx 29) and cx_error_fF 5.15;
- fast-test at 7.0 pF: at 1e-15 C the run stopped with 'timestep too small'
  at 31.75 us, at a falling edge of the 8 MHz clock, inside the kit's
  clock-gating cell (in the fully saved last 0.55 us only the cell's nodes
  and the clock moved, none past its rails); at the default it ran to DONE
  (N0 4, Nr 78, Nx 78, cx_error_fF -1.87, 278 s);
- the conversion deck over the Z ramp, 8 to 12 us (run stopped at 12.5 us):
  293 points a ramp cycle at 1e-15 C, 189 at the default;
- reference: the fast-test at 6.0 pF at reltol 1e-4 and the default charge
  tolerance (426 s) stored the same codes; against it the default-tolerance
  run at reltol 1e-3 holds VHOLD within 0.043 and 0.057 mV in R and X (0.07 fF
  of Cx through the ratio), and its fast step over the R ramp is 15.711 mV
  against 15.697 mV (+0.09 %), which cancels in the ratio.

At the default tolerance two runs still stopped: accuracy at tt, mismatch
sample 6, at 9.938 us, and the hold bench at ff_hot at 241.8 us, both
naming vcm, and both 0.5 to 0.6 ns into a falling edge of the 1 ns clock
source, where the kit buffer and the clock-gating cell switch. There the
edge's charge on the 1.2 V clock nets is below the truncation test's
allowance (trtol 7 times 1e-14 C), so nothing but the source's breakpoint
limits the step across the cells' edges. Attempts on accuracy sample 6,
each from its own run folder: a charge tolerance of 1e-15 C ran through
(147 points a cycle), 3e-15 C ran through (127), trtol 1 ran through (162),
and 50 fF on the logic's clock net and on the gated clock ran through at
the default (119 points a cycle, 103 s). The fast-test at 7.0 pF ran through
at 3e-15 C, at 320 points a ramp cycle (counted the same way). The decks keep the default tolerance,
and rg_top and the benches now carry the clock nets' wire, about 50 fF each:
the gated clock's route from the logic in rg_top, and the logic's clock net
in the bench sequences.

Overstress in the revised comparator
------------------------------------

``make stress`` at ff_hot, 3.6 V (four phases, every node saved) finds
3.999 V gate-drain on rg_comp's preamplifier input xmin_p, 3.909 V across
xmqb_pb and 3.918 V gate-source on rg_lslv's input PMOS, above the 3.7 V
allowed. At the start of a ramp VRAMP can lie 2 V below VHOLD, so the p2
move takes the plate gp to -0.46 V (a junction clamps it) while sn rises to
VDDA with the input device off. The decision edge of the set-reset latch
(0.15 ns on tripb) kicks trip 0.32 V below ground through the 4 um PMOS gate
before that PMOS turns on, and the set edge kicks the stack's inner node qbm
0.31 V above VDDA. One attempt: a 0.5/0.6 NMOS clamp from VDDA on each plate
with its gate on nbias, 20 fF on trip and tripb and 10 fF on the stacks'
inner nodes. It cut the trip dip to -0.16 V, but the clamp did not hold gp
(-0.38 V; 3.98 V across the clamp), and the latch outputs then rose 0.26 V
above VDDA at reset (3.856 V on the dummy inverter). The attempt was taken
out; the item stays open.

Run cost of the second revision
-------------------------------

One run of ``.ci/run`` in a fresh clone of commit 2dabd15 (8 cores, eight
ngspice runs at a time, one thread each) took 42 minutes and 177
CPU-minutes, and one of daca0a6 (the same circuit and benches, empty HOME)
41 minutes and 172 CPU-minutes with the same value for every row. Every
whole-circuit row gave its figure, and none of the 70 ngspice runs of either
stopped with 'timestep too small'. In the run of daca0a6 the conversion at
tt took 2,504 s (1,942 ramp cycles, 1.29 s a ramp cycle with the cycles
outside RAMP counted in; 307 PSP MOS and 4 R3 resistors), the hold bench at
ff_hot 2,350 s (195 points a held cycle), an accuracy run 89 to 132 s (111
to 120 points a cycle) and a fast-test run 138 to 320 s.

The decks first printed the whole run's points over the ramp cycles as
points a ramp cycle: 198 for the conversion and 241 to 308 for fast-test,
where a third of the cycles lie outside RAMP. Counted while RSTR is low
(from the waveforms that run saved, and printed by the deck since), a ramp
cycle takes 192 points in the conversion and 179 to 192 in fast-test, and a
cycle outside RAMP 85 to 90. The device count first counted every OSDI
device as PSP (311); 307 are PSP MOS and 4 the kit's R3 resistors.

The hold deck misses its 120 points a held cycle: its gated clock runs
through all 2,048 ramp cycles, each with the clock generator's and the
comparator's bursts, and its largest step is 2 ns. Over its first 60 us at
ff_hot a 5 ns step gave 150 points a cycle and a 10 ns step 143, against
180 at 2 ns, for 6 % less wall time; neither is compared with a reference
run yet, so the deck keeps 2 ns.

Ramp step in the comparator's offset-storage half
-------------------------------------------------

With the summing-node capacitor the residual at the decision spread less
than 1 mV, but its mean was 18, 47 and 2 mV at tt, ss_cold and ff_hot, and
fast-test stored N0 = 4, 2 and 6. The unit stepped the ramp on p2, 2.5 ns
after the rising clock edge, and the comparator decided 60 ns later, while
the summing node was still ringing back from the 110 mV kick of the
sixteen-unit step (49 mV above its settled level at ss_cold).

Fix. The Cs3 units now sample on p2 and step the ramp on p1, 2.5 ns after
the falling clock edge. That is the comparator's offset-storage half, where
its input capacitor sits on inn and the p2d switch to VRAMP is already open.
Each step has a whole clock cycle to settle before the decision that reads
it, and the ramp stands still while the comparator amplifies. Decision k now
reads k steps, so the first decision reads the ramp at VR0 and a trip there
(code 0 with UNDER) means that VHOLD lies below the ramp's start. Every code
moves up by one, which cancels in the ratio. No device changed, and
stab_ramp gives 64.0 degrees at tt as before (the same five configurations,
relabelled).

``benches/unit/ramp_fast.sp`` now reads the residual from the summing node:
once the transfer switch opens, VRAMP still has to move 1.05 times the
summing node's distance from its level at the end of the reset. Over the
decisions from 0.35 to 2.3 V that read at least one step:

================================================ ====== ======= ======
Figure                                           tt     ss_cold ff_hot
================================================ ====== ======= ======
residual at the decision, mean (mV)              0.91   3.84    0.60
residual at the decision, spread (mV)            0.23   0.30    0.12
fast step at the decision (mV)                   15.95  17.08   15.31
VRAMP movement over the amplify half, worst (mV) 0.58   36.4    9.9
================================================ ====== ======= ======

The fast step is 12 % larger at ss_cold than with two cycles a step, because
the transfer switch opens while the summing node still overshoots; the
error is the same in every step and cancels in the ratio. A unit without
the summing-node capacitor was not run again.

``signoff sim signoff/raven_gauge.toml fasttest --corner C`` then stored
N0 = 6, 6 and 7 at tt, ss_cold and ff_hot (cx_error_fF 5.15 and -1.87 at tt,
-6.73 and 1.71 at ss_cold, 0.11 and 9.14 at ff_hot), at 179 to 191 points a
ramp cycle as before. Fast-test at mismatch seeds 1, 2 and 3 (``python3
scripts/unit_sim.py benches/fasttest.sp --corner C --seed S --param cx=6p
--option method=gear``, the kit's mismatch sections, 6.0 pF) on this
circuit stored N0 = 5, 9 and 3 at tt, 5, 8 and 3 at ss_cold and 6, 10 and
5 at ff_hot. On the final circuit of this revision (commit 731f1f7, whose
added devices draw other samples) N0 was 5, 9 and 2 at tt, 4, 7 and 2 at
ss_cold and 5, 9 and 4 at ff_hot, and cx_error_fF stayed within -12.7 and
+43.2. N0 = 2 and 10 lie outside the 3 to 9 aimed at. Their cause is no
longer the ramp: the held Z level spreads with the front end's offsets
(0.387 to 0.492 V over the 30 accuracy samples of the CI run of commit
2d5d0d6, 95 mV above VR0 on average), which is plus or minus 3.3 fast
steps. At ss_cold Nx was 1 to 7, because Coff (6.04 pF at cap wcs) lies
above the 6.0 pF sensor.

The parked fast-test units leave the normal step unchanged to ten digits in
``benches/unit/ramp_step.sp``. Their switch nodes return to VSSA before each
decision, so what couples through the open FAST switches moves no net
charge. They draw under 0.01 fC a step from each reference.

Clock generator within one 4 ns burst
-------------------------------------

At ss_cold the last edge of a transition came 4.33 ns after the 1.2 V clock
edge. The clock shifter's rise (about 2 ns from 10 to 90 % at ss_cold) slows
by 0.015 to 0.025 ns for every micrometre of gate on ``clk``, so ``clk`` now
drives only p1, ``lat`` and a small first clock copy. In each phase NOR the
clock input's pull-down is 6 to 8 um, so the phases fall in 0.34 to 0.41 ns,
and the pull-down on the other phase, which never switches the output, holds
the level at 3 um. The pull-ups (4.7 um on p1 and p2, 5.7 um on the delayed
phases, which carry more load) set the gaps. The complements are 1.5/2.5
inverters. Attempts, each at tt, ss_cold and ff_hot with
``benches/unit/clkgen_phases.sp``:

- wider clock-shifter pull-ups, 1.5 and 2 um against 1 um: 4.18 and 4.13 ns at
  ss_cold, not kept;
- seven sizings of the clock copies and NOR pull-downs: 3.80 to 3.94 ns at
  ss_cold, rejected where a gap fell to 1.01 to 1.03 ns at ff_hot or p1 led
  p1d by under 0.4 ns;
- the sizing above: the last edge comes 2.89, 3.89 and 2.81 ns after a
  rising clock edge and 2.74, 3.84 and 2.57 ns after a falling one at tt,
  ss_cold and ff_hot. The gaps between a delayed phase falling and the
  opposite phase rising are 1.08 to 1.50 ns, the complements turn their PMOS
  on 1.17 to 1.57 ns after the other phase's NMOS turns off, and p1 and p2
  lead their delayed copies by 0.39 to 0.56 ns. The generator draws 39.3,
  30.5 and 44.6 uA running.

With the faster edges the latch clock is high for 1.85, 2.39 and 1.84 ns
(from 2.5 to 3.1 ns), and ``benches/unit/decision_path.sp`` leaves 0.96,
1.38 and 0.81 ns between a 0.5 mV decision and the latch clock's fall at tt,
ss_cold and ff_hot; every decision of the run is right.

Overstress, second and third attempts
-------------------------------------

Second attempt, in rg_comp. A cascode on each preamplifier input device's
drain (2/1, its gate one 1.5/1 diode above vb, so vb is unchanged) holds
that drain near vb when the plate goes below ground. The NOR set-reset
latch became two cross-coupled inverters that ``set`` and ``clr`` pull down
against their PMOS (clr 4 um against a 2 um PMOS, set 1 um against 0.5 um),
so no stacked PMOS leaves an inner node floating at VDDA. The clocked latch's
cross-coupled pair went to 1 um NMOS and 4 um PMOS and its reset devices to
0.5 um, which cut the reset kick on the high output from 0.25 to 0.11 V.
``make stress`` then found no device of rg_comp above 3.709 V, but rg_ramp's
parked fast-test nodes dipped 0.28 V (3.876 V gate-drain on their parking
switches), and with the faster clock generator p1d dipped 0.27 V below
ground (3.873 V on the devices that it drives).

Third attempt, on those causes. In a phase NOR with the other phase's PMOS
at the output end, the output's fall dragged that PMOS's channel down and
kicked the other phase, held only by its 1 um pull-down, below ground. The
clock input's PMOS now sits at the output end in p1d, p2 and p2d; a 0.5 um
keeper on the clock's complement holds the stack node at VDDA while the clock
input is high (left floating, the other phase's rise kicked it 3.78 V), and
the other phase's pull-down went to 3 um. In p1 the order stays, since p2d is
held by clk3's 8 um pull-down when p1 falls. The latch clock's pull-down on
``clk`` went from 1 to 2 um, which held ``lat`` while p1d falls (it dipped
0.11 V). The parking switches went to twice the phase switch beside them.
The latch's reset devices went to 0.5/1. Runs of ``make stress`` at ff_hot,
counting each device's VGS, VGD and VDS apart:

================================================ =========================
Change                                           Figures above 3.7 V, worst
================================================ =========================
second attempt, before the third                 30, 3.876 V (parking)
clock inputs at the output end, parking 6/12 um  26, 3.779 V (stack node)
keepers, lat 2 um, parking 12/24 um, reset 0.5/1 4, 3.727 V (p1d dip)
other phase's pull-down 3 um, reset 0.5/2        24, 3.823 V (latch)
reset 0.5/1                                      1, 3.702 V (xmdi_n)
and 6 fF cap_cmim on each latch output           2, 3.701 V (rg_lslv)
reset 0.5/1 and a 0.5 um equaliser across op, on 6, 3.748 V (latch)
reset 0.3/0.5                                    0, 3.696 V
================================================ =========================

The last row is kept. The 3.702 V left with 0.5/1 reset devices came at the
latch clock's rise, which kicked the reset latch's nodes above VDDA through
the reset devices' gates before the tail pulled them down; the smallest reset
devices have the least gate to couple through and still bring the latch to
90 % within 1.3 ns (``benches/unit/decision_path.sp``). With them the worst
figure is 3.696 V, on the set-reset latch and on the clock generator, and
every device of the deck stays within 3.7 V.

Accuracy deck with a longer largest step
----------------------------------------

Over a clock cycle of the accuracy deck at tt, 119 points, about 32 fall in
the 5 ns after the rising clock edge and 25 after the falling edge, and the
remaining 60 are spaced 2 ns apart by the deck's largest step (the saved
waveform of the CI run of commit 2d5d0d6). From the run folder of ``signoff
sim signoff/raven_gauge.toml accuracy --corner tt --samples 0``, one ngspice
thread each:

========================================== ======= ====== ============
Setting                                    Points  Wall   cx_error_fF
========================================== ======= ====== ============
as the deck is, reltol 1e-3, 2 ns          119     116 s  -1.014
largest step 10 ns                         stopped
reference, reltol 1e-4, 2 ns               194     170 s  -1.004
========================================== ======= ====== ============

The 10 ns step stopped with 'timestep too small' at 8.375 us, at a falling
clock edge, naming vcm, so the deck keeps 2 ns. The reference agrees within 0.01 fF.
In the hold deck a 10 ns step removed a fifth of the points but only 6 %
of the wall time (above), so the points between the edges cost little. The
1-minute target needs fewer devices switching at each clock edge rather than
a solver setting.

Held output moved by the comparator's restart and reset
-------------------------------------------------------

With the cascoded comparator and the faster clock generator, the hold bench
at ff_hot gave +2.333 mV (``signoff run`` of commit 3161042), against
+1.383 mV before. The saved waveform of a shortened run (the same deck over
6 us of ramp) shows what sets the figure. In every cycle the held output
swings from 2.13 to 2.22 V and the gain stage's summing node from 0.385 to
0.469 V, because at the falling clock edge p1 and p1d rise together: the
plate reset of the inp capacitor has not lifted the floating plate to VHOLD
when the hold switch conducts, so VHOLD supplies the reset charge,
0.1 pF times VHOLD less VRAMP. The first cycle of the ramp moves the sampled
output by 1.41 mV, and the rest drifts with the kick's recovery. Runs of the
same deck over 40 us of ramp:

=================================================== =========
Circuit                                             Droop
=================================================== =========
commit 3161042                                      2.377 mV
with the comparator of commit 2d5d0d6               1.969 mV
with the clock generator of commit 2d5d0d6          1.851 mV
plate reset switches at 1 um                        1.617 mV
plate reset switches at 2 um                        0.745 mV
=================================================== =========

The plate reset switches went from 0.5 to 2 um, so the plate is lifted
before the hold switch closes.

Accuracy runs stopped at power-up and at a control edge
-------------------------------------------------------

In the same run two of the accuracy runs at tt stopped with 'timestep too
small': sample 4 at 0.41 us, during the supply ramp, naming exc, and sample 1
at 9.25 us, naming xtop.absent. Each was rerun from its run folder with
every node saved up to the stop.

- Sample 4: at 0.69 V of VDDA the new set-reset latch flipped from set to
  cleared, and rg_lslv's latch after it. Its 2 um trip-side PMOS against the
  0.5 um tripb-side PMOS starts the latch set while VDDA ramps, and clr
  turns it over only once VDDA is high enough. A 10 fF capacitor from tripb
  to VDDA makes tripb follow VDDA up, so the latch starts cleared; with it
  (as an ideal capacitor, keeping the mismatch draw) the run went through.
  The product carries it as a 2.6 um cap_cmim.
- Sample 1: the stop came 1.5 ns into a rising clock edge where three
  controls (drv, rstr and clr) switched together through the bench's kit
  buffers, with nothing on their nets but the shifters' input gates. With
  50 fF on each control net (as an ideal capacitor) the run went through.
  rg_top now carries the control routes from the logic, about 50 fF each, as
  it carries the gated clock's route.

With both, ``signoff sim signoff/raven_gauge.toml accuracy --corner tt``
ran the nominal and all ten mismatch samples to their figures
(accuracy_typ -1.129 fF, accuracy_mismatch -5.639 to -0.225 fF).

The hold bench stands in for the ramp with a staircase. It stepped 2 ns
after the rising clock edge, where the ramp stepped before its step moved to
the comparator's offset-storage half, and it now steps 2.5 ns after the
falling edge. A 2 us run of the changed
deck showed each step between 0.45 and 0.55 of a cycle after the rising
edge. The whole 256 us run with it gave +1.176 mV on commit f4b2079 and
+1.254 mV on commit d8fda50 (C-to-V reset opened at ARM 6), each in a
``.ci/run`` on a fresh clone.

Held Z level set by the C-to-V's release transient
--------------------------------------------------

Fast-test stored N0 = 2 at mismatch seed 3 (tt and ss_cold) and 9 or 10 at
seed 2, and the held Z level of the 30 accuracy samples spread from 0.387
to 0.492 V (CI run of commit 2d5d0d6), a standard deviation of 36 mV at tt.
The spread follows the seed, not the corner, so it is mismatch. The
accuracy waveforms of that run (v1, SENSE and VHOLD are saved) show where it
comes from. When the C-to-V reset opens (ARM 13), SENSE steps by -1.7 mV at
tt, +1.2 mV at seed 2 and -5.6 mV at seed 3, with the sample's mismatch,
and v1 recovers with a time constant of about 150 ns, the C-to-V loop's
feedback factor Cf1 over the whole SENSE capacitance. Cf2 opened one cycle
later (ARM 14), while v1 was still 2, 7 and 14 mV from its settled level,
and the gain stage took what remained of the recovery, times four, as if it
were charge: VHOLD ended 4 mV below, 43 mV above and 62 mV below its reset
level, most of it in the cycles between Cf2 opening and the plates' step.
Every phase carries the same error, so it cancels in the ratio, but it moves
N0 in both modes.

Fix. The C-to-V reset now opens at ARM 6, eight cycles (about seven time
constants) before Cf2 opens at ARM 14. The sequencer's ``RST1_OPEN``, the
bench-driven sequence of the accuracy deck, the hold bench and the logic
testbench's sequence table changed with it. The C-to-V reset stays closed
from HOLD 1 through RAMP into ARM, so it still has at least six cycles to
settle Cf1 in the first phase.

Runs on the changed sequence (``python3 scripts/unit_sim.py
benches/accuracy.sp --corner tt --seed S --param cx=6p`` for the held
levels, ``python3 scripts/unit_sim.py benches/fasttest.sp --corner C --seed
S --param cx=6p --option method=gear`` for fast-test):

============================== ================== ==================
Figure                         C-to-V open ARM 13 C-to-V open ARM 6
============================== ================== ==================
held Z level, tt seed 2 (V)    0.4673             0.4317
held Z level, tt seed 3 (V)    0.3610             0.4302
cx_error_fF, tt seed 2         -6.40              -0.78
cx_error_fF, tt seed 3         -2.67              -1.91
============================== ================== ==================

Fast-test N0 at 6.0 pF and mismatch seeds 1, 2 and 3:

======== ================== ==================
Corner   C-to-V open ARM 13 C-to-V open ARM 6
======== ================== ==================
tt       5, 9, 2            7, 7, 7
ss_cold  4, 7, 2            6, 6, 6
ff_hot   5, 9, 4            7, 8, 7
======== ================== ==================

The first column is the circuit of commit 731f1f7, the second the same
circuit with the C-to-V reset opened at ARM 6; cx_error_fF of the second
stayed within -7.8 and +5.9. ``signoff sim signoff/raven_gauge.toml
fasttest --corner tt`` on the changed sequence stored N0 = 7, Nr = 80 and
Nx = 32 and 80 (cx_error_fF +12.09 and -1.87).

Over the ten mismatch seeds of ``signoff sim signoff/raven_gauge.toml
accuracy --corner C`` (the deck as it now stands) the held Z level spans
0.4274 to 0.4342 V at tt, 0.4522 to 0.4590 V at ss_cold and 0.4174 to
0.4231 V at ff_hot, and accuracy_mismatch is -3.135 fF worst, against
-6.944 fF with the reset opened at ARM 13. In the CI run of commit d8fda50
the whole conversion at tt stored N0 = 113, Nr = 1331 and Nx = 522
(cx_error_fF +2.09), and fast-test N0 = 7, 6 and 8 at tt, ss_cold and
ff_hot. In the conversion the held levels moved the other way from the
accuracy deck's: Z, R and X each lay 9 to 11 mV higher than on commit
f4b2079 (0.4569, 1.6130 and 0.8447 V half a microsecond after each hold
edge, from the saved waveforms of the two CI runs), and VHOLD rose 6 mV in
the cycle after Cf2 opened, where it fell 4 mV before. At tt nominal the
accuracy deck's Z fell 16 mV. The shift is common to the three phases within
1.3 mV and cancels in the ratio; its cause (the conversion's Z phase starts
2 us after power-up, the accuracy deck's after a whole settling phase) is not
traced. ``make stress`` at ff_hot on the changed sequence found every
thick-oxide device within 3.7 V (worst 3.696 V); in that run the comparator
did not trip, so rg_lslv's latch did not switch.

Accuracy run stopped at a clock edge
------------------------------------

With the C-to-V reset opened at ARM 6, ``.ci/run`` on a fresh clone of
commit d8fda50 ended SIGNOFF FAIL: the accuracy run of mismatch sample 6 at
tt stopped with 'timestep too small' at 4.313 us, 0.6 ns into the bench
clock's falling edge (the first in RAMP of the settling phase), naming
xtop.absent. Every other run of that CI run gave its figure. Rerun from its
run folder with every node saved, the stop came at the same instant; no node
moved but the bench's clock buffer, and xtop.absent stood at 0.9 mV. With
ngspice's sparse solver in place of KLU it stopped at the same instant,
naming xtop.ib_ramp, and with itl4 40 it stopped as before: Newton fails to
converge at a node that does not move even as the step shrinks. That points
at the convergence test rather than at the circuit's waveform; the cause
inside the solver is not found. Runs of the same folder to 4.32 us:

================================== ==============
Change                             Result
================================== ==============
none                               stopped
sparse solver (no KLU)             stopped
itl4 40                            stopped
rshunt 1e15 ohm                    stopped
reltol 1e-4                        ran through
trtol 1                            ran through
largest step 1 ns                  ran through
trapezoidal integration            ran through
rshunt 1e13 ohm                    ran through
vntol 10 uV                        ran through
abstol 10 pA                       ran through
================================== ==============

The accuracy deck now sets a current tolerance of 10 pA. Against a reltol
1e-4 run at tt (nominal), the held levels moved by at most 0.05 mV with it,
and cx_error_fF by 0.003 fF. The decks that judge droop (hold) and the other
whole-circuit decks keep ngspice's 1 pA; they ran through in that CI run.

The same CI run took 50 minutes and 201.7 CPU-minutes (user) plus 0.9
(sys) on 8 cores, above the 200 allowed, with the stopped run counted at its
25 s. Of that, ngspice took about 198 minutes: accuracy 62 (31 runs), hold
45, conversion 50, fast-test 28 and the comparator bench 13. The accuracy
deck's 2 ns largest step forces 62 of its 120 points a cycle in the cycles
where nothing switches. The deck now runs at 4 ns:

========================================= ======= ======= ======= ========== ==========
tt, nominal, abstol 10 pA                 Z (V)   R (V)   X (V)   cx_error   iterations
========================================= ======= ======= ======= ========== ==========
reference: reltol 1e-4, 2 ns, abstol 1 pA 0.42841 1.58765 0.81454 -1.972 fF  134,451
reltol 1e-4, 2 ns                         0.42845 1.58760 0.81455 -1.969 fF  133,448
reltol 1e-3, 2 ns (before)                0.42902 1.58800 0.81506 -1.966 fF  81,279
reltol 1e-3, 3 ns                         0.42893 1.58803 0.81500 -1.986 fF  74,885
reltol 1e-3, 4 ns (now)                   0.42869 1.58804 0.81485 -1.972 fF  70,912
reltol 1e-3, 5 ns                         0.42871 1.58803 0.81487 -1.960 fF  70,823
========================================= ======= ======= ======= ========== ==========

The 0.1 mV that the solver settings were first held to is missed on this
circuit by the 2 ns setting as well (0.35 to 0.61 mV above the reference);
the error is the same in Z, R and X within 0.26 mV and leaves cx_error_fF
within 0.01 fF of the reference. At 4 ns the held levels lie 0.28 to
0.39 mV above the reference: closer than at 2 ns in Z and X, 0.03 mV
further in R, and cx_error_fF equals the reference's. So 4 ns is taken for
the accuracy deck. The hold, conversion and fast-test decks were not
compared at 4 ns and keep 2 ns.

Planted fault on the C-to-V Miller capacitor
--------------------------------------------

A first planted fault halved the C-to-V op-amp's Miller capacitor (1 pF in place of 2 pF). It was not caught, because the C-to-V loop keeps 76.0 degrees at ff_hot, 76.1 at tt and 77.6 at ss_cold with half the capacitor, well above the 55 degree limit (`signoff sim signoff/raven_gauge.toml stab_ctov --corner tt,ss_cold,ff_hot` on a patched copy). The planted fault is now a slipped decimal point, 0.2 pF in place of 2 pF, which gives 38.6 to 43.4 degrees over the three corners in the same bench and fails phase_margin_ctov.

VDDD into an unpowered VDDA
---------------------------

The rail-order bench (`python3 scripts/unit_sim.py benches/unit/rail_order.sp --corner C`) holds one rail absent. With VDDD absent every shifter output that drives a switch gate stays below 0.17 mV and every complementary output within 5 mV of VDDA at tt, ss_cold and ff_hot, and the host references carry at most 29 nA (ff_hot) with VDDA absent. VDDD itself feeds the unpowered rail: with VDDA held at ground it sources 28.9 uA at tt, 1.8 uA at ss_cold and 67.7 uA at ff_hot, and a VDDA left with 1 Mohm to ground rises to 0.51 V at tt and 0.78 V at ff_hot. The path has not been traced. The likely one is each shifter's pull-down, whose gate sits on VDDD, acting as a source follower from its VDDD inverter into the output node, and from there the pull-up PMOS drain junction into the VDDA well. Until it is mended, bring VDDA up no later than VDDD.

Extracted core in the whole-circuit benches
-------------------------------------------

Magic extracts every finger of a drawn transistor as a device of its own. The first drawn core, with the op-amp fingers of the schematic (2 um wide, up to 48 a device), gave 235 MOS devices in place of the schematic's 32, and the hold bench at ff_hot on that netlist had not finished after 55 minutes on one thread, against 40 minutes on the schematic. The op-amp fingers are now 5 to 10 um wide (the HV models are fitted up to 10 um a finger), which leaves 90 extracted devices, and the whole-circuit benches read Magic's netlist with each device's parallel fingers joined into one instance (``scripts/join_fingers.py``, run by ``make extract``). The joined instance carries the summed width and the junction areas and perimeters that Magic gives each net, with ng the finger count, so the kit's model sees the same device. Capacitors and couplings are left as Magic wrote them.

The accuracy bench at tt, three runs started together on the same commit (15b571a), one thread each:

============================== =========== ============ ============= =========== ===========
Netlist of rg_core             cx_error_fF Time points  Newton iter.  Load time   Wall time
============================== =========== ============ ============= =========== ===========
schematic (``--schematic``)    -1.613      14,373       71,095        91.6 s      104.6 s
Magic's extraction             -3.271      14,307       70,546        119.0 s     137.1 s
Magic's, fingers joined        -3.263      14,328       70,670        93.3 s      107.4 s
============================== =========== ============ ============= =========== ===========

Extraction leaves the points a cycle as they were (89.5 against 89.8). With the fingers joined it adds 2.5 % to the cost of a Newton iteration, against 31 % with one device a finger. The joined netlist gives the held levels of Magic's within 0.1 mV and cx_error within 0.01 fF.

These three runs shared the machine with other runs, and the machine's speed moves with its load. Run alone, one after the other on commit 37ee4b1, the same bench took 1.452 ms a Newton iteration on the schematic core and 1.624 ms on the joined extraction, so the extracted core costs about 12 % more an iteration. The CI run of commit 348c02f took 62.0 minutes and 226.3 CPU-minutes, and its whole conversion at tt stopped at its 60-minute time-out. In that run every bench took 36 to 74 % longer an iteration than in the CI run of 4b9c932, and the accuracy bench of commit 4b9c932, run alone right after it, took 1.798 ms an iteration against 1.126 ms in its own CI run. Most of that rise is the machine's.

Ramp op-amp margin at the cold 3.6 V crossings
----------------------------------------------

``make crossings`` found 54.4 degrees in stab_ramp at sf_cold (reset, the
unit off the summing node) and 56.8 degrees at fs_cold, against the 55
degrees of phase_margin_ramp. At -40 C and 3.6 V the fast PMOS input pair
raises the op-amp's gain-bandwidth, and the nulling zero of the 20 kohm
resistor lifted the reset crossover to 22 MHz. A smaller resistor puts the
zero higher and brings the crossover down (20 MHz at 18 kohm). A 1 pF Miller
capacitor gave 57.8 degrees at sf_cold, but it would slow the fast-test step,
so it was not taken.

Fix. rg_ota_ramp takes 18 kohm. Worst margin of stab_ramp
(``python3 scripts/unit_sim.py benches/stab_ramp.sp --corner C --option
method=gear --option reltol=1e-4``), in degrees:

=========== ======== ========
Corner      20 kohm  18 kohm
=========== ======== ========
tt          64.0     63.3
ss_cold     65.2     64.1
ff_hot      62.5     61.6
ss_cold_bcs 59.6     58.7
sf_cold     54.4     60.4
fs_cold     56.8     60.9
ff_hot_low  63.3     62.1
=========== ======== ========

The worst of the seven is 57.2 degrees at 16 kohm and 55.3 at 14 kohm, both
at ss_cold_bcs, so 18 kohm gives the best worst case of the values tried. With it ``benches/unit/ramp_fast.sp`` gives a
residual spread of 0.21, 0.28 and 0.11 mV at tt, ss_cold and ff_hot and 0.11
to 0.18 mV at the crossings, inside the 1.5 mV that the ratio needs, and a
mean residual of 0.68, 3.34 and 0.36 mV (0.91, 3.84 and 0.60 mV before). The
whole-circuit benches were not run again with this change.

Clock gaps at the cold 3.6 V crossings
--------------------------------------

``make crossings`` found the gap from a delayed phase falling to the
opposite phase rising at 0.85 ns at sf_cold and 1.00 ns at fs_cold (0.997
and 1.003 ns), below the 1 ns that rg_clkgen's budget asks. Each gap is still
longer than the opening phase's own fall (0.27 to 0.49 ns), so the switches
of the two phases do not overlap.

The gap is one NOR rise: once p1d falls, p2 rises through its two-PMOS stack
into the ramp switches' 0.25 pF. With fast PMOS at -40 C and 3.6 V that rise
is at its shortest. The same rise ends the chain that sets the last edge at
ss_cold (3.89 ns, of which 1.50 ns is the gap and 2.39 ns comes before it).
From ss_cold to sf_cold the rise changes 1.77 times, while a 1 ns gap at
sf_cold and a 4 ns last edge at ss_cold leave room for 1.61 times. Attempts
with ``benches/unit/clkgen_phases.sp``, each changed in a copy:

- p1 and p2 NOR pull-ups of 3.5 um (from 4.7 um): 1.09 ns at sf_cold, and the
  last edge 4.29 ns at ss_cold;
- the clock shifter at wp 2 um (from 1 um) with those pull-ups at 3.9 um:
  0.99 ns at sf_cold and 3.92 ns at ss_cold;
- the clock shifter at 2 um with pull-ups of 3.8 um: gaps of 1.013 ns and
  more, and the last edge at 3.955 ns and less, at tt, ss_cold, ff_hot and the
  four crossings.

The last one meets both figures by 13 and 45 ps. It changes the clock
shifter in rg_top and in five testbenches and was not run through the
stress deck or a whole circuit, so it is not taken. This stays open.

Trip dip in the decision-path testbench
---------------------------------------

At sf_cold and fs_cold ``benches/unit/decision_path.sp`` found 3.73 V across
devices of rg_comp. trip dipped 0.13 V below ground at the set edge, so the
trip-side PMOS of the set-reset latch saw 3.73 V from gate to source. In
that testbench trip drove nothing, while in rg_top it drives rg_lslv and its
wire. With rg_lslv and 50 fF on its output, as in rg_top, trip dips 0.09 V
and the worst device voltage is 3.691 V at sf_cold and 3.697 V at fs_cold,
with every decision right (``python3 scripts/crossings.py --only
decision_path``). The testbench now carries that load. At fs_cold the margin
to 3.7 V is 3 mV.

Shifter testbench delays
------------------------

``benches/unit/lshv_loads.sp`` saved the shifter outputs but not the logic
inputs on which its delay measures trigger, so every delay measure failed and
the run ended with an error. The testbench now saves the inputs. At the four
crossings every shifter switches within 4.5 ns (worst 4.50 ns, DRV's
complement rising at sf_cold), inside the 10 ns of rg_lshv's budget.

Negative values in ngspice's compose
------------------------------------

The first rail-order bench printed 32.9 nA at tt as the largest reference current, where the largest is 14.6 nA. ``compose NAME values $&a $&b`` reads a negative value as a subtraction from the one before it, and every reference current was negative, so the list collapsed to the sum of their sizes. Each value is now in brackets, and the deck stops when the list is short, because with brackets an unset measure makes compose fail instead of dropping out. The stability decks compose phase margins, which are positive in a working loop. A negative margin would shorten their list, and their guard then stops the run with no figure, so the row fails, although its message blames a loop that never crossed 0 dB.
