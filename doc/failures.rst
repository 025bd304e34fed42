Design failures
===============

Each entry gives what was seen, the cause and the fix. Every figure comes from ngspice
with the kit's models, and each entry names its run and says whether it simulated the
schematic or the extracted layout. The runs of the chopped buffer that name no revision
were made on working revisions that revision 801551b took in whole; they are not in the
history on their own.

Systematic offset from the drive branch
---------------------------------------

The first complete buffer settled 4.3 mV above its input at tt with either pair selected
(static_error bench at tt, run with ``signoff sim``), and the offset bench gave a mean near
4.5 mV. An operating point of the static_error deck at tt showed the drive branch sinking
10.37 uA from node B while its source delivered 10.00 uA into node A. The source was set by
PBIAS and the sink by NBIAS, and the two lines differ by about 1 % after the bias mirrors.
The selected stage had to supply the 0.37 uA difference, which at a pair gm of 87 uS reads
as 4.3 mV of input offset.

The sink now copies a replica of the source. A second PBIAS source with the same PCAS
cascode feeds a wide-swing NMOS mirror whose output is the sink, so both sides see the
same line and the same drain voltages. The same operating point at tt then settled
within 0.01 mV of the input.

Operating point lost under mismatch
-----------------------------------

In a ``signoff run`` of the whole configuration, five of the fifty offset samples at
-20 C ended with "Transient op failed, timestep too
small". The Newton iteration, gmin stepping and source stepping all failed, and the
transient fallback collapsed. The same deck with ``method=gear`` and ``reltol=1e-4``
converges, so both options are set for every bench in the sign-off configuration.

Loop left open in the stability bench
-------------------------------------

In a ``signoff run`` of the whole configuration, the stability bench at ff_cold gave a
loop gain of 3e-10 at 100 Hz, so no phase margin could be read. The operating point of
the four buffers in the deck failed Newton, gmin stepping and source stepping, and ngspice
fell back to a transient op. The 1 GH inductor that closes the loop in DC carries no
current change during that transient, so the loop stayed open. Separate decks at ff_cold
traced the failure to the point at VIN = 0.2 V, where the open loop left VOUT at 3.56 V.
Each block converged alone there, and so did the buffer without its detector, but the
whole buffer did not.

The bench now solves its four points one after another with one buffer, and the sign-off
configuration sets ``rshunt=1e12``, 1 TOhm from every node to ground. Source stepping then
converges at every corner. The shunt draws 1 pA per volt of node voltage, which adds to
the power-down current on the pessimistic side (power_down bench at ff_hot, 14.6 nA in
the ``signoff run`` after the change against 13.6 nA before it). Two transients still start from the fallback (static_error at ff_cold and one offset
sample). Both benches settle for microseconds before they measure.

Cascodes out of saturation at the hot corners
---------------------------------------------

An operating-point scan of the buffer at VIN = 0.2 V, 1.3 V, 1.8 V and 2.8 V at every
corner (schematic, ngspice with the sign-off options, run by hand and not kept as a bench)
found the drive-branch cascodes (xsrccas into node A, xsinkcas from node B) and the PMOS
cascodes of both input stages in triode at ss_hot and ff_hot. At ff_hot and VIN = 1.8 V,
node A sits 0.71 V below VDD and node B 0.64 V above VSS. Each is one gate-source voltage
of the output device. The current sources at gm/ID near 4 need 0.41 V to 0.46 V of that,
so the cascodes keep 0.05 V to 0.07 V against 0.26 V to 0.29 V of saturation voltage.
The loop gain at 100 Hz in the stability bench of the clean-clone ``signoff run`` falls
from 83 dB at tt to 57 dB at ff_hot (NMOS stage, VIN = VDD/2 + 0.15 V). That gain loss is
what the 1.21 mV static error at ff_hot shows.

The headroom is now shared again. The PBIAS units and the sources on them are twice as
wide at the same length, the PMOS cascodes are wider, and PCAS sits closer to VDD. The
drive-branch sink and its replica are four times as wide and take a cascode bias of their
own (xcasdrivesrc, xcasdrive) in place of NCAS, which left the sink 0.6 V. MP and MN are
narrower so that their gate voltages leave more room at A and B, and the Miller capacitors
grew to keep the phase margin.

