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

## Results

The figures below come from `signoff run signoff/akerail.toml` (signoff 1.6c) on this
revision, with its report in `build/signoff/akerail/report.json`. Every figure is a
schematic simulation in ngspice with the kit's models, the leaves' estimated wire loads
and the inter-block wire loads of `circuit/akerail.spice`. No layout is drawn yet.

| Row | Limit | Worst figure | Corner | View | Status |
|---|---|---|---|---|---|
| quiescent_current | at most 600 uA | 435.9 uA | tt | schematic | met |
| static_error | at most 25 mV | 1.21 mV | ff_hot | schematic | met |
| offset_n | within 10 mV, mean and 3 sigma | 4.46 mV | tt, 125 C, 50 samples | schematic | met |
| offset_p | within 10 mV, mean and 3 sigma | 5.67 mV | tt, -20 C, 50 samples | schematic | met |
| transitions_rising | exactly 1 | 1 | all | schematic | met |
| transitions_falling | exactly 1 | 1 | all | schematic | met |
| handover_step | at most 25 mV | 7.51 mV | ff_hot | schematic | met |
| handover_step_mismatch | at most 25 mV, mean and 3 sigma | 9.25 mV | tt, 20 samples | schematic | met |
| slew_rising | at least 1 V/us | 2.82 V/us | ss_hot | schematic | met |
| slew_falling | at least 1 V/us | 2.39 V/us | ss_hot | schematic | met |
| phase_margin_n | at least 50 deg | 61.6 deg | ff_cold | schematic | met |
| phase_margin_p | at least 50 deg | 60.7 deg | ff_cold | schematic | met |
| wake_up | at most 4 us | 1.05 us | ss_hot | schematic | met |
| function_tt | at most 25 mV | 0.035 mV | tt | schematic | met |
| function | at most 25 mV | 1.21 mV | ff_hot | schematic | met |
| start_up | at most 25 mV | 0.58 mV | ff_hot | schematic | met |
| model_agreement | at most 5 mV | none | | | pending, no model yet |
| power_down_current (stretch) | at most 200 nA | 14.6 nA | ff_hot | schematic | met |
| phase_margin_n_stretch (stretch) | at least 60 deg | 61.6 deg | ff_cold | schematic | met |
| phase_margin_p_stretch (stretch) | at least 60 deg | 60.7 deg | ff_cold | schematic | met |

The run ends SIGNOFF OPEN, because the model row and the parts listed in
`signoff/pending` are not built yet. The layout, the model, the ladder frame record, two
planted faults, the crossings run and the datasheet stand there. Only SIGNOFF PASS is
signed off.

## Using it

You need ngspice with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the sign-off command of this machine, which the project
uses as its judge and does not contain.

| Command | What it does |
|---|---|
| `make sim` | runs the gray-level function bench at tt and prints its figures |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in `signoff/`, then prints the open items |

`.ci/run` installs what the checks use and calls `make test`. On this machine a clean run
takes about five minutes of wall time (271 s), of which the benches of the spec check take
227 s.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one subcircuit a block, and `akerail.spice`, which wires them |
| `benches/` | one ngspice deck a bench, named as the rows expect |
| `measure/` | the measurements that `.meas` cannot make (transitions, hand-over step, settling, slope, phase margin) |
| `tests/` | pytest tests of the measurements on synthetic waveforms in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design failures met so far |
