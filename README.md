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

SEL high selects the NMOS stage. In power-down the bias lines, the detector and both
output gates are clamped, and the supply current falls to a few nanoamperes.

## Layout

![Layout of the whole buffer](doc/layout.png)

The five blocks stand side by side, from the left the bias, the NMOS-input stage, the
PMOS-input stage, the detector and the output stage with its two Miller capacitors. Every
net between the blocks runs on a Metal4 track of its own along the bottom, with a VSS
shield between two tracks, and each block brings its ports out on full-height Metal3
columns at its left edge. SEL and SELB stand beyond the supply columns from the bias lines
and the stage outputs. The buffer measures 534.5 um by 130.2 um (akerail.area_um2 =
69,605 um2 in `signoff run signoff/akerail_top.toml` at revision 513baaa), above the 0.05 mm2 that was aimed
at. The outlines of the five blocks add up to 48,900 um2, and the side-by-side plan leaves
the space above the shorter blocks empty.

Both input pairs and the comparator pair are common-centroid over two rows (ABBA over
BAAB) with a dummy at each row end. Folding sources, tails, mirrors and the bias units are
interdigitated with end dummies, and the GREF divider is four equal rhigh units in one row
with a dummy at each end. MP and MN are each split into four finger groups with ties
between them, and the output current runs on 1 um wide tracks in the output block.

`make gds` draws every block and the buffer with `layout/draw.py`, a klayout.db script that
places the kit's PCells and reads every device size from `circuit/`. `make rules` runs
`layout/rules.py`, which measures two of the kit's rules itself. Every part of an N+ active
area outside an NWell must lie within 20 um of a substrate tie (LU.b), where the kit's deck
flags an N+ area only when no part of it does, and the wider spacing beside wide Metal1 to
Metal5 and TopMetal2 lines is measured over its parallel run.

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
the schematics. The offsets, the mismatch step and function_tt are judged on the blocks
alone, and every other row on both the blocks and the whole buffer.

The blocks figures come from `signoff run signoff/akerail.toml` at revision ab6a355 and the
whole-buffer figures from `signoff run signoff/akerail_top.toml` at the same revision, both
with signoff 1.6c on this machine. Each cell gives the worst figure and its corner.

| Row | Limit | Blocks, extracted | Whole buffer, extracted | Status |
|---|---|---|---|---|
| quiescent_current | at most 600 uA | 436.8 uA (tt) | 436.8 uA (tt) | met |
| static_error | at most 25 mV | 0.19 mV (ff_hot) | 0.19 mV (ff_hot) | met |
| offset_n | within 10 mV, mean and 3 sigma | -4.60 mV (tt, -20 C) | not judged | met |
| offset_p | within 10 mV, mean and 3 sigma | -4.22 mV (tt, 125 C) | not judged | met |
| transitions_rising, transitions_falling | exactly 1 | 1 (all) | 1 (all) | met |
| handover_step | at most 25 mV | 9.81 mV (ff_hot) | 9.82 mV (ff_hot) | met |
| handover_step_mismatch | at most 25 mV, mean and 3 sigma | 11.89 mV (tt, 20 samples) | not judged | met |
| slew_rising | at least 1 V/us | 2.06 V/us (ss_hot) | 2.06 V/us (ss_hot) | met |
| slew_falling | at least 1 V/us | 1.80 V/us (ss_hot) | 1.80 V/us (ss_hot) | met |
| phase_margin_n | at least 50 deg | 64.9 deg (ff_cold) | 64.6 deg (ff_cold) | met |
| phase_margin_p | at least 50 deg | 61.9 deg (ff_cold) | 61.7 deg (ff_cold) | met |
| wake_up | at most 4 us | 1.86 us (ss_hot) | 1.87 us (ss_hot) | met |
| function_tt | at most 25 mV | 0.038 mV (tt) | not judged | met |
| function | at most 25 mV | 0.19 mV (ff_hot) | 0.19 mV (ff_hot) | met |
| start_up | at most 25 mV | 0.052 mV (ff_hot) | 0.052 mV (ff_hot) | met |
| model_agreement | at most 5 mV | 0.124 mV (ff_hot) | not judged | met |
| power_down_current (stretch) | at most 200 nA | 15.3 nA (ff_hot) | 15.3 nA (ff_hot) | met |
| phase_margin_n_stretch, phase_margin_p_stretch (stretch) | at least 60 deg | 61.9 deg (ff_cold) | 61.7 deg (ff_cold) | met |