The regions bench (benches/regions.sp) prints vds - vdsat of every current source,
cascode and mirror at VIN = 0.2 V, GREF - 0.15 V, GREF + 0.15 V and VDD - 0.2 V. The table
gives its smallest margin at the five corners on the schematic, from ``signoff sim
signoff/akerail.toml regions stability --schematic``. The "after" column is the schematic
that is drawn, without the estimated wire loads. The "before" column ran the same bench on
the schematic of the previous sizing with its wire loads, with the two devices that did
not exist then left out of its list.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: smallest margin, devices under 50 mV
     - After: smallest margin, devices under 50 mV
   * - tt
     - -74.9 mV, 7
     - 72.1 mV, 0
   * - ss_cold
     - 45.8 mV, 1
     - 68.7 mV, 0
   * - ss_hot
     - -220.5 mV, 13
     - 87.2 mV, 0
   * - ff_cold
     - -39.3 mV, 3
     - 60.2 mV, 0
   * - ff_hot
     - -279.2 mV (xsinkcas at VIN = 3.4 V), 13
     - 57.7 mV (the PMOS stage's xcasp1 at VIN = 0.2 V), 0

The loop gain at 100 Hz after the change, from the stability bench in the same run, is
68.2 dB to 77.0 dB with the NMOS stage and 75.1 dB to 83.0 dB with the PMOS stage. The
NMOS stage at ss_hot (68.2 dB) stays under the 70 dB that was aimed at. It has no row.

Operating point lost in the static error and offset benches
-----------------------------------------------------------

After the change above, the static_error bench at ff_cold and one offset sample still
started from ngspice's transient fallback. The static error bench now sets node values for
the comparator and its outputs in the state that the input selects, and converges by
source stepping at all five corners (``signoff sim signoff/akerail.toml offset
static_error --schematic``, static error 0.02 mV to 0.19 mV, worst at ff_hot). In the same
run the offset deck, with such node values too, gave no operating point at all in 2 of
100 samples (sample 40 at -20 C and sample 30 at 125 C). Newton, gmin stepping, source
stepping and the transient fallback all failed.

The offset deck now ramps the supply from zero over 1 us and the reference current over
the next microsecond, so that its operating point is the trivial one at zero supply. Run
alone with supply and current ramped together, the failed sample 40 at -20 C gave 4.72 mV
and 0.74 mV, and sample 1 at -20 C gave -2.50295 mV for the NMOS pair both with and without
the ramp. That current ramp, which started with the supply, stalled one sample (sample 44 at -20 C, a time step too small on the
IBIAS pin), because the pin had no path until the bias switch conducted. With the current
delayed, all 100 samples converged in the rerun on the schematic (offset_n 5.19 mV at
-20 C and offset_p 4.48 mV at 125 C, mean plus 3 sigma of 50 samples).

Stability bench left open on the extracted buffer
-------------------------------------------------

The first ``signoff run signoff/akerail_top.toml`` gave a loop gain of 49.6 dB at 100 Hz
with the PMOS stage at ff_cold, against 83.0 dB on the schematic. The point at VIN = 0.2 V
had fallen back to a transient operating point, and the 1 GH inductor that closed the loop
in DC carried no current change during that transient, as in the entry above on the
schematic. Restarting each point from node values at the input level did not help. The
loop is now broken by a series test source between VOUT and VFB, so it stays closed in DC
and any operating point settles it. VFB is a gate, so the loop gain is -v(vout)/v(vfb) as
before. On the schematic the phase margins moved by less than 0.01 degree (67.973 against
67.966 degrees at tt), and the extracted buffer gave 82.95 dB and 61.8 degrees with the
PMOS stage at ff_cold.

Comparator edge coupled into the tail bias on the drawn buffer
--------------------------------------------------------------

In the ``signoff run signoff/akerail_top.toml`` on the first complete layout, the hand-over
step rose to 17.6 mV at ff_cold (11.2 mV to 17.6 mV over the corners) against 3 mV to 5 mV on
the schematic. VIN at the pin jumped by up to 17 mV within 3 ns of each SEL edge, where the
schematic shows no jump. With every coupling capacitor between two signal nets removed
from the extracted netlist, the step fell to 4.5 mV, so the cause was in the wiring. A
probe run showed NTAIL rising 43 mV at the edge, and the tails of the NMOS stage and the
detector dipping by 40 mV, which VIN followed through the gate-source capacitance of the
pairs.

Three attempts were made, each judged by ``signoff sim signoff/akerail_top.toml handover
--corner ff_cold`` on the extraction:

1. A VSS shield track between every two Metal4 tracks between the blocks. PCAS to NTAIL
   coupling fell from 54 fF to 29 fF, and the step only to 16.9 mV.
2. SEL and SELB moved beyond the VDD and VSS port columns of the detector, where the port
   order had placed SEL beside NTAIL over the height of the block (4.8 fF). The step fell
   to 4.5 mV and the largest VIN jump to 0.84 mV.
3. The same for the output block, where OUTP ran beside NBIAS (15 fF, then 6 fF). The
   step stayed at 4.5 mV.

All three changes are kept.


pSD spacing between PMOS units
------------------------------

The first drafts of the input stages drew PMOS units 0.6 um apart, as the NMOS units are,
and the kit's DRC deck flagged 13 places of pSD.b. The pSD shapes of neighbouring pmosHV
cells come 0.24 um apart at that gap against 0.31 um. PMOS units now sit 0.7 um apart in
every block.

Drawing failures reported as success
------------------------------------

KLayout returns 0 after ``sys.exit(1)`` in a script run with ``-r``, so an early draft of
layout/draw.py could fail without stopping ``make gds``. The script now ends with
``os._exit(1)`` after any error. The kit's via_stack PCell needs integer row and column
counts, where the script hands the other PCells their parameters as strings, so it is
created with parameters of its own.

No operating point for the hand-over deck at a crossing
-------------------------------------------------------

The first ``make crossings`` on the drawn blocks (revision c3e7577) left the hand-over rows
unmeasured at ff, 3.6 V, -20 C with wcs passives. Newton, gmin stepping, source stepping
and the transient fallback all failed at full supply. The hand-over deck now ramps the
supply from zero over 1 us and the bias current over the next microsecond, before its
input ramp starts at 5 us, and the park node's range is read from 5 us on. The rerun at
revision 513baaa measured every crossing (doc/crossings.rst).

Output stage characterised away from its operating point
--------------------------------------------------------

The first model bench at tt (``signoff sim signoff/akerail.toml model --corner tt``, on the
extracted blocks) held node A at VDD/2 while it read the output conductance and the
capacitances. There MP conducts 2 mA, and node A showed 4.35 pF against the 8.16 pF that
VOUT couples into it, which no single compensation node can represent. Node A sits 0.75 V
higher at its quiescent level (2.39 V at tt, where VOUT rests at mid-supply into the ladder).

The output stage is now swept first, the quiescent level of A is taken where VOUT crosses
mid-supply, and the conductance and capacitances are read there. Node A then shows
7.09 pF with VOUT held, still below the 8.16 pF, because node B follows A only by the ratio of
the floating source's transconductances. The model keeps the coupling from VOUT as its
Miller capacitance and gives the node no capacitance of its own.

First-stage gain read from a clipped sweep
------------------------------------------

The loop deck of the model bench (``signoff sim signoff/akerail.toml model --corner tt``, on
the extracted blocks) swept the input 5 mV either way in 0.1 mV steps with VOUT held. The
fitted gain from the input to node A came out near 1770 at tt, yet the static-error sweep on
the same extracted blocks showed node A moving 0.6 V while the error moved only 0.025 mV, a
gain above 20,000. With that gain node A crosses the whole supply within 0.1 mV, so the fit
spanned points where A sat at a rail. The deck now finds each zero in 50 uV steps and then
sweeps 40 uV either side of it in 0.4 uV steps, and the gain is fitted over 10 uV. The gain
at tt reads 11,600 for the NMOS stage.

Rail headroom fitted to the triode slope
----------------------------------------

The first output model scaled its current by tanh of the headroom over a voltage taken from
the transconductance left 0.2 V from each rail, in the same model bench at tt on the
extracted blocks. Toward VDD that slope falls to 6 % of its
value at mid-supply, because MP is in triode there, and the fitted scale came out at 3.35 V.
The model then lost half its output transconductance at mid-supply. Its static error rose to
0.43 mV against 0.043 mV on the transistors and its loop gain to 49 dB against 74 dB, both
at tt. The headroom scale is now the distance from the rail that the output reaches with
node A at the far rail (72 mV and 27 mV at tt), so the clamp acts only next to the rails, and
the difference in static error fell to 0.027 mV.

Mirror doublet taken as a single pole
-------------------------------------

In the stage deck of the model bench at tt on the extracted blocks, the stage
transconductance with its output held falls 3 dB near 15 MHz (NMOS) and 10 MHz (PMOS), then levels off at half its low-frequency value and recovers above 300 MHz.
The current-mirror stage sends half its signal current straight to the output and half
through the mirror, which is a pole-zero doublet and not a single pole. The model carries
half the current through a lag at the mirror pole, which is 3 dB down at the square root of 2
times that pole, and its phase margin then lies within 4 degrees of the transistors' at
every corner (``signoff sim signoff/akerail.toml model`` at all five corners on the extracted
blocks).

Comparator kick measured after it was over
------------------------------------------

The hand-over plot at tt on the extracted whole buffer (``make plots``, which runs
``signoff sim signoff/akerail_top.toml handover --corner tt``, at revision ab80c3a) showed the kick on VIN peaking 2.83 mV
from its earlier level about 50 ns before SEL crossed mid-supply, while the hand-over bench
printed 1.00 mV. The measurement averaged its baseline from 120 ns to 20 ns before the SEL
edge and searched only after it, so the kick fell into the baseline. The comparator
regenerates before its output inverters switch. The baseline now runs from 400 ns to 200 ns
before the edge and the search from 200 ns before it to 200 ns after, and a test case with a
kick 50 ns early holds the measurement to it.

Settled error read across the next edge
---------------------------------------

The function bench on the model at ss_hot (``signoff sim signoff/akerail.toml model --corner
ss_hot``, parameters from the extracted blocks) gave 0.93 mV where the model's static error at
the same levels is under 0.1 mV. The measurement took the last 0.2 us of each level up to
the last sample within 1 mV of the level, and on the model that sample lay inside the next
10 ns edge, where VIN had moved and VOUT not yet. The window now ends 20 ns before that
sample, and a test case with such a sample after every edge holds the measurement to it.

Two drawings at once
--------------------

In ``signoff run signoff/akerail.toml`` at revision 6afd561 the two Miller faults built
their copies of the project at the same time, and one drawing stopped with "the kit has no
PCell ptap1". The kit's PCell library writes each preprocessed module into the temporary
folder and deletes it after loading, so the second KLayout run found the file of the first
gone. ``make gds`` now gives KLayout a temporary folder inside the copy's own build folder.

Comparator toggles counted during power-up
------------------------------------------

The hand-over bench on the schematic (``signoff sim signoff/akerail.toml ... --schematic``
at revision ab6a355, all five corners) gave no figure. SEL crossed VDD/2 four times during
the first 1.6 us, while the supply and then the bias current ramped up and before the input
moved, and the measurement counted those as crossings of the input ramp. The extracted
blocks did not toggle there. The measurement now counts SEL edges from the start of the
source ramp and needs SEL low there, and a test case with toggles during power-up holds it
to that.

Supply ramp stalled at the IBIAS pin
------------------------------------

Once the choppers were in, the offset deck that ramps the supply from zero failed in 2 of
3 samples at -20 C on the schematic (``signoff sim signoff/akerail.toml offset --corner tt
--schematic --samples 3``) with "timestep too small" at the IBIAS pin near 0.8 V of supply.
The pin hangs between the PMOS pass switch and the PMOS pull-up, and both are barely on
there, so the bench current source sees a node with almost no path. Holding PD high during
the ramp gave the same stall at 0.16 us, and a 100 MOhm leak beside the bench source did
not help. The offset deck now starts at full supply in power-down, where the operating
point converges under mismatch by gmin stepping, and releases PD at 2 us. The hand-over
deck keeps its ramp, as it converged there, and raises PD only after the supply is up.
Later the offset deck dropped that operating point too and starts from zero node voltages
with PD high (see "CI over 30 minutes").

Polarity latch lost in DC and AC operating points
-------------------------------------------------

The static-error and stability decks set the latch's storage nodes with .nodeset from
``pol``, as PD never opens the latch there. At POL high the latch came out low (``signoff
sim signoff/akerail_top.toml static_error stability --corner tt --at pol=0,1`` on the first
chopped revision, before 801551b), and the decks refused the runs. ngspice's first Newton
iteration never converges on this buffer, even from a nodeset of every named net taken from
a converged solution, because each PSP device adds internal nodes that start at 0 V. Gmin
stepping then loads every node with up to 1 mS to ground, and source stepping starts every
source at zero. Both collapse the latch to the state that its skew gives, CHOP low (see the
next entry), whatever its nodeset. At POL low that state is the wanted one, so every row at
POL low is measured.

Three attempts were recorded, each on the schematic or the whole buffer at tt:

1. Solver options on the first iteration: itl1 up to 5000, abstol 1e-9 with vntol 1e-5,
   gmin 1e-10, pivtol and pivrel, KLU, and rshunt removed. The first iteration still
   failed in every case.
2. Stepping that starts near the solution: spice3 gmin stepping from 1e-7 S, 1e-5 S and
   1e-3 S (gminsteps 5, 7 and 9), and source stepping alone (gminsteps 0). The spice3
   stepping failed from every start, and source stepping kept the latch only with a
   nodeset on all 70 named nets of a solution, which no deck can carry to the extracted
   buffer.
3. Continuation from power-down: a DC sweep that starts with PD high, where the latch
   takes POL, and lowers PD before it sweeps VIN, with PD and VIN as functions of one swept
   source. The sweep stalled at PD near 1.2 V at the IBIAS pin. A transient operating point
   from the nodesets (``optran 0 0 0``) ended with "timestep too small" at node A.

These three attempts left static_error_inverted, phase_margin_n_inverted and
phase_margin_p_inverted without a figure. The fix holds each storage node at its level
through a bench resistor of 100 Ohm from a source set by ``pol``, as SPICE holds a node
with .ic through the operating point of a transient, so that gmin stepping cannot flip the
latch. Once the latch holds, a tie carries only its node's leakage; a latch that did not
hold would draw milliamperes through it. The static-error, stability and regions decks
print the ties' current and give no figure above 10 nA. On the whole buffer at tt
(``signoff sim signoff/akerail_top.toml static_error stability --corner tt --at pol=0,1``)
the latch held at both levels with 0.021 to 0.047 nA in the ties; the static error was
0.0435 mV and the phase margins 66.4 and 63.7 deg at POL low, 66.4 and 63.8 deg at POL
high. The model bench drops the ties with the nodesets, as the model has no latch.

Latch at CHOP high after a transient operating point
----------------------------------------------------

In the first whole runs with the choppers (``signoff run signoff/akerail.toml`` and
``signoff run signoff/akerail_top.toml`` on the first chopped revision, before 801551b),
static_error and the stability point at VIN = 0.2 V gave no figure at ss_cold, because
their operating point came from ngspice's transient fallback and left the latch at CHOP
high with POL low. That transient starts the supply as a step, and the latch then resolved
by the race of its two inverters, which the gate capacitance of the CHOP drivers on D could
win. The start-up bench, with its 10 us ramp, always ended at CHOP low. Two MIM capacitors
of about 55 fF now hold D to VSS and DB to VDD, so a step of the supply leaves the latch at
CHOP low. The same scratch deck at ss_cold, with 50 fF in those places, then came out at
CHOP low.

The next whole run on the buffer (``signoff run signoff/akerail_top.toml`` at a later
revision before 801551b) found the stability point at VIN = 1.8 V at tt with CHOP high
after plain gmin stepping, and the blocks run of the same revision found one at ff_hot.
Gmin stepping pulls every node toward 0 V and the latch then resolves by the DC strength of
its two inverters, which were 2 to 1. The pull-up on DB and the pull-down on DF are now six
times the devices that oppose them, and the same deck with those widths in the extracted
netlist settled at CHOP low at all four points.

Operating points lost at VIN = 0.2 V
------------------------------------

With the choppers, no method of ngspice reached the operating point of the static-error
deck at VIN = 0.2 V at ff_cold on the blocks, nor the stability point at 0.2 V at ff_cold
on the whole buffer (``signoff sim ... static_error stability --corner ff_cold`` at a
revision before 801551b). Every failure named the IBIAS pin. A scan of single operating
points at ff_cold converged for VIN from 2.2 V up and for no VIN from 1.4 V down. The
static-error deck now sweeps VIN from VDD-0.2 V down to 0.2 V and back up in one DC sweep
of a bench source, so that its only operating point is the one at VDD-0.2 V and every other
point continues from its neighbour. It converged without the transient fallback at all five
corners on the blocks. The stability deck sets node A, node B and SEL near each point's own
solution, taken from such a sweep. The point at 0.2 V then converged through the transient
fallback at ff_cold in a scratch run, but in the next whole runs (a revision before
801551b) that fallback stalled at the IBIAS pin again at ff_cold on both views. The
stability deck now sets the fallback's step to 10 ns over 20 us (``optran 1 1 1 10n 20u
0``), where ngspice's default is 100 ns over 10 us, and every point then settled at all
five corners on the whole buffer (``signoff sim signoff/akerail_top.toml stability`` on
that revision with that change).

