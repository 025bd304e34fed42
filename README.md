# Akerail

Akerail is a unity-gain, rail-to-rail gamma-reference buffer for the source driver of a
TFT-LCD panel, built from the 3.3 V devices of IHP SG13G2. It runs from 3.0 V to 3.6 V
between -20 C and 125 C, follows its input from 0.2 V to VDD-0.2 V within 25 mV while it
drives a 2 kOhm ladder with 100 pF, and wakes from power-down within 4 us.

Two complete input stages, one with an NMOS pair and one with a PMOS pair, are always
biased and always see the input. A comparator with hysteresis around GREF = VDD/2 decides
which stage drives the class-AB output stage. The other stage's output current is steered
into a park node held at the quiescent gate voltage of the output device, so the parked
stage never saturates and starts from its operating point at the hand-over.

The offset of each buffer is chopped by polarity inversion, so that a bank of buffers can
hold the levels of a 10-bit source driver, whose step is 2.9 mV at 3.0 V. POL exchanges
the gates of each input pair, the output branches of each stage and the source and sink of
the drive branch, so every mismatch of the signal path changes sign with POL while the
signal keeps its own. When the driver inverts POL once a frame, the mean of the two
frames carries only the residual offset.

```
            +-------------------+  OUTN  +-------------------------------+
 VIN ---+-->| akerail_stage_n   |------->|         akerail_output        |
        |   +-------------------+        |  MUX --> node A (MP gate)     |
        |   +-------------------+  OUTP  |   |   floating source A-B     |--+--> VOUT
        +-->| akerail_stage_p   |------->|   +-> PARK (replica diode)    |  |
        |   +-------------------+        |  class-AB MP/MN, Miller Cc    |  |
        |          ^ VFB (both stages)   +-------------------------------+  |
        |          +--------------------------------------------------------+
        |   +-------------------+  SEL, SELB
        +-->| akerail_detector  |-----------> MUX
            | GREF = VDD/2      |
            +-------------------+
 IBIAS, PD -> akerail_bias -> NBIAS NCAS PBIAS PCAS NTAIL PTAIL PDB to every block
 POL, PD ---> akerail_polarity -> CHOP, CHOPB to both stages and akerail_output
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V |
| VIN | input | gamma level, 0.2 V to VDD-0.2 V, from a source of up to 10 kOhm |
| VFB | input | feedback sense, tied to VOUT at the ladder tap |
| VOUT | output | 2 kOhm to mid-supply in parallel with up to 100 pF |
| IBIAS | input | 10 uA sunk into the pin from a current source at VDD |
| PD | input | power-down, active high, CMOS levels of VDD |
| POL | input | offset polarity, CMOS levels of VDD, taken while PD is high; tie it low for a buffer that never inverts |

SEL high selects the NMOS stage. In power-down the bias lines, the detector and both
output gates are clamped, and the supply current falls to a few nanoamperes.

## Polarity timing

The polarity latch is transparent while PD is high and holds while PD is low, so you
change POL during a power-down and the buffer wakes with the new polarity. An edge of POL
while PD is low has no effect until the next power-down. The latch powers up with CHOP
low, the connection of a buffer with POL tied low.

| Event | Behaviour |
|---|---|
| PD high | CHOP follows POL within 3.2 ns of PD rising (ss_hot, polarity bench on the whole buffer at e1b0487), both output gates clamped |
| PD falls | CHOP holds, the buffer wakes within the wake-up row's 4 us |
| POL edge while PD is low | VOUT moves by at most 1 mV (polarity_hold) |
| supply ramp with PD low | CHOP low |

Every testbench sets the latch before it measures. A transient testbench holds PD high
for at least 1 us with full supply and bias, then releases it. A DC or AC testbench sets
the latch's storage nodes from its pol parameter with .nodeset and with a 100 Ohm tie to a
bench source, as a nodeset alone does not outlast ngspice's gmin stepping; it checks that
the ties carry only leakage, under 10 nA, so the latch holds the state by itself. Every
testbench checks the latch output and prints an error line in place of its figure when it
disagrees.

## Layout

![Layout of the whole buffer](doc/layout.png)

From the left, the polarity latch, the bias block, the NMOS-input stage, the PMOS-input
stage and the output stage stand side by side, and the detector stands above the bias
block, which is the lowest of them. Every net between the blocks runs on a Metal4 track of
its own along the bottom, with a VSS shield between two tracks, and each block brings its
ports out on full-height Metal3 columns at its left edge. The detector's columns come down
to the tracks in a channel left of the bias block, beyond a VSS column that shields them
from the edge of the polarity latch. The nets of the polarity latch take the lowest tracks,
because its columns are lower than the stack, and the tracks above cross it on Metal4
alone. The latch stands at the left so that POL runs from its pin straight into it, as a
POL track across the bias block moves VOUT at each POL edge
([doc/failures.rst](doc/failures.rst), "POL across the bias block"). SEL and SELB stand
beyond the supply columns from the bias lines and the stage outputs, and so do CHOP and
CHOPB in the output stage. The two Miller capacitors stand over the rows of the output
stage, MP and MN among them. Their bottom plates are Metal5 and their top plates meet
TopMetal1, while the rows below are wired on Metal1 to Metal3, and the drawing script stops
if any Via4 or Metal5 of the block lies under a capacitor.

The buffer measures 451.8 um by 147.1 um (akerail.area_um2 = 66,445 um2 in
`signoff run signoff/akerail_top.toml` at revision e1b0487), above the 0.05 mm2 that is
aimed at. The outlines of the six blocks add up to about 50,150 um2, and the space above
the two stages and above the bias block is empty
([doc/design_review.rst](doc/design_review.rst), "Area budget").

Both input pairs and the comparator pair are common-centroid over two rows (ABBA over
BAAB) with a dummy at each row end. Folding sources, tails, mirrors and the bias units are
interdigitated with end dummies, and the GREF divider is four equal rhigh units in one row
with a dummy at each end, under the comparator's two input units. The degeneration
resistors of the comparator's feedback pair are two rppd units between dummies. MP and MN are each split into four finger groups with ties
between them.
The switches of each chopper stand in one orientation in the rows of their block, NMOS
and PMOS apart, with each switch beside the one of the other phase that shares a node
with it (1 beside 3, 2 beside 4).

`make gds` draws every block and the buffer with `layout/draw.py`, a klayout.db script that
places the kit's PCells and reads every device size from `circuit/`. `make rules` runs
`layout/rules.py`, which measures two of the kit's rules itself. Every part of an N+ active
area outside an NWell must lie within 20 um of a substrate tie (LU.b), where the kit's deck
flags an N+ area only when no part of it does, and the wider spacing beside wide Metal1 to
Metal5 and TopMetal2 lines is measured over its parallel run.

The output current's path, from the source and drain strips of MP and MN to the VOUT, VDD
and VSS pins, is sized by `layout/draw.py` from one figure, 1.1 mA (0.8 mA of load at 3.6 V,
MN's class-AB minimum and the rest of the supply current). Each segment and each array of
contacts and vias carries its share within half of the kit's current-density limits
(SG13G2 Process Specification, section 2.15), because those hold for 11 years at 105 C and
the buffer runs to 125 C. Each strip carries the share of the fingers beside it. The script
writes every segment to `build/gds/current_density.txt` and stops with an error that names
the segment when one is drawn narrower, or with fewer cuts, than its current needs. The table
below is `build/gds/current_density.txt` as `make gds` wrote it at revision 16c271b, from the
drawing alone.

| Segment | Layer | Current | Drawn | Needed | Half limit |
|---|---|---|---|---|---|
| inner source and drain strips of MP and MN | Metal1 | 0.138 mA | 0.28 um | 0.275 um | 0.5 mA/um |
| edge source strips of MP and MN | Metal1 | 0.069 mA | 0.16 um | 0.138 um | 0.5 mA/um |
| contacts of an inner strip, MP and MN | Cont | 0.138 mA | 11 and 8 | 1 | 0.15 mA |
| Via1 at the top of a strip | Via1 | 0.138 mA | 1 | 1 | 0.2 mA |
| VOUT, VDD and VSS tracks over MP and MN | Metal2 | 1.1 mA | 1.25 um | 1.1 um | 1 mA/um |
| Via2 from each of those tracks to its column | Via2 | 1.1 mA | 9 | 6 | 0.2 mA |
| VOUT, VDD and VSS columns of the output stage | Metal3 | 1.1 mA | 1.25 um | 1.1 um | 1 mA/um |
| Via3 from the VDD and VSS columns to the buffer's tracks | Via3 | 1.1 mA | 18 | 6 | 0.2 mA |
| Via3 from the VOUT column to the buffer's track | Via3 | 1.1 mA | 9 | 6 | 0.2 mA |
| VDD and VSS tracks to the pins | Metal4 | 1.1 mA | 3.0 um | 1.1 um | 1 mA/um |
| VOUT track to the pin | Metal4 | 1.1 mA | 1.5 um | 1.1 um | 1 mA/um |

## Views and results

The figures come from four views of the same circuit. The
[datasheet](doc/datasheet.rst) gives every row in every view, with the run that made each
figure, and the curves.

| View | Configuration | What is simulated |
|---|---|---|
| schematic | `signoff sim signoff/akerail.toml BENCH --schematic` | the hand-written subcircuits of `circuit/` |
| blocks | `signoff/akerail.toml` | each block drawn and extracted with its own wiring capacitance, joined by `circuit/akerail.spice` with no wiring between them |
| whole buffer | `signoff/akerail_top.toml` | the flat extraction of `build/gds/akerail.gds`, wiring between the blocks included, after DRC and LVS |
| model | the `model` bench of `signoff/akerail.toml` | `model/akerail.va` with its parameters taken from the extracted blocks at the same corner |

The LVS of a drawn cell refuses the kit's cparasitic, so the estimated wire loads have left
the schematics. The offsets, their residuals, the mismatch step and function_tt are judged
on the blocks alone, the rows at POL high and the polarity rows on the whole buffer alone,
and every other row on both.

The figures come from `signoff run signoff/akerail.toml` (blocks) and `signoff run
signoff/akerail_top.toml` (whole buffer) at revision e1b0487, run side by side by `make
signoff` with signoff 1.6c on this machine. In that blocks run the stability bench lost its
operating point at ff_cold, so the blocks' phase margins come from `signoff sim
signoff/akerail.toml stability` at every corner with the deck of revision ccf0335, which
dropped the nodesets that caused it ([doc/failures.rst](doc/failures.rst), "Stability bench
lost by its own nodesets"). Each cell gives the worst figure and its corner. Rows marked
POL high run their bench with `.param pol=1`, where the signal passes the other cascode
branch and the other switches of every chopper.

| Row | Limit | Blocks, extracted | Whole buffer, extracted | Status |
|---|---|---|---|---|
| quiescent_current | at most 600 uA | 436.9 uA (tt) | 436.9 uA (tt) | met |
| static_error | at most 25 mV | 0.20 mV (ff_hot) | 0.20 mV (ff_hot) | met |
| offset_n | within 10 mV, mean and 3 sigma | 4.96 mV (tt, -20 C) | not judged | met |
| offset_p | within 10 mV, mean and 3 sigma | 4.06 mV (tt, 125 C) | not judged | met |
| residual_n | within 1 mV, mean and 3 sigma | 0.104 mV (tt, 125 C) | not judged | met |
| residual_p | within 1 mV, mean and 3 sigma | 0.058 mV (tt, 125 C) | not judged | met |
| transitions_rising, transitions_falling | exactly 1 | 1 (all) | 1 (all) | met |
| handover_step | at most 25 mV | 9.67 mV (ff_hot) | 9.66 mV (ff_hot) | met |
| handover_step_mismatch | at most 25 mV, mean and 3 sigma | 11.71 mV (tt, 20 samples) | not judged | met |
| slew_rising | at least 1 V/us | 2.05 V/us (ss_hot) | 2.05 V/us (ss_hot) | met |
| slew_falling | at least 1 V/us | 1.80 V/us (ss_hot) | 1.80 V/us (ss_hot) | met |
| phase_margin_n | at least 50 deg | 64.0 deg (ff_cold) | 63.8 deg (ff_cold) | met |
| phase_margin_p | at least 50 deg | 61.1 deg (ff_cold) | 61.0 deg (ff_cold) | met |
| wake_up | at most 4 us | 1.87 us (ss_hot) | 1.87 us (ss_hot) | met |
| function_tt | at most 25 mV | 0.039 mV (tt) | not judged | met |
| function | at most 25 mV | 0.20 mV (ff_hot) | 0.20 mV (ff_hot) | met |
| start_up | at most 25 mV | 0.054 mV (ff_hot) | 0.054 mV (ff_hot) | met |
| model_agreement | at most 5 mV | 0.126 mV (ff_hot) | not judged | met |
| model_agreement_mismatch (own row) | at most 1 mV | 0.279 mV (tt, 5 samples) | not judged | met |
| op_plain, op_plain_inverted (own rows) | at most 25 mV | 0.195 mV (ff_hot) | 0.195 mV (ff_hot) | met |
| op_ladder, op_ladder_inverted (own rows) | at most 25 mV | 0.062 mV (ff_hot) | 0.062 mV (ff_hot) | met |
| output_noise (own row, estimate for the awake buffer) | at most 0.29 mV rms | 0.098 mV (ff_hot) | 0.098 mV (ff_hot) | met |
| static_error_inverted (POL high) | at most 25 mV | not judged | 0.20 mV (ff_hot) | met |
| transitions_rising_inverted, transitions_falling_inverted (POL high) | exactly 1 | not judged | 1 (all) | met |
| handover_step_inverted (POL high) | at most 25 mV | not judged | 9.76 mV (ff_hot) | met |
| phase_margin_n_inverted (POL high) | at least 50 deg | not judged | 63.8 deg (ff_cold) | met |
| phase_margin_p_inverted (POL high) | at least 50 deg | not judged | 61.1 deg (ff_cold) | met |
| slew_rising_inverted (POL high) | at least 1 V/us | not judged | 2.05 V/us (ss_hot) | met |
| slew_falling_inverted (POL high) | at least 1 V/us | not judged | 1.80 V/us (ss_hot) | met |
| function_inverted (POL high) | at most 25 mV | not judged | 0.20 mV (ff_hot) | met |
| wake_up_polarity | at most 4 us | not judged | 2.04 us (ss_hot) | met |
| polarity_hold | at most 1 mV | not judged | 0.015 mV (ff_hot) | met |
| loop gain at 100 Hz, NMOS pair (aim, no row) | at least 70 dB aimed at | 67.8 dB (ss_hot) | 67.7 dB (ss_hot), POL high the same | missed |
| loop gain at 100 Hz, PMOS pair (aim, no row) | at least 70 dB aimed at | 74.9 dB (ff_hot) | 74.9 dB (ff_hot), POL high the same | met |
| power_down_current (stretch) | at most 200 nA | 22.5 nA (ff_hot) | 22.5 nA (ff_hot) | met |
| phase_margin_n_stretch, phase_margin_p_stretch (stretch) | at least 60 deg | 61.1 deg (ff_cold) | 61.0 deg (ff_cold) | met with VIN from an ideal source, failing at ff_cold (PMOS pair) with VIN from a 10 kOhm source |
| akerail.area_um2 (goal) | at most 50,000 um2 aimed at | | 66,445 um2 | missed |

The whole buffer has zero DRC errors in the kit's deck and matches its schematic in LVS.
Its run met every row, POL high included, and ended SIGNOFF OPEN, because the area goal is
missed and stands in signoff/pending. The blocks run met every other row. The DC and AC
operating points at POL high hold the latch through bench ties, as gmin stepping flips a
latch that only a nodeset sets ([doc/failures.rst](doc/failures.rst), "Polarity latch lost
in DC and AC operating points"). An integrator's deck needs no such help with the buffer
awake: op_plain and op_ladder solve fresh operating points with PD low, no nodeset, no tie,
the configuration's node shunts taken out and ngspice's transient fallback turned off.
With PD high from the start the stages' inner nodes have no DC path, so both
configurations keep `rshunt=1e12`, and that case stands in signoff/pending.
signoff/pending lists the aims and the stretch row still missed and the parts of the
specification not built yet; only the area goal among them is judged by signoff. Only
SIGNOFF PASS is signed off.

The planted faults are caught in the same runs: the exchanged select lines (358 mV) and
CHOP and CHOPB exchanged at the NMOS stage's output chopper (3073 mV) fail function_tt, both
Miller capacitors at a quarter of their area fail model_phase_margin_n on the model (29.9 deg)
and phase_margin_n on the transistors (27.7 deg, in the clean CI run of 8de5e61, whose
blocks run ended SIGNOFF PASS with the blocks' phase margins of the table above), and the
substrate ties left out
beside MN make `make rules` report LU.b violations.

The residual offset is the mean of one part's offsets at POL low and POL high, which is
what a panel shows when POL inverts once a frame. At 0.10 mV (mean and 3 sigma) it is a
fortieth of the untrimmed offset and under a twentieth of a 10-bit step at 3.0 V. Most of
it comes from the output stage's devices outside the drive-branch chopper
([doc/design_review.rst](doc/design_review.rst), "Where the offset and the residual come
from").

The loop gain at 100 Hz, printed by the stability bench, is 67.7 dB to 76.7 dB with the
NMOS pair and 74.9 dB to 82.9 dB with the PMOS pair on the whole buffer, at POL low and at
POL high alike to 0.01 dB, in the same whole-buffer run. The 70 dB aimed at is missed by
the NMOS pair at ss_hot (67.7 dB, against 68.2 dB before the choppers) and met everywhere
else.

The model bench of the same blocks run puts the model's static error within 0.126 mV of the
transistors' over the whole sweep at every corner, and the model's phase margin with the
NMOS pair at 60.8 deg to 71.6 deg. The model takes POL as its last port and holds it in a
latch state of its own, which follows POL only while PD is high. Each instance can be given
a part's own offsets of each pair, one share that changes sign with POL and one that does
not. The agreement bench gives the model the offsets of one mismatch sample of the blocks
and compares its static error with that sample's transistors at both polarities, over the
sweep points at which both select the same pair. The frame record in
[doc/frame.rst](doc/frame.rst) (`make frame` at revision dfacb16, before the output sinks
were drawn in single fingers) runs ten models, with parameters from the chopped blocks at
POL low, on the gamma string through one 1080-line frame at tt, ss_hot and ff_hot: every
tap ends its line within 0.158 mV of its level (ff_hot) and wakes within 2.07 us (ss_hot).
The bank record in [doc/bank.rst](doc/bank.rst) (`make bank` at revision 16c271b) gives ten
models the offsets of the first ten mismatch samples of the offset bench at tt and 125 C and
runs them on the same string through two frames, with POL inverted before the second. On the
model, the worst tap's mean error over the two frames is 0.015, 0.019 and 0.042 of a 10-bit
step at tt, ss_hot and ff_hot (0.147 mV at ff_hot), where POL held low leaves 1.10 to 1.31
steps.

Every transient bench but the start-up bench starts in power-down with full supply and
bias, the offset bench from zero node voltages, and the static-error bench sweeps down from
VDD-0.2 V and back up from its one operating point. The stability bench still reaches some
of its points through ngspice's transient fallback, which signoff notes in both runs, with
a step of 10 ns over 10 us set in the deck. It breaks its loop with a series source, so the
loop is closed in DC and a settled operating point is all it needs.

The crossings of the ranges (ss at 3.6 V and -20 C, ff at 3.0 V and 125 C, and the passives
against the transistors) are recorded by `make crossings` in
[doc/crossings.rst](doc/crossings.rst), at revision 1e87947 (the circuit and layout of
16c271b) with the choppers in and POL low: every row is met at every crossing, and the
hand-over step over 20 mismatch samples at ss_cold is 10.84 mV.

## Using it

You need ngspice, OpenVAF and KLayout with the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with the packages of `requirements.txt`, and `signoff`, the sign-off command of this machine, which
the project uses as its judge and does not contain. Akerail has no digital logic, so it has
no logic bench and no OpenROAD flow.

| Command | What it does |
|---|---|
| `make sim` | draws the layout, then runs the gray-level function bench at tt and prints its figures |
| `make netlist` | netlists the symbol's testbench `xschem/akerail_tb.sch` with xschem into `build/xschem/akerail_tb.spice` |
| `make model` | compiles `model/akerail.va` with OpenVAF into `build/model/akerail.osdi` |
| `make gds` | draws the blocks and the buffer into `build/gds/` and pictures the buffer in `doc/layout.png` |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn buffer and writes `build/rules.log` |
| `make rules-record` | runs `make rules` and copies its log, with the command and the revision, to `doc/rules.log` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes `doc/crossings.log` |
| `make frame` | characterises the model at tt, ss_hot and ff_hot and runs the frame record, writing `doc/frame.log` and `doc/frame.png` |
| `make bank` | characterises the model at tt, ss_hot and ff_hot, runs ten mismatch samples of the offset bench and then two frames of opposite polarity on ten models with their offsets, writing `doc/bank.rst`, `doc/bank.log` and `doc/bank.png` |
| `make plots` | simulates the datasheet's curves on the extracted buffer, and the residual against the offset on the extracted blocks, and draws them into `doc/plots/` (about 12 minutes on 8 cores) |
| `make small-signal` | runs the small-signal bench (supply rejection, output impedance and noise) on both views at every corner and tabulates it in `doc/small_signal.rst` with `doc/small_signal.png` |
| `make test` | builds the model, draws the layout, runs the rules, the measurement tests, `signoff run` on every configuration in `signoff/`, then prints the open items |

`.ci/run` installs what the checks use and calls `make test`. On this machine (8 cores)
clean runs (`CI=true bash .ci/run` in a fresh clone, with an empty HOME) took 1696 s of
wall time at revision dfacb16, 1820 s at 9bf980b, which changed only documents, 2024 s at
bd412ca, 1941 s at 36d0351, which added the agreement bench, and 2000 s at 064861f, against
the 30 minutes aimed at, which stand in signoff/pending. In the run of 064861f the blocks
configuration took about 33 minutes (its rows 1690 s, its four faults 263 s), and the whole
buffer about 15 minutes beside it (its rows 837 s). The blocks run ended SIGNOFF PASS, with
model_agreement_mismatch at 0.409 mV, and the whole buffer SIGNOFF OPEN, for the area goal
alone. The first clean run with the choppers took 2849 s; the benches were
then shortened as [doc/failures.rst](doc/failures.rst), "CI over 30 minutes", records.
Before the choppers a clean run of b4392b1 took 1284 s.

## Using the symbol

`xschem/akerail.sym` places the buffer in an xschem schematic. Its pins follow the
`.subckt` line of `circuit/akerail.spice` (VDD, VSS, IBIAS, PD, VIN, VFB, VOUT, POL), and
it includes that file, which includes the blocks, into the netlist. Start xschem with the
kit's `xschemrc` and with `XSCHEM_USER_LIBRARY_PATH` set to `xschem/`, so that the
testbench finds the symbol. `xschem/akerail_tb.sch` feeds VIN through 10 kOhm, loads VOUT
with 2 kOhm and 100 pF, holds PD high for 2 us, and steps the source from 1.0 V across
GREF to VDD - 1.0 V at 5 us. `make netlist` writes its netlist, and `signoff sim
signoff/akerail_top.toml symbol --corner tt` runs it on the flat extraction. The bench has
no rows of its own; it prints the larger of the output's two errors, each averaged over
the last 0.5 us of a level. `tests/test_symbol.py` checks that the netlist's instance has
the subcircuit's ports in order.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one subcircuit a block, and `akerail.spice`, which wires them |
| `benches/` | one ngspice deck a bench, named as the rows expect |
| `measure/` | the measurements that `.meas` cannot make (transitions, hand-over step, settling, slope, phase margin, wake-up and hold at a polarity change), and the script that draws the datasheet's curves |
| `model/` | the Verilog-A model, its characterisation and agreement benches with their decks in `model/decks/`, and the frame and bank record scripts |
| `tests/` | pytest tests of the measurements on synthetic waveforms in `tests/cases/`, of the layout rules on GDS files written at test time and of the drawing script's current-density check, and the planted faults in `tests/faults/` |
| `xschem/` | the buffer's symbol `akerail.sym` and the testbench schematic `akerail_tb.sch` that places it |
| `layout/` | the drawing script, the script that pictures the layout and the script that measures LU.b and the wide-metal spacing |
| `records/` | the configuration of the crossings run, which CI does not run |
| `signoff/` | the sign-off configurations of the blocks and of the whole buffer, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design failures met so far, the crossings and frame records, the curves and the layout picture |