Both runs end SIGNOFF PASS. The whole buffer has zero DRC errors in the kit's deck and
matches its schematic in LVS. The planted faults are caught: the exchanged select lines
fail function_tt, both Miller capacitors at a quarter of their area fail phase_margin_n on
the transistors and model_phase_margin_n on the model, and the substrate ties left out
beside MN make `make rules` report LU.b violations. `signoff/pending` holds no open item.
Only SIGNOFF PASS is signed off.

The model bench of the same blocks run puts the model's static error within 0.124 mV of the
transistors' over the whole sweep at every corner, and the model's phase margins within
4 deg of theirs. The frame record in [doc/frame.rst](doc/frame.rst) runs ten models on the
gamma string through one 1080-line frame at tt, ss_hot and ff_hot.

On the extracted buffer, several benches find their first operating point only through
ngspice's transient fallback, and signoff notes each of them. The stability bench breaks
its loop with a series source, so the loop is closed in DC and any operating point settles
it. The other benches settle for microseconds before they measure.

The crossings of the ranges (ss at 3.6 V and -20 C, ff at 3.0 V and 125 C, and the passives
against the transistors) are recorded by `make crossings` in
[doc/crossings.rst](doc/crossings.rst).

## Using it

You need ngspice, OpenVAF and KLayout with the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with the packages of `requirements.txt`, and `signoff`, the sign-off command of this machine, which
the project uses as its judge and does not contain. Akerail has no digital logic, so it has
no logic bench and no OpenROAD flow.

| Command | What it does |
|---|---|
| `make sim` | runs the gray-level function bench at tt and prints its figures |
| `make model` | compiles `model/akerail.va` with OpenVAF into `build/model/akerail.osdi` |
| `make gds` | draws the blocks and the buffer into `build/gds/` and pictures the buffer in `doc/layout.png` |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn buffer |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes `doc/crossings.log` |
| `make frame` | characterises the model at tt, ss_hot and ff_hot and runs the frame record, writing `doc/frame.log` and `doc/frame.png` |
| `make plots` | simulates the datasheet's curves on the extracted buffer and draws them into `doc/plots/` |
| `make test` | builds the model, draws the layout, runs the rules, the measurement tests, `signoff run` on every configuration in `signoff/`, then prints the open items |

`.ci/run` installs what the checks use and calls `make test`. On this machine (8 cores) a
clean run of revision b4392b1 took 1284 s of wall time, about 21 minutes.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one subcircuit a block, and `akerail.spice`, which wires them |
| `benches/` | one ngspice deck a bench, named as the rows expect |
| `measure/` | the measurements that `.meas` cannot make (transitions, hand-over step, settling, slope, phase margin), and the script that draws the datasheet's curves |
| `model/` | the Verilog-A model, its characterisation bench with the block decks in `model/decks/`, and the frame record script |
| `tests/` | pytest tests of the measurements on synthetic waveforms in `tests/cases/`, of the layout rules on GDS files written at test time, and the planted faults in `tests/faults/` |
| `layout/` | the drawing script, the script that pictures the layout and the script that measures LU.b and the wide-metal spacing |
| `records/` | the configuration of the crossings run, which CI does not run |
| `signoff/` | the sign-off configurations of the blocks and of the whole buffer, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design failures met so far, the crossings and frame records, the curves and the layout picture |