The hand-over deck ramped its supply from zero, and with the choppers that ramp stalled at
the IBIAS pin at ff_cold as the offset deck's did. It now starts at full supply in
power-down as well.

Transient fallback left in the stability deck
---------------------------------------------

The transient decks now start in power-down with full supply and bias, where the
operating point converges, and no transient fallback remains in them. The static-error
deck starts at VDD-0.2 V, where the operating point converges at every corner. The
stability deck still reaches some of its points through ngspice's transient fallback, at
VIN = 0.2 V and at tt, ss_cold and ff_cold, after the three attempts recorded above.
The fallback can move no figure of those rows as long as it settles: the deck checks SEL
and the latch at each point, and the loop is closed in DC, so the AC analysis linearises a
settled loop.

Hold window reaching into the PD edge
-------------------------------------

The polarity bench on the whole buffer at tt (``signoff sim signoff/akerail_top.toml
polarity --corner tt`` on the first chopped revision, before 801551b) gave a hold of 2.02
mV against 1 mV at both POL edges. VOUT stayed within 6 uV of its value from each POL edge
to the next power-down, and the 2 mV came from the first 5 ns of the PD edge, where the
output stage is already released and VOUT starts to fall toward mid-supply. The hold window
ended at the PD crossing of VDD/2. It now ends at the last sample before that crossing at
which PD is below a tenth of VDD, and a test case whose output falls from the start of each
PD edge holds the measurement to it (29.3 mV with the old window, 3.0 mV with the new one).

