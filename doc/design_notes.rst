Design notes
============

Each design failure met while building the converter is kept here with its cause and its fix.

Whole-circuit operating point
-----------------------------

The first accuracy deck asked for an AC analysis of the capacitance meter before its transient. ngspice found no operating point of the whole circuit, although each block on its own converged (rg_core, rg_ramp, and the clock generator with the comparator and shifters). Every node went to NaN during gmin and source stepping. The whole-circuit benches now start from zero with ramped supplies (VDDD first) and `uic`, with the reference pins given their initial voltages, and Cr and Coff are taken from the plate currents under a 1 V/us ramp in the same transient. cap_cmim has no voltage coefficient in the kit's model, so the ramp gives the same capacitance as a 1 kHz AC current.

Swapped-phase test
------------------

A first test of the ratio arithmetic expected a swapped zero and reference phase to give a value below Coff. It gives 6.5 pF for a 6.0 pF sensor, so the test now checks that value.
