Design review
=============

The plan was reviewed before any design work. The table keeps each finding with its failing case, its severity, the fix and the run that covers it. A run named as not built or not yet made has not been run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - C-to-V op-amp at feedback factor 1 in reset, gain op-amp with Cf2 shorted, 9 to 48 degrees
     - blocks phase margins
     - SENSE-to-VCM switch closes with the Cf1 reset, amplifier sized for each configuration
     - stab_ctov and stab_gain list every configuration; margins at three corners not yet recorded
   * - 2
     - 3.8 fC ramp step against HV switch charge and op-amp offset
     - blocks lsb_model
     - 38 fC step: Ci3 40 pF, Cs3 0.1 pF, VRSH - VRSL 0.38 V (rg_ramp)
     - model bench, not built yet
   * - 3
     - every normal-mode ramp ran to 2048 counts, 37 minutes
     - blocks conversion_typ
     - sequencer leaves RAMP one cycle after the trip
     - the conversion bench prints its time points and ``rusage all``: 2,504 s for the whole conversion at tt in the CI run of commit 2d5d0d6, 3,395 s in the signoff run of commit 3161042; in that of 731f1f7 it ran into its 60-minute limit; 2,995 s, 1.51 s a ramp cycle, in the CI run of commit d8fda50 (pending run-cost)
   * - 4
     - droop budget at typical Cf2, default gmin 1e-12 S
     - risks hold_droop_hot
     - 7.0 pA budget, gmin 1e-15 S in the hold bench
     - hold bench at ff_hot, 7.0 pF, held after X, gmin 1e-15 S: +1.254 mV over the 256 us ramp in the CI run of commit d8fda50 (0.204 mV of it the switch step at the ramp start); +1.174 mV in the signoff run of commit 731f1f7, whose staircase stepped after the rising clock edge
   * - 5
     - released Cs2 input plate leaks differently in each phase
     - blocks hold_droop_hot
     - NMOS T-switch at the gain summing node with its inner node on VG0 (rg_core)
     - the CI run of commit d8fda50: +1.254 mV, 3.7 pA into the summing node as the bench reckons it
   * - 6
     - fast-test ramp stopped at count 127, OVF never in fast-test
     - risks conversion_fast
     - 129 fast cycles, OVF in either mode (rg_sequencer)
     - logic testbench in Icarus (tests/test_logic.py)
   * - 7
     - one code port, so no bench could form Cx
     - risks conversion rows
     - three result registers, SEL read select, stored results shown to the bench
     - conversion bench reads N0, Nr and Nx from the stored results
   * - 8
     - simulated Cr and Coff undefined, perimeter term ignored
     - blocks accuracy rows
     - unit drawn 12.855 um square, 0.250 pF at tt with its perimeter; Cr and Coff measured in each run
     - accuracy and conversion benches print cr_pf and coff_pf
   * - 9
     - release order, polarity, meaning of Z and HOLD order open
     - risks accuracy rows
     - sequence table states order and polarity, Z feeds each step switch its rest level
     - logic testbench checks edge cycles; accuracy bench uses the same order
   * - 10
     - ramp bow of 15.8 counts at 70 dB
     - costs margin
     - 0.38 V step reference
     - bow of the normal ramp from the saved conversion waveforms (``python3 scripts/ramp_bow.py``): 0.05 steps over the 1,333-cycle R ramp (0.35 to 1.62 V) at tt in the CI run of commit 4b9c932, 0.03 steps at ss_cold (``signoff sim`` of the conversion at ss_cold, commit 4b9c932); the model bench is not built yet
   * - 11
     - gain op-amp output range narrower than VHOLD range
     - risks conversion_fast
     - 70 dB over 0.35 to 2.3 V
     - fasttest at ff_hot with 7 pF: +9.14 fF (Nx 122 fast counts, about 1,965 normal counts) in the CI run of commit 4b9c932 on the schematic; +18.64 fF (Nx 121 fast counts) on the extracted core in the CI run of commit 348c02f
   * - 12
     - comparator offset depends on input level
     - costs margin
     - complementary preamplifier, offset change under 1 mV
     - comp_offset bench, 10 seeds at each corner (``signoff sim signoff/raven_gauge.toml comp_offset --corner C``, commit 110222e): 0.500 mV worst at tt, 0.531 mV at ss_cold, 0.469 mV at ff_hot; at the four crossings, 10 seeds each outside ``make crossings``, 0.875 mV worst at fs_cold
   * - 13
     - skew between EXC and Coff edges saturates the op-amps
     - costs settling
     - both plates driven by matched switches from one control
     - saved waveforms of the accuracy runs in the CI run of commit 4b9c932 at tt, ss_cold (sample 1) and ff_hot (sample 1): after power-up the C-to-V output stays within 0.71 to 1.28 V and SENSE within 0.85 to 1.14 V, so neither op-amp output saturates; accuracy_mismatch met at every corner
   * - 14
     - 0.3 mV noise budget does not close
     - costs margin
     - budget about 1 mV, an estimate from .noise
     - datasheet noise estimate, not built yet
   * - 15
     - reset closing with the hold release dumps Cf1 charge
     - blocks accuracy rows
     - hold at HOLD cycle 0, reset at cycle 1
     - logic testbench; swapped-order run not yet made
   * - 16
     - plain HV level shifter takes 87 ns at sf, -40 C, 3.6 V, 1.08 V
     - blocks the conversion at a crossing
     - rg_lshv switches within 10 ns there
     - ``make crossings``: every shifter of ``benches/unit/lshv_loads.sp`` switches within 4.50 ns at sf_cold and 3.11 ns at fs_cold (worst of the four crossings 4.50 ns)
   * - 17
     - open sensor trips at the first decision with no flag
     - risks silent wrong results
     - UNDER and OVF per phase
     - logic testbench; fast-test run with Cx = 0 not yet made
   * - 18
     - ramp op-amp in fast-test drives about 1.65 pF
     - blocks phase_margin_ramp
     - fast-test configuration in stab_ramp
     - stab_ramp
   * - 19
     - kit dantenna leaks 0.5 nA on the held node
     - blocks hold_droop_hot after layout
     - no antenna diode or PMOS on held or integrating nets
     - hold bench at ff_hot: +1.254 mV on the schematic (CI run of commit 4b9c932), +1.681 mV on the extracted core (CI run of commit 348c02f); +0.855 mV at the crossing ff_hot_low on the schematic (``make crossings``)
   * - 20
     - 3.6 V across thick-oxide gates rated 3.3 V
     - reliability
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) on full-swing devices
     - ``make stress`` at ff_hot, 3.6 V: every thick-oxide device within 3.7 V, worst 3.696 V; 1.59 V on rg_lslv's 1.2 V PMOS (pending stress-thin-oxide); the conversion bench does not print them
   * - 21
     - trip entering the logic with no stated timing
     - risks every code
     - two-flop synchroniser, SR latch cleared in ARM
     - logic testbench with trips near the clock edge
   * - 22
     - top code range never meets slow transistors at -40 C, 2.7 V
     - risks conversion at a crossing
     - crossing runs outside CI
     - ``make crossings`` at ss_cold_bcs: accuracy -0.997 fF, fast-test ramp residual spread 0.18 mV over 0.35 to 2.3 V, every phase margin met; the normal-mode conversion at ss_cold (``signoff sim``, commit 4b9c932) gives Nr 1326 of the counter's 2047
   * - 23
     - START while busy, unsynchronised inputs, FAST changing
     - risks every code
     - inputs synchronised, START ignored while busy, FAST latched
     - logic testbench
   * - 24
     - random shifter outputs with VDDD absent, reference back-powering VDDA
     - risks the host references
     - rg_lshv output defined without VDDD, NMOS-only switches on reference nets
     - ``benches/unit/rail_order.sp`` at tt, ss_cold and ff_hot: with VDDD absent every switch gate stays below 0.17 mV; with VDDA absent the references carry at most 29 nA, but VDDD feeds up to 67.7 uA into a grounded VDDA (pending vddd-backfeed)
   * - 25
     - run time of the hold bench and the model
     - risks time-outs
     - early exit, held hold bench, short model runs
     - each bench prints its time points and ``rusage all``; in the CI run of commit d8fda50 the hold bench took 2,681 s at 197 points a held cycle (pending run-cost); the model is not built
   * - 26
     - trip at the last count lost to the latency
     - risks conversion_fast
     - RAMP runs to the last count plus the latency
     - logic testbench
   * - 27
     - noise 0.8 to 1.3 mV rms a phase
     - costs resolution
     - budget about 1 mV, estimate from .noise
     - datasheet, not built yet
   * - 28
     - extracted coupling from drive nets into summing nodes
     - risks accuracy after layout
     - at most 2 fF, printed after extraction
     - coupling_fF of ``signoff/core.toml``: 1.654 fF, po into SENSE, on Magic's extraction of the drawn core