Control-language traps in the latch check
-----------------------------------------

The first latch check in the wake deck read ``let latch = chop > supply / 2``, and ngspice
took ``>`` as a redirection to a file named supply, so the check compared a voltage with
pol. The decks now compare with ``gt`` and ``lt``. A vector named ``pol`` from .csparam
was also shadowed by the node ``pol`` of the POL source, so the parameter reaches the
control block as ``polarity``.

make sim on a fresh clone
-------------------------

``make sim``, the first command of the README, stopped in a fresh clone with "layout of
akerail_bias: there is no file build/gds/akerail_bias.gds", because the leaves list their
layout in the sign-off configuration and nothing had drawn it. ``make sim`` now draws the
layout first. In a fresh clone of revision dfacb16 it drew every GDS, gave function_tt
0.038 mV at tt and left the tree clean.

Records rewritten by make test
------------------------------

``make test`` ran ``make rules``, which copied its log with a new revision line to
doc/rules.log, so every test run left the tree dirty. ``make rules`` now writes
build/rules.log only, and ``make rules-record`` writes the record under doc/ with the
command and the revision, as the crossings and frame records are written.

CI over 30 minutes
------------------

The first clean CI run with the choppers took 2849 s, against the 30 minutes aimed at. The
run folders of a blocks run (``signoff run signoff/akerail.toml`` on revision 801551b) put
6800 s of the 13,500 s of ngspice time of its rows in the 100 offset runs, 3700 s in the
25 hand-over runs, and 720 to 760 s each in slew, stability and function, whose transient decks all took
steps of at most 5 ns; the model bench took 4.5 minutes at tt, 90 s of it in a
stability run on the transistors that the stability bench makes as well. Three changes:

