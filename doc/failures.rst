Design failures
===============

Each entry gives what was seen, the cause and the fix. The runs are schematic simulations
in ngspice with the kit's models.

Systematic offset from the drive branch
---------------------------------------

The first complete buffer settled 4.3 mV above its input at tt with either pair selected
(static_error, tt), and the offset bench gave a mean near 4.5 mV. The drive branch sank
10.37 uA from node B while its source delivered 10.00 uA into node A. The source was set by
PBIAS and the sink by NBIAS, and the two lines differ by about 1 % after the bias mirrors.
The selected stage had to supply the 0.37 uA difference, which at a pair gm of 87 uS reads
as 4.3 mV of input offset.

The sink now copies a replica of the source. A second PBIAS source with the same PCAS
cascode feeds a wide-swing NMOS mirror whose output is the sink, so both sides see the
same line and the same drain voltages. The operating point at tt then settles within
0.01 mV of the input.

Operating point lost under mismatch
-----------------------------------

Five of the fifty offset samples at -20 C ended with "Transient op failed, timestep too
small". The Newton iteration, gmin stepping and source stepping all failed, and the
transient fallback collapsed. The same deck with ``method=gear`` and ``reltol=1e-4``
converges, so both options are set for every bench in the sign-off configuration.

Loop left open in the stability bench
-------------------------------------

At ff_cold the stability bench gave a loop gain of 3e-10 at 100 Hz for the point at
VIN = 0.2 V, so no phase margin could be read. The operating point of the buffer failed
Newton, gmin stepping and source stepping, and ngspice fell back to a transient op. The
1 GH inductor that closes the loop in DC carries no current change during that transient,
so the loop stayed open and VOUT sat at 3.56 V. Each block converges alone. The bench
with four buffers in one netlist, and the buffer with its detector, stages and output
stage together, did not.

The bench now solves its four points one after another with one buffer, and the sign-off
configuration sets ``rshunt=1e12``, 1 TOhm from every node to ground. Source stepping then
converges at every corner. The shunt draws 1 pA per volt of node voltage, which adds to
the power-down current on the pessimistic side (14.6 nA at ff_hot instead of 13.6 nA).
Two transients still start from the fallback (static_error at ff_cold and one offset
sample). Both benches settle for microseconds before they measure.