Review of the first cut
-----------------------

The first cut was read again once it had landed. Each case below was found by a run, and the fix and the run that shows it follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - every whole-circuit bench stalled at 443 ns of power-up, where the sensor's dantenna steps its reverse current by 37 pA
     - blocks every whole-circuit row
     - the sensor's ESD junctions are drains of off HV MOS devices (the dpantenna also stopped a conversion, see the design notes)
     - the accuracy deck ran all 31 runs past power-up in the CI run; the later 'timestep too small' stops of the conversion, one fast-test run and the hold bench were Newton iterates that reached 1e10 V, where the kit's model returns NaN, fixed with a charge tolerance of 1e-15 C (design notes); the fast-test run at ss_cold, 7.0 pF, then reached DONE (``signoff sim signoff/raven_gauge.toml fasttest --corner ss_cold --at cx=7e-12``); the hold bench at ff_hot then stopped at 13.875 us at its 50 ns step and, at the accepted 2 ns step, ran whole outside CI in 132 minutes (design notes)
   * - 30
     - 20 us of the accuracy deck took 1,411 s
     - blocks conversion_typ and CI time
     - shared fast-test switches, one VDDD-absent detector, single-output shifters, ramp phases stopped outside RAMP, accepted solver settings, KLU; still open: a whole conversion takes 139 minutes on one thread (cx_error +3.32 fF, outside CI), set by the gate edges in series after each clock edge
     - every whole-circuit bench prints ``rusage all``, points and points a cycle; figures in the design notes and the README
   * - 31
     - the stability benches copied the compensation and rebuilt the network
     - the phase-margin rows could not move
     - wrappers ``rg_ota_ctov``, ``rg_ota_gain``, ``rg_ota_ramp`` and switch groups shared by product and benches
     - halving the C-to-V Miller capacitor in a copy moved phase_margin_ctov from 85.9 to 76.1 degrees at tt
   * - 32
     - comparator offset moved with input level by up to 8.2 mV
     - risks accuracy_mismatch and error_model
     - offset stored on two 0.1 pF input capacitors at every decision, with the preamplifier always at one level
     - project row comp_offset_change, 10 seeds at each corner
   * - 33
     - rg_lshv drew 0.69 uA each, rg_clkgen left 1.34 ns of gap at ff_hot
     - costs current and switch-order margin
     - one shared detector; feedback inverter into 120 fF
     - ``benches/unit/clkgen_phases.sp``: gaps of 3.22 to 3.26 ns at ff_hot, 3.36 to 3.39 ns at tt and 4.33 to 4.37 ns at ss_cold, with the slow delay as a minimum inverter into 80 fF
   * - 34
     - fast-test Z phase stored N0 = 1 at tt
     - risks UNDER in fast-test
     - the cause was the ramp op-amp still settling from the sixteen-unit step at the decision (VRAMP 25 mV above its settled value); the unit now steps the ramp in the comparator's offset-storage half, a whole cycle before the decision that reads it
     - ``signoff sim signoff/raven_gauge.toml fasttest`` at tt, ss_cold and ff_hot: N0 = 6, 6 and 7; see finding 37
   * - 35
     - the conversion deck stopped at 320 us
     - risks every case above 6.7 pF and OVF
     - stop time from the longest conversion, 3 x 2085 cycles after START, with ``stop when`` DONE
     - ``benches/conversion.sp``; a normal-mode conversion at 7.0 pF ran to DONE outside CI, from the run folder of the conversion bench of commit 731f1f7 with cx at 7.0 pF and no time limit: N0 101, Nr 1319, Nx 1322, no OVF or UNDER, cx_error_fF +1.83, 131.2 uA, 2,754 ramp cycles at 197 points each, 4,725 s (through ``signoff sim`` it runs into the bench's 60-minute limit)

Review of the converting circuit and of the second revision
-----------------------------------------------------------

The converting circuit was read again, and the second revision of the clock
and decision path was reviewed once against the whole plan. Each finding is
carried here with the run that covers it in this circuit. Figures named
"unit bench" come from ``python3 scripts/unit_sim.py DECK --corner C``;
figures named by a sign-off bench come from ``signoff sim
signoff/raven_gauge.toml BENCH --corner C`` or from the CI run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 36
     - a comparator stopped outside RAMP restarts into a false decision: with its latch clock high the last decision survives to the next ramp, with its plates floating the first offset storage starts far from vb
     - blocks conversion_fast and conversion_typ
     - the clock is gated in the 1.2 V domain and rg_clkgen stops with p1 and p1d high and lat low: latch in reset, plates reset to vb, the inp capacitor on inn, bias on; the first rising edge releases it into its amplify half, and the counter starts at the first decision after the release (the sequencer's trip latency is 3)
     - ``benches/unit/decision_path.sp`` at tt, ss_cold and ff_hot: the plate sits within 0.003 mV of vb after 0.7 us stopped with the held input moved by 1 V, and every decision after the restart is right; the logic testbench case "counter start" (trips at the first, second and 129th decision give code 0 with UNDER, 1 and 128); in the CI run of commit 2dabd15 no run set UNDER, fast-test stored N0 = 4, 2 and 6 at tt, ss_cold and ff_hot, and the normal conversion at tt N0 = 100
   * - 37
     - the fast-test target "settled to a tenth of a normal step" needs about 138 ns of settling and cost 60 degrees of ramp margin in the one recorded attempt
     - risks phase_margin_ramp
     - the target is the one the ratio needs: the residual at the decision the same within 1.5 mV over 0.35 to 2.3 V; a 2 pF summing-node capacitor takes the kick of the sixteen-unit step, the second stage runs at 64 units, and the ramp steps in the comparator's offset-storage half
     - ``benches/unit/ramp_fast.sp`` (bench-pulse phases): the residual at the decision spreads 0.23, 0.30 and 0.12 mV over 0.35 to 2.3 V at tt, ss_cold and ff_hot, around 0.91, 3.84 and 0.60 mV; stab_ramp 64.0 degrees at tt; fast-test N0 = 6, 6 and 7 at the three corners; at mismatch seeds 1 to 3 N0 first ranged from 2 to 10 with the spread of the held Z level, and after finding 44 it is 7, 7, 7 at tt, 6, 6, 6 at ss_cold and 7, 8, 7 at ff_hot
   * - 38
     - the budgets of 250 points a ramp cycle and 300 devices gave a 52-minute conversion
     - risks conversion_typ and supply_current_typ
     - the budget is seconds a ramp cycle, printed by the conversion deck with its points a ramp cycle and device count
     - the conversion deck prints ``psp_devices``, ``ramp_cycles``, ``points_a_ramp_cycle`` (points while RSTR is low) and ``rusage all``; 307 PSP MOS; in the CI run of commit daca0a6 the whole conversion at tt took 2,504 s, 192 points a ramp cycle and 1.29 s a ramp cycle with the cycles outside RAMP counted in
   * - 39
     - the CI table summed past its own budget, and the hold bench clocked the comparator in all its 2,100 cycles
     - risks every row
     - the clock is gated in the 1.2 V domain (kit cell sg13g2_lgcp_1), in the product, the accuracy sequence and the hold bench; the hold deck has its own budget of 120 points a held cycle
     - accuracy: 111 to 120 points a cycle against 338 to 343 before; hold at ff_hot: 195 points a held cycle, over its 120 (pending run-cost); ``time .ci/run`` on commit daca0a6: 172 CPU-minutes
   * - 40
     - CI took 103 minutes and 570 CPU-minutes on 8 cores and cannot finish on 2 cores
     - blocks every landing on a smaller machine
     - the second revision and the budgets; the long benches listed first
     - ``time .ci/run`` on a fresh clone of commit daca0a6: 41 minutes and 172 CPU-minutes on 8 cores; every whole-circuit row ran to its figure
   * - 41
     - ``make stress`` at ff_hot, 3.6 V found 4.12 V and 4.16 V on the first-cut comparator and shifter detector
     - reliability
     - both went with the revised comparator and shifters; the revised comparator's own overshoots went with cascodes on its input devices, an inverter set-reset latch and the smallest latch reset devices, and those of the faster clock generator and the parked fast-test nodes with the clock input at the output end of three phase NORs, stack-node keepers and wider parking switches
     - ``make stress`` at ff_hot: every device within 3.7 V, worst 3.696 V (before: 4.001 V gate-drain on rg_comp's xmin_p, 3.897 V across xmqb_pb); the thin-oxide PMOS of rg_lslv see 1.61 V at VDDD 1.32 V, for which no limit is set (pending stress-thin-oxide); design notes, overstress
   * - 42
     - the held output droops 1.592 mV of the 2 mV on the schematic, and extraction adds junctions and coupling
     - risks hold_droop_hot after layout
     - layout keeps PMOS and diodes off the held net; the droop printed before and after extraction
     - hold bench at ff_hot: +1.254 mV on the schematic (CI run of commit 4b9c932), +1.681 mV on the extracted core (CI run of commit 348c02f); only NMOS switches touch s2 and vhold in the drawn core
   * - 43
     - the whole-circuit decks set a charge tolerance of 1e-15 C against 'timestep too small' stops, at 1.75 times the points
     - costs run time in every whole-circuit bench
     - the stops came from the first cut's RC-slowed delay stages; the revised decks run at ngspice's default and agree with a reltol 1e-4 reference
     - design notes, default charge tolerance: the cases traced and the reference comparison
   * - 44
     - the held Z level spread from 0.387 to 0.492 V over the accuracy samples (36 mV standard deviation at tt), and fast-test N0 from 2 to 10 over mismatch seeds 1 to 3; found by a run of this circuit, not in the plan
     - risks UNDER in fast-test and N0 inside 60 to 140 in normal mode
     - the plan opens the C-to-V reset at ARM 13 and Cf2 at ARM 14, one cycle apart, while the C-to-V recovers from its release with a time constant of about 150 ns and an offset-dependent step; the C-to-V reset now opens at ARM 6, eight cycles before Cf2
     - accuracy deck at tt, seeds 2 and 3: held Z level 0.4673 and 0.3610 V before, 0.4317 and 0.4302 V after; fast-test N0 at seeds 1 to 3 within 6 to 8 at the three corners; the logic testbench's sequence table; design notes, held Z level set by the C-to-V's release transient

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Status
   * - The 6 pF code fell below zero at wcs because the 0.25 pF unit simulated 2 fF high
     - The unit is now a 12.855 um square, 249.9 fF at tt and 274.7 fF at wcs (a 1 kHz AC run of one unit at tt, ss_cold and ff_hot). In the CI run of the fast-test bench at ss_cold (cap wcs), Cr and Coff simulated 1.6479 and 6.0425 pF, and the 6.0 pF sensor stored N0 9, Nr 86 and Nx 7 fast counts without UNDER, within 0.35 fF. A normal-mode conversion at ss_cold, which gives M and N0 in normal counts, has not been run.
   * - The start-up row could pass with the bias stuck at zero current
     - The start-up bench starts its operating point from a nodeset at the running state and prints no figure outside an absolute current band. With the start-up devices removed from a copy of rg_bias, ``signoff sim signoff/raven_gauge.toml startup --corner ss_cold`` gave ibias_pct of -4.4e-5 % after every supply ramp, so the row fails as it must.
   * - START was neither level nor edge
     - A synchronised rising edge of START begins a conversion and clears DONE, and DONE and the results hold until the next accepted edge. The logic testbench holds START high past DONE.