- The offset deck starts from zero node voltages with PD high (``uic``) in place of an
  operating point found by gmin stepping, and settles 3.5 us after each release instead
  of 7 us. On one sample at 125 C and at -20 C the figures stayed within 2 nV, in
  about 30 % less time.
- The transient decks but the hand-over one take steps of at most 20 ns. At tt on the
  blocks each figure stayed within 0.03 % of the 5 ns figure (slew 2.3717 against 2.3716
  V/us, wake 1.1250 against 1.1248 us, function, quiescent and start-up the same to five
  digits), and slew and function met their rows at all five corners.
- The model bench no longer runs the stability deck on the transistors; the stability
  bench of the same run gives their phase margin. The model bench at tt took 2 min 56 s.

The clean CI run of that revision (cdabe57) took 2123 s, still over. Its run folders showed
the blocks' rows busy on all cores for 1200 s, but the model bench's five runs of about
190 s started last and ran alone at the end, and in the faults the model fault ran its five
corners two at a time, for 450 s. Three more changes:

- The model bench runs the transistors' wake, static-error sweep, detector and supply decks
  beside its chain of output, stage and loop decks, at most three ngspice runs at once,
  each on one thread. At tt it took 1 min 40 s, with the same figures.
- The hand-over deck, whose steps are all at most 5 ns, releases PD at 1 us and starts its
  ramp at 4 us, and ends at 25 us in place of 30 us. At tt on the blocks it gave the same
  step (5.747 mV) and all 20 mismatch samples passed (12.80 mV, mean and 3 sigma).
- The stability deck's transient fallback runs 10 us in place of 20 us, five times the
  slowest wake-up; on the whole buffer at every corner and both polarities (``signoff sim
  signoff/akerail_top.toml stability --at pol=0,1``) every point settled, with the same
  phase margins to 0.01 deg.

The clean CI run of revision dfacb16 then took 1696 s, with the blocks' rows done in 993 s
and their four faults in 293 s. Every figure in the two sign-off reports was the same as
in the run of cdabe57. That revision also listed the benches longest first, which changed
nothing, as signoff starts the benches in the order of the rows and the model bench's row
stands late among the specification's rows; that order was put back.

The same check on the next revision, 9bf980b, which changed only documents, took 1820 s,
just over 30 minutes: the model bench still started last among the rows, and the model
fault took 300 s. The model bench now runs the loop deck of each pair on its own, side by
side, and starts the loop decks at once, as they need no other block's result. At tt it
took 65 s where it took 100 s, with the same figures.

The clean CI run of that revision, bd412ca, took 2024 s, with the same figures in both
reports. Its faults took 277 s, where those of 9bf980b took 318 s, but its blocks' rows
took 1237 s, where those of dfacb16 took 993 s. The machine ran the same work slower in
that run: the 100 offset runs, the same deck in all three runs, added up to 4,890 s of
ngspice time, against 3,960 s at dfacb16 and 4,240 s at 9bf980b. The 30 minutes are met
only when the machine is otherwise quiet, and the offset bench is still nearly half of the
ngspice time. The CI time stands in signoff/pending with these three runs.

Two further cuts failed and were dropped, each on the blocks at tt (``signoff sim
signoff/akerail.toml offset --corner tt --samples 8 --at temp=-20,125`` and ``signoff sim
signoff/akerail.toml handover --corner tt``) on working revisions between 801551b and
cdabe57:

- The offset deck with a looser truncation-error tolerance as well (trtol 20, 7 by
  default) stopped sample 5 at both temperatures with "timestep too small" at the IBIAS
  pin just after PD fell. Either change alone passed that sample.
- The hand-over deck with steps of at most 20 ns stopped 4 of its 20 mismatch samples at a
  SEL edge with "timestep too small" at the IBIAS pin; 10 ns steps stopped 1 of 20, and so
  did 20 ns steps with a charge tolerance of 1e-16 C (1e-14 C by default). With a 1 pF
  capacitor on the bench's IBIAS source, 20 ns steps still stopped 4 of 20, not all of
  them the same samples. The hand-over deck keeps its 5 ns steps.

Missing symbol netlisted as success
-----------------------------------

The first ``make netlist`` wrote a testbench netlist with the comment ``xdut - akerail IS
MISSING`` in place of the buffer, and xschem 3.4.7 still exited 0. xschem looks for a
symbol named without a folder in its library path and in the folder it was started from,
not beside the schematic, so the testbench found ``akerail.sym`` when netlisted from
``xschem/`` and lost it from the project's root. ``make netlist`` now adds ``xschem/`` to
the library path through ``XSCHEM_USER_LIBRARY_PATH``, which the kit's xschemrc appends,
and deletes a netlist that has no ``xdut`` line. The port-order test rejects a netlist
with no instance of the buffer.

Model's polarity state set by no nodeset
----------------------------------------

The first model with a polarity latch, in an operating point with PD and POL low and a
changing offset of 2 mV with a fixed one of 0.1 mV, put its output 1.90 mV below the input
where 2.10 mV above was expected: the latch state had settled at POL high. ngspice warned
"Nodeset on non-existent node" for the ``.nodeset`` on the model's latch state and dropped
it, because the inner nodes of an OSDI device do not exist when the nodesets are read. With
PD low the state has three solutions, and the operating point took whichever Newton or gmin
stepping reached. In an operating point and in a DC sweep, and at the start
of a transient, the model now takes the state from POL, as a DC testbench drives POL from
the same pol parameter that sets the transistors' latch; in a transient it follows POL only
while PD is high. The model's known-answer test checks both.

Model stalled at a release of PD with no load
---------------------------------------------

The agreement bench (``signoff sim signoff/akerail.toml agreement --corner tt --samples 5
-j 2``, extracted blocks, on a working revision of that bench) stopped on the model in two
of five samples with "timestep too small" at VOUT, at the release of PD in the third wake,
where the deck leaves VOUT unloaded as the offset bench does. In power-down only the Miller
capacitance joins VOUT to node A, and the characterisation puts no capacitance of its own
at node A (cnode = 0), so the two nodes floated together. 1 fF from VOUT to VSS in the
model removes the stall in both samples and is far below any load the buffer drives.

Model against a mismatch sample at the hand-over
------------------------------------------------

The first runs of the agreement bench (``signoff sim signoff/akerail.toml agreement
--corner tt --samples 2``, extracted blocks, on a working revision of that bench) put the
model 0.76 mV and 2.95 mV from the transistors, both at VIN of 1.62 V to 1.68 V. There the
model and the transistors selected different pairs, so the difference was the step between
the two pairs' offsets (-0.14 mV and -3.10 mV in the second sample). The model's detector
has the thresholds of the detector deck of the characterisation, which in a mismatch run is
another instance with its own offset, and no offset of the model's pairs can move them. The
bench now compares only the sweep points at which both select the same pair, at most five
a sweep, and prints how many it left out. The same two samples then gave 0.049 mV and
0.366 mV, the larger at 1.63 V beside the hand-over.

Record sources rounded to six digits
------------------------------------

In a trial of the bank record (``model/bank.py`` on the model bench's cards of ``make bank``
at b800f7f, model), two lines of the second frame at tt with POL held low ended about 10 mV
from the level at nine taps, where every other line of the same set ended within a
microvolt of the others. The frame deck wrote each PWL point with six significant digits,
so from 10 ms on the 10 ns edges of PD and of the level sources fell on the line starts,
and each level was rounded by up to 5 uV. Times now keep ten digits and levels nine. The
frame record of dfacb16 ran one frame of 16.6 ms with the same rounding from line 650 on.

Miller capacitors over the rows and the quarter-area fault
----------------------------------------------------------

With the Miller capacitors moved over the rows of the output stage, the quarter-area
Miller fault stopped ``make gds`` with "akerail_output: A or B cannot reach its
capacitor". The tabs of the bottom plates were placed at the inner edges of the 52 um
plates, which the 26 um plates of the fault do not reach. Each tab now stands halfway up
its own plate and at least 1.5 um from the stack that takes VOUT up to the top plates, and
the drawing reads the size of both capacitors from the netlist, so the fault patch changes
the netlist alone. The patched buffer passes DRC and LVS (``signoff run
signoff/akerail_top.toml --only drc,lvs`` on a copy with the patch applied).

Substrate-tie fault without its header
--------------------------------------

The first whole run of the compact floorplan (``signoff run signoff/akerail_top.toml`` at
revision 4279102) stopped the fault substrate_ties_removed with "must say in its first
lines that it is a deliberate test bug". The regenerated patch had been written over the
file that its header was read from, so the header was empty. The header is back, and the
fault passes again (``signoff run signoff/akerail_top.toml --only faults``): ``make rules``
reports LU.b violations beside MN.

POL across the bias block
-------------------------

With the detector and the polarity latch both above the bias block, the latch stood in the
middle of the buffer and its POL track ran from the pin at the left edge across the bias
block. The whole run of that floorplan (``signoff run signoff/akerail_top.toml`` at
revision 4279102) met every row, but polarity_hold rose from 0.009 mV to 0.228 mV at
ff_cold. VIN moved by 0.5 mV at each POL edge while PD was low. The extracted buffer held
1.0 fF from POL to PREF, the gate line of the bias block's PMOS reference, and 0.2 fF to
each of GATEP and PBIAS. With the POL-to-PREF capacitor taken out of the extracted
netlist, the same deck gave 0.103 mV. The polarity latch stands at the left again, so POL
runs from its pin straight into the latch, and polarity_hold is 0.011 mV at ff_cold
(``signoff sim signoff/akerail_top.toml polarity --corner ff_cold``). The buffer grew from
64,305 um2 to 65,848 um2.

Agreement sweep lost beside the hand-over
-----------------------------------------

In ``signoff run signoff/akerail.toml`` at revision 16c271b, the first run after the output
sinks were drawn in single fingers, model_agreement_mismatch gave no figure: in mismatch
sample 2 at tt the transistors' DC sweep at POL high stopped at VIN = 1.61 V, beside the
hand-over, with "timestep too small" at IBIAS. The sweep point had not converged within
ngspice's 50 Newton iterations, and gmin stepping, source stepping and the transient
fallback, which start from scratch, found no operating point there. The same deck with 200
iterations a point (``.options itl2=200``) ran the whole sweep at both polarities, and so
did one with 5 mV steps, but one with both stopped at the same place, so neither is shown
to hold for every sample. The agreement deck now allows 200 iterations, with which the five
samples of the row run through (``signoff sim signoff/akerail.toml agreement --corner tt
--samples 5 -j 3`` at 16c271b with the change: largest difference 0.409 mV, sample 3).

Schematic hand-over stopped at ff_cold
--------------------------------------

On the schematic at revision 16c271b (``signoff sim signoff/akerail.toml handover --corner
ff_cold --schematic``), the hand-over bench at POL low stops with "timestep too small" at
9.08 us, where the rising input reaches the comparator's threshold near 1.83 V, and it gives
no figure. The schematic has no wiring capacitance, so the comparator's edge is at its
fastest there. At d27cf29, before the output sinks were drawn in single fingers, the same
bench passed at every corner, and at 16c271b it passes at ff_cold with POL high (4.72 mV)
and at every corner on both extracted views, which sign the hand-over off. The bench keeps
its 5 ns steps; the schematic cell stays empty and stands in signoff/pending.

CI over 30 minutes with the agreement bench
-------------------------------------------

The clean CI run of revision 36d0351 (``CI=true bash .ci/run`` in a fresh clone, empty
HOME, nothing else running) took 1941 s and passed: the blocks run ended SIGNOFF PASS after
1643 s of rows and 251 s of faults, the whole buffer SIGNOFF OPEN for the area goal. The
agreement bench, new in that revision, runs last, because signoff starts the benches in the
order of the rows and its row follows the locked ones. Its five samples started at
22:15:44 and ended at 22:20:17 on that run's clock, while the last other bench ended at
22:17:38, so the bench alone added about 160 s, each sample running every deck one after
another on one thread. The agreement bench now runs the transistors' run and the loop deck
each in a thread of its own beside the other block decks. With ``signoff sim
signoff/akerail.toml agreement --corner tt --samples 5 -j 5`` at 16c271b with the change,
each sample took 124 s to 142 s, where the same command without it took 180 s to 252 s,
and every figure was the same (0.409326 mV, sample 3).

The clean CI run of that revision, 064861f, took 2000 s and passed with the same verdicts.
The agreement bench now ended 48 s after the model bench, but the two started together
(22:57:01 and 22:57:51 on that run's clock) and kept all eight cores busy to the end of the
rows, so the threads bought nothing there: the end of a sign-off run is bound by its ngspice
time, not by the order of the runs. The 100 offset runs took 17 minutes, a minute more than
in the run of 36d0351. The agreement bench's five samples hold about 1000 s of ngspice
time, an estimate from their run folders, so even without them the run would end near
1870 s by the same estimate. The CI time stays in signoff/pending.

Regions bench without an operating point at ss_cold
---------------------------------------------------

The regions bench on the schematic (``signoff sim signoff/akerail.toml regions --corner
ss_hot,ff_hot,tt,ss_cold,ff_cold --schematic`` at revision d6d0624) found no operating
point at ss_cold: Newton, gmin stepping, source stepping and the transient fallback all
stopped, although the deck sets the stage outputs and the polarity latch with nodesets and
ties the latch. At dfacb16, before the output sinks were drawn in single fingers, the same
command gave a figure at every corner. The bench has no row, so no sign-off run takes it,
and the other four corners meet its 50 mV margin (57.8 mV at ff_hot). The fix belongs with
an operating point that the circuit finds with no help, which is not built yet and stands
in signoff/pending.

No operating point in a plain deck
----------------------------------

With PD and POL tied low, no nodeset, no tie and the configuration's 1 TOhm shunts taken
out (``.option rshunt=1e30``), ngspice found no operating point for the buffer at low inputs.
Scratch decks built like benches/op_plain.sp, with the transient fallback turned off
(``optran 1 1 1 0 0 0``), failed for 29 of 80 cases at revision 40d9135: VIN at 0.2 V, 0.3 V
and 1.0 V at ss_cold, ff_cold and tt on the extracted buffer, with and without the 2 kOhm
load, and most of them on the schematic too. Every level above GREF converged.
Source stepping alone failed for 66 of 120 cases, because every node floats near zero supply
once the shunts are gone, so gmin stepping is the method that has to work.

Three causes were found by runs of ``.option gshunt``, which stops ngspice's gmin stepping
at a given conductance, and by taking parts out in scratch copies of the schematic:

- Each sg13_hv device has internal nodes (gate, drain, source and bulk primes), and gmin
  stepping puts its conductance on every one of them. Every MOS gate then loads its line.
  At 5e-5 S, PDB sagged to 1.1 V and CHOPB to 0.9 V. The crossed input switches of the
  choppers turned on, VIN rose to 2.2 V against a 1.45 V source, and the power-down clamps
  half closed.
- The comparator's cross-coupled loads latched at random while the node loads of gmin
  stepping exceeded the tail current. A scratch copy without them converged in all 80 cases.
- VIN, fed through 10 kOhm, reached its level two decades of gmin before GREF, whose
  divider nodes see 165 kOhm. The comparator then decided on the wrong side of GREF, and
  gmin stepping stopped at the fold of the hysteresis when GREF passed VIN (at ss_cold on the
  extraction, SEL was high from 1e-5 S on with VIN at 1.0 V and GREF at 0.36 V).

The fix is in the circuit. The PD inverter and the four CHOP and CHOPB drivers are four
times wider. The comparator's feedback devices are degenerated by 9 kOhm of rppd each and
widened from 7 to 18 fingers, which keeps 19 mV to 61 mV of static hysteresis (the detector characterisation of the model bench at e1b0487, against 37 mV to 48 mV before) but gives the loads
a single state at high current. VIN reaches the comparator through two 51 um divider units
(about 330 kOhm), so it lags as GREF does. With the three changes, the same
scratch decks converged in all 80 cases and in 180 more (18 levels from 0.2 V to
VDD - 0.2 V at every corner, with and without the load) on both the schematic and the
extraction, with source resistances of 1 kOhm and 100 kOhm too on the schematic, and the
pair of buffers on adjacent ladder taps and the 10 kOhm with 250 pF load converged at every
corner. op_plain and op_ladder are the rows that hold it. Either change alone left cases
that failed: the degeneration by itself failed 3 of 80 on the extraction, and with the
input resistor but the old drivers 3 of 180 failed on the schematic.

Two schematic runs that had stopped now give figures: the hand-over bench at ff_cold with
POL low gives 4.71 mV (``signoff sim signoff/akerail_top.toml handover --corner ff_cold
--schematic`` at 45b1816), and the regions bench at ss_cold gives at least 68.7 mV of
saturation margin (``signoff sim signoff/akerail.toml regions --corner ss_cold,tt
--schematic`` at 45b1816).

Power-down operating point without the shunt
--------------------------------------------

Once the awake buffer converged with no help, ``rshunt=1e12`` was taken out of both
configurations and ``make signoff`` was started at revision 45b1816. The transient benches
take their operating point with PD high, and there the handover and slew benches found none
at ff_cold ("Transient op failed, timestep too small") and needed ngspice's transient
fallback at ss_cold and tt, as did the quiescent bench at tt. A scratch deck with PD high,
no shunt and the fallback turned off failed at ff_cold and ss_cold on both the schematic
and the extraction. In power-down the tails, bias lines and cascode gates are clamped off,
so the folding, tail, branch and mirror nodes of both stages lie between devices that are
all off and have no DC path but leakage, which at -20 C is too small for the solver. The run
was stopped, and both configurations keep rshunt with this reason beside the option. A
clamp on each such node would mend it; until then the power-down operating point stands in
signoff/pending.

Stability bench lost by its own nodesets
----------------------------------------

With ngspice's transient fallback turned off in the stability bench, its operating point at
VIN = 0.2 V failed at ff_cold on the blocks (``signoff run signoff/akerail.toml`` at revision
e1b0487), and the rows phase_margin_n and phase_margin_p gave no figure there. The deck
still carried nodesets of VOUT, the stage outputs, node A, node B and SEL, written for the
circuit before the mend of the plain-deck operating point. The whole-buffer run was not
affected, because the flat extraction has no node named xoutput.a or xoutput.b. Without
those nodesets, and with the latch's nodesets and ties kept, the bench gave every figure at
every corner on both views (``signoff sim`` of the stability bench at every corner on both
configurations): 64.0 deg and 61.1 deg at ff_cold on the blocks.
