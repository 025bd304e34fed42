Akerail datasheet
=================

Akerail is a unity-gain, rail-to-rail buffer for the gamma reference of a TFT-LCD source
driver, built from the 3.3 V devices (sg13_hv) of IHP SG13G2. It copies a gamma level from
0.2 V to VDD - 0.2 V onto a tap of the driver's resistor string, holds the tap within 25 mV
of its input while it drives 2 kOhm and 100 pF, and wakes from power-down within 4 us, so
that the driver can switch it off between line periods.

Two complete input stages, one with an NMOS pair and one with a PMOS pair, are always
biased and always see the input. A comparator with hysteresis around GREF = VDD/2 selects
the NMOS stage above GREF and the PMOS stage below it. The selected stage drives the
class-AB output stage, and the other stage's output current is steered into a park node
held at the quiescent gate voltage of the output device, so the parked stage stays at its
operating point and the output steps by no more than about 10 mV at the hand-over. Both Miller
capacitors are cap_cmim, and the GREF divider is rhigh.

The offset of each buffer is chopped by polarity inversion. POL, taken while PD is high,
exchanges the gates of each input pair, the output branches of each stage and the source
and sink of the output stage's drive branch, so the offset changes sign while the signal
keeps its own. Every row of the specification is met at either level of POL, and a driver
that inverts POL once a frame shows each tap at a residual offset of about 0.1 mV (mean and
3 sigma), a thirtieth of a 10-bit step at 3.3 V.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V
   * - VIN
     - input
     - gamma level, 0.2 V to VDD - 0.2 V, from a source of up to 10 kOhm
   * - VFB
     - input
     - feedback sense, tied to VOUT at the tap of the string
   * - VOUT
     - output
     - drives the tap, 2 kOhm to mid-supply in parallel with up to 100 pF
   * - IBIAS
     - input
     - 10 uA sunk into the pin from a current source at VDD (the pin sits at 2.17 V at tt)
   * - PD
     - input
     - power-down, active high, CMOS levels of VDD
   * - POL
     - input
     - offset polarity, CMOS levels of VDD, taken while PD is high and held while PD is low;
       tie it low for a buffer that never inverts

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 3.0 V to 3.6 V
   * - Temperature
     - -20 C to 125 C
   * - Input level
     - 0.2 V to VDD - 0.2 V, source resistance up to 10 kOhm
   * - Load
     - 2 kOhm to mid-supply in parallel with up to 100 pF
   * - Bias current
     - 10 uA into IBIAS
   * - Corners judged
     - tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 125 C), ff_cold (3.6 V,
       -20 C), ff_hot (3.6 V, 125 C), with worst-case passives on the slow corners and
       best-case passives on the fast ones

Using the buffer
----------------

The figures in this section come from the whole buffer's extracted layout in the run named
under electrical characteristics, at revision e1b0487 and at POL low. The comparator
thresholds come from the detector block of the model bench in the blocks run of the same
revision, and the IBIAS pin voltage from the quiescent deck of the whole-buffer run of
revision 16c271b, with a measurement of v(ibias) added to a copy of it.

Tie VFB to VOUT at the tap itself, so that the drop along the wire to the tap is inside
the loop. Feed IBIAS from a current source of 10 uA at VDD. Every bias current of the
buffer is mirrored from it.

In simulation the awake buffer needs no nodeset, initial condition or option of its own.
With PD low and POL tied to a rail, ngspice reaches its operating point by Newton's method
or gmin stepping at every corner, with or without a DC load at VOUT, and with two buffers
driving adjacent ladder taps (rows op_plain and op_ladder, which also turn off ngspice's
transient fallback). A deck that starts with PD high is different: the folding, tail and
cascode nodes of the stages then have no DC path. Without a node shunt (``.option
rshunt=1e12``, 1 TOhm from every node to ground) ngspice found no such operating point at
ff_cold and needed its transient fallback at ss_cold and tt (the handover, slew and
quiescent benches on the extracted buffer at revision 45b1816, run without the shunt). The sign-off runs use ``method=gear reltol=1e-4 rshunt=1e12``, and the two op
benches take the shunt out again.

With VIN from an ideal source, the output is stable into the full load with either stage
selected, with at least 61 deg of phase margin at every corner on the extracted layout, at
either level of POL. From a 10 kOhm source the PMOS pair's margin at ff_cold falls below
60 deg, so the stretch row fails there, while the 50 deg row holds. It slews at 1.8 V/us
or more into the full load, and after gray-level steps across GREF and out to 0.2 V and
VDD - 0.2 V it settles to within 0.2 mV in 5 us.

As the input crosses GREF, the comparator hands the output over to the other stage. The
output then steps by up to 10 mV on the extracted layout, and the comparator kicks VIN by
up to 2.7 mV through a 10 kOhm source just before SEL switches. The hysteresis is 34 mV
wide at tt (1.632 V to 1.666 V), from 19 mV at ss_cold to 61 mV at ff_hot, so a level that
rests near GREF selects one stage and keeps it.

Assert PD to switch the buffer off. Every bias line is then clamped, the divider and the
comparator are cut off, and both output devices are off, so VOUT is left at high impedance
and the supply current falls to leakage, at most 22.5 nA at ff_hot with the bias current
off. Between line periods a string driven by several buffers therefore settles toward its
mean level. After PD is released with the input at 2.8 V, the output is within 5 mV of its
final value in under 1.9 us at every corner. After a supply ramp from 0 V in 10 us with PD
low, the output settles to within 0.06 mV of its input.

Polarity inversion
------------------

POL chops the offset of the buffer. It exchanges the gates of each input pair, the output
branches of each stage and the source and sink of the output stage's drive branch, so every
mismatch of the signal path changes sign with POL while the signal keeps its own. A driver
that inverts POL once a frame shows each tap at the mean of the two frames, which carries
only the residual offset. Tie POL low for a buffer that never inverts.

POL is taken by a latch that is transparent while PD is high and holds while PD is low.
Change POL during a power-down (PD high), and the buffer wakes with the new polarity when
PD is released. An edge of POL while the buffer is awake (PD low) has no effect until the
next power-down. The figures below come from the polarity bench on the whole buffer,
extracted, in ``signoff run signoff/akerail_top.toml`` at revision e1b0487, at every
corner; the latch delay was read from that bench's waveform file, the other figures are
the bench's own. In that bench PD is high for 1 us at a time, POL changes while PD is low
and the input is 2.8 V, then 0.4 V.

.. list-table::
   :header-rows: 1
   :widths: 40 36 24

   * - Event
     - Behaviour
     - Worst figure
   * - PD rises with POL at a new level
     - CHOP takes POL, measured from PD crossing VDD/2 to CHOP crossing VDD/2
     - 3.2 ns (ss_hot)
   * - PD falls after a change of POL
     - CHOP holds; VOUT is within 5 mV of its final level (wake_up_polarity, at most 4 us)
     - 2.04 us (ss_hot)
   * - POL edge while PD is low
     - CHOP does not move; VOUT moves by at most 1 mV until the next power-down
       (polarity_hold)
     - 0.015 mV (ff_hot)
   * - supply ramp with PD low
     - CHOP powers up low, the state of a buffer with POL tied low (start_up bench, which
       checks CHOP)
     - met at every corner

Hold PD high for at least 1 us with full supply and bias before each release, as every
transient bench does; the 3.2 ns is the latch alone, and the buffer's wake time is counted
from the release of PD.

Electrical characteristics
--------------------------

Each cell gives the worst figure over the corners, and the corner where it occurs. The
blocks, whole-buffer and model figures come from revision e1b0487, except the blocks' phase
margins, which come from ``signoff sim signoff/akerail.toml stability`` at every corner with
the deck of revision ccf0335 (the blocks run lost that bench's operating point at ff_cold,
see doc/failures.rst, "Stability bench lost by its own nodesets"). The schematic figures
come from the commands below at revision ccf0335. The views are these, and each names its
run.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - View
     - Run
   * - Blocks
     - every block drawn and extracted with its own wiring capacitance, joined with no wiring
       between them: ``signoff run signoff/akerail.toml``
   * - Whole buffer
     - the flat extraction of the drawn buffer, wiring between the blocks included, after
       DRC and LVS: ``signoff run signoff/akerail_top.toml``, which met every row and ended
       SIGNOFF OPEN for the area goal alone
   * - Model
     - the Verilog-A model with its parameters from the extracted blocks at each corner, in
       the benches that it can run: the model bench of the blocks run
   * - Schematic
     - the hand-written subcircuits, with no wiring capacitance: ``signoff sim
       signoff/akerail_top.toml quiescent static_error handover slew stability wake
       power_down function polarity start_up --schematic`` for the rows at both polarities,
       and ``signoff sim signoff/akerail.toml offset handover function --schematic`` for
       the rows under mismatch and function_tt

With POL low
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Row
     - Limit
     - Blocks
     - Whole buffer
     - Model
     - Schematic
   * - quiescent_current
     - at most 600 uA
     - 436.9 uA (tt)
     - 436.9 uA (tt)
     - 420.7 uA (tt)
     - 435.9 uA (tt)
   * - static_error
     - at most 25 mV
     - 0.196 mV (ff_hot)
     - 0.196 mV (ff_hot)
     - 0.230 mV (ff_hot)
     - 0.196 mV (ff_hot)
   * - transitions_rising, transitions_falling
     - exactly 1
     - 1 (every corner)
     - 1 (every corner)
     -
     - 1 (every corner)
   * - handover_step
     - at most 25 mV
     - 9.67 mV (ff_hot)
     - 9.66 mV (ff_hot)
     -
     - 10.08 mV (ff_hot)
   * - handover_step_mismatch
     - at most 25 mV
     - 11.71 mV (tt, 20 samples)
     - not judged
     -
     - 11.88 mV (tt, 20 samples)
   * - slew_rising
     - at least 1 V/us
     - 2.05 V/us (ss_hot)
     - 2.05 V/us (ss_hot)
     - 1.82 V/us (ss_hot)
     - 2.07 V/us (ss_hot)
   * - slew_falling
     - at least 1 V/us
     - 1.80 V/us (ss_hot)
     - 1.80 V/us (ss_hot)
     - 1.75 V/us (ss_hot)
     - 1.81 V/us (ss_hot)
   * - phase_margin_n
     - at least 50 deg
     - 64.0 deg (ff_cold)
     - 63.8 deg (ff_cold)
     - 60.8 deg (ff_cold)
     - 64.9 deg (ff_cold)
   * - phase_margin_p
     - at least 50 deg
     - 61.1 deg (ff_cold)
     - 61.0 deg (ff_cold)
     - 59.8 deg (ff_cold)
     - 62.0 deg (ff_cold)
   * - wake_up
     - at most 4 us
     - 1.87 us (ss_hot)
     - 1.87 us (ss_hot)
     - 1.87 us (ss_hot), fitted
     - 1.83 us (ss_hot)
   * - function_tt
     - at most 25 mV
     - 0.039 mV (tt)
     - not judged
     - 0.057 mV (tt)
     - 0.038 mV (tt)
   * - function
     - at most 25 mV
     - 0.196 mV (ff_hot)
     - 0.196 mV (ff_hot)
     - 0.230 mV (ff_hot)
     - 0.196 mV (ff_hot)
   * - start_up
     - at most 25 mV
     - 0.054 mV (ff_hot)
     - 0.054 mV (ff_hot)
     -
     - 0.054 mV (ff_hot)
   * - model_agreement
     - at most 5 mV
     - 0.126 mV (ff_hot)
     - not judged
     - the same run
     - not judged
   * - power_down_current (stretch)
     - at most 200 nA
     - 22.5 nA (ff_hot)
     - 22.5 nA (ff_hot)
     - 21.5 nA (ff_hot)
     - 21.5 nA (ff_hot)
   * - phase_margin_n_stretch, phase_margin_p_stretch (stretch), met with VIN from an ideal
       source and failing at ff_cold (PMOS pair) with VIN from a 10 kOhm source
     - at least 60 deg
     - 61.1 deg (ff_cold)
     - 61.0 deg (ff_cold)
     - 59.8 deg (ff_cold), PMOS pair; the model has no row here
     - 62.0 deg (ff_cold)
   * - model_phase_margin_n (own row)
     - at least 50 deg
     -
     -
     - 60.8 deg (ff_cold)
     -
   * - loop gain at 100 Hz, NMOS pair (aim, no row)
     - at least 70 dB aimed at
     - 67.8 dB (ss_hot)
     - 67.7 dB (ss_hot)
     - 73.1 dB (ss_hot)
     - 68.0 dB (ss_hot)
   * - loop gain at 100 Hz, PMOS pair (aim, no row)
     - at least 70 dB aimed at
     - 74.9 dB (ff_hot)
     - 74.9 dB (ff_hot)
     -
     - 75.0 dB (ff_hot)

The model has
no mismatch of its own and no inner nets that the hand-over and start-up benches probe, so
those cells are empty. Its quiescent current is read with the input at 1.0 V, where the
PMOS stage is selected. Its wake time is not a prediction, because the model bench fits
the bias time constant of the model to the wake bench on the extracted blocks at each
corner. The model's loop gain is that of the NMOS pair.

With POL high
~~~~~~~~~~~~~

The rows at POL high run their bench with ``.param pol=1``, where the signal passes the
other cascode branch and the other switches of every chopper. They are judged on the whole
buffer; the blocks run does not take them. The polarity rows change POL between
power-downs.

.. list-table::
   :header-rows: 1
   :widths: 30 18 26 26

   * - Row
     - Limit
     - Whole buffer
     - Schematic
   * - static_error_inverted
     - at most 25 mV
     - 0.196 mV (ff_hot)
     - 0.196 mV (ff_hot)
   * - transitions_rising_inverted, transitions_falling_inverted
     - exactly 1
     - 1 (every corner)
     - 1 (every corner)
   * - handover_step_inverted
     - at most 25 mV
     - 9.76 mV (ff_hot)
     - 10.08 mV (ff_hot)
   * - slew_rising_inverted
     - at least 1 V/us
     - 2.05 V/us (ss_hot)
     - 2.07 V/us (ss_hot)
   * - slew_falling_inverted
     - at least 1 V/us
     - 1.80 V/us (ss_hot)
     - 1.81 V/us (ss_hot)
   * - phase_margin_n_inverted
     - at least 50 deg
     - 63.8 deg (ff_cold)
     - 64.9 deg (ff_cold)
   * - phase_margin_p_inverted
     - at least 50 deg
     - 61.1 deg (ff_cold)
     - 62.0 deg (ff_cold)
   * - function_inverted
     - at most 25 mV
     - 0.196 mV (ff_hot)
     - 0.196 mV (ff_hot)
   * - wake_up_polarity
     - at most 4 us
     - 2.04 us (ss_hot)
     - 1.95 us (ss_hot)
   * - polarity_hold
     - at most 1 mV
     - 0.015 mV (ff_hot)
     - 0.005 mV (ss_hot)
   * - loop gain at 100 Hz, NMOS pair (aim, no row)
     - at least 70 dB aimed at
     - 67.7 dB (ss_hot)
     - 68.0 dB (ss_hot)

Small-signal characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The small-signal testbench closes the loop, drives VIN through 10 kOhm and loads VOUT with
2 kOhm to mid-supply and 100 pF. Each pair is selected by its own level, VDD/2 + 0.4 V for
the NMOS pair and VDD/2 - 0.4 V for the PMOS pair, and each cell gives the worse of POL low
and POL high. The supply rejection is taken with 1 V of ripple on VDD, and the output
impedance includes the load. The input noise is referred to the source and includes its
10 kOhm (12.9 nV/rtHz at 27 C). The figures come from the small_signal bench of ``signoff
run signoff/akerail_top.toml`` (whole buffer, extracted) at revision e1b0487. The blocks
view gives the same figures within 0.1 dB and 2 %, and ``doc/small_signal.rst`` lists
every point of both views.

Note that ``.noise`` sees the awake, settled buffer and not its power-down at every line, so
every noise figure is an estimate for the awake buffer. The output noise is held to at most
0.29 mV rms from 1 Hz to 10 MHz, a tenth of a 10-bit step at 3.0 V, by the row
output_noise on both views, and it is at most 0.098 mV (ff_hot, PMOS pair).

=====================================  ====  ======  =======  ======  =======  ======
Figure                                 Pair  tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  ====  ======  =======  ======  =======  ======
PSRR at 100 Hz (dB)                    NMOS  86.4    86.9     84.9    75.8     76.0
PSRR at 100 Hz (dB)                    PMOS  88.9    89.8     87.2    79.4     77.8
PSRR at 10 kHz (dB)                    NMOS  49.9    49.4     47.3    51.8     49.7
PSRR at 10 kHz (dB)                    PMOS  50.0    49.9     47.2    52.0     49.3
PSRR at 130 kHz (dB)                   NMOS  27.7    27.1     25.1    29.5     27.4
PSRR at 130 kHz (dB)                   PMOS  27.7    27.6     25.0    29.7     27.1
PSRR at 259 kHz (dB)                   NMOS  21.7    21.1     19.2    23.5     21.5
PSRR at 259 kHz (dB)                   PMOS  21.7    21.6     19.0    23.7     21.1
PSRR at 1 MHz (dB)                     NMOS  10.4    10.0     8.7     11.9     10.2
PSRR at 1 MHz (dB)                     PMOS  10.0    10.0     7.9     11.8     9.3
Output impedance at 1 kHz (Ohm)        NMOS  0.202   0.208    0.337   0.158    0.254
Output impedance at 1 kHz (Ohm)        PMOS  0.154   0.138    0.268   0.115    0.213
Output impedance at 1 MHz (Ohm)        NMOS  191     194      290     139      223
Output impedance at 1 MHz (Ohm)        PMOS  154     138      256     108      209
Input noise at 1 kHz (nV/rtHz)         NMOS  168     160      209     145      190
Input noise at 1 kHz (nV/rtHz)         PMOS  168     154      212     144      198
Input noise at 100 kHz (nV/rtHz)       NMOS  44.6    41.6     57.5    38.4     53.4
Input noise at 100 kHz (nV/rtHz)       PMOS  46.4    41.0     60.6    39.5     58.4
Output noise, 1 Hz to 10 MHz (uV rms)  NMOS  72.2    64.9     79.1    70.3     85.5
Output noise, 1 Hz to 10 MHz (uV rms)  PMOS  82.0    72.5     89.5    79.7     98.1
=====================================  ====  ======  =======  ======  =======  ======

Above the dominant pole, near 1 kHz, the Miller capacitor ties the gate of the output PMOS
to VOUT while its source follows VDD, so the supply rejection falls by 20 dB a decade
towards the loop's unity-gain frequency. A ripple at the line rate repeats every line and
does not change sign with POL, so it adds to the residual offset of every tap.

.. image:: small_signal.png
   :width: 100%

Supply rejection and output noise density of each pair against frequency at tt (tt,
3.3 V, 27 C), POL low, load 2 kOhm to mid-supply with 100 pF, extracted layout of the
whole buffer (``make small-signal``, see ``doc/small_signal.rst`` for its revision).

With POL inverted once a frame, each buffer's untrimmed offset alternates at half the frame
rate, 30 Hz in a 60 Hz panel, and its amplitude is that offset. The offset bench gives
4.96 mV for the NMOS pair (tt, -20 C) and 4.06 mV for the PMOS pair (tt, 125 C), the worse
end of mean and 3 sigma over 50 mismatch samples on the blocks (``signoff run
signoff/akerail.toml`` at revision e1b0487). The eye sees the residual, the mean of the two
frames, which is at most 0.104 mV in the same run.

Offsets and residuals
~~~~~~~~~~~~~~~~~~~~~

The offset bench wakes one part four times in one transient: the NMOS pair and the PMOS
pair at POL low, then at POL high. Each offset is the worse end of the mean plus or minus 3
sigma over 50 fixed-seed mismatch samples at tt, at -20 C and at 125 C. The residual is the
mean of a part's offsets at POL low and POL high, which is what a panel shows when the
driver inverts POL once a frame; its row takes the worse of the two temperatures in the
same way.

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 18 34

   * - Row
     - Limit
     - Blocks
     - Schematic
     - Model
   * - offset_n
     - within 10 mV
     - 4.96 mV (tt, -20 C)
     - 4.43 mV (tt, 125 C)
     - takes a part's offsets as instance parameters
   * - offset_p
     - within 10 mV
     - 4.06 mV (tt, 125 C)
     - -5.65 mV (tt, 125 C)
     - takes a part's offsets as instance parameters
   * - residual_n
     - within 1 mV
     - 0.104 mV (tt, 125 C)
     - 0.107 mV (tt, 125 C)
     - the mean of the part's two offsets, by construction
   * - residual_p
     - within 1 mV
     - 0.058 mV (tt, 125 C)
     - 0.048 mV (tt, 125 C)
     - the mean of the part's two offsets, by construction
   * - model_agreement_mismatch (own row)
     - at most 1 mV
     - 
     - 
     - 0.279 mV (tt, sample 4 of 5), in ``signoff run signoff/akerail.toml`` at
       revision e1b0487

The whole buffer is not run under mismatch, as signoff notes in its run. The model has no
mismatch of its own: each instance takes a part's offsets of each pair, one share that
changes sign with POL and one that does not (see the behavioural model below), and
model_agreement_mismatch holds its static error to that part's transistors at both
polarities.

.. image:: plots/residual.png
   :alt: Residual against untrimmed offset over 50 mismatch samples

Residual offset, the mean of one part's offsets at POL low and POL high, against the
untrimmed offset at each polarity, for 50 mismatch samples at tt (tt, 3.3 V, 125 C), each
block extracted and joined with no wiring between them. VIN at VDD/2 + 0.4 V for the NMOS
pair and VDD/2 - 0.4 V for the PMOS pair through 10 kOhm, no load. The solid line is the
mean residual and the dashed lines its 3 sigma. With the NMOS pair the offset at POL low
has a mean of 0.215 mV, a 3 sigma of 4.63 mV and a largest magnitude of 4.55 mV, and the
residual a mean of 0.057 mV, a 3 sigma of 0.047 mV and a largest magnitude of 0.084 mV.
With the PMOS pair the offset at POL low has a mean of 0.055 mV, a 3 sigma of 4.01 mV and
a largest magnitude of 3.77 mV, and the residual a mean of 0.006 mV, a 3 sigma of 0.052 mV
and a largest magnitude of 0.040 mV. The limit on mean and 3 sigma is within +/-10 mV for
the offset and within +/-1 mV for the residual. Blocks, ``make plots`` with the circuit
and layout of revision fed38e7.

The bank record in ``doc/bank.rst`` (``make bank`` at revision 16c271b, model, with each
buffer's offsets from one mismatch sample of the extracted blocks at tt and 125 C) runs ten
buffers on the gamma string through two frames of opposite polarity. The worst tap's mean
error over the two frames is 0.015, 0.019 and 0.042 of a 10-bit step at tt, ss_hot and
ff_hot (0.147 mV at ff_hot), against at most half a step aimed at. With POL held low in both
frames the same bank leaves 1.19, 1.31 and 1.10 steps (3.82 mV to 3.86 mV, tap 5).

.. image:: bank.png
   :alt: Each tap's error in 10-bit steps, with POL inverted and held low

Each tap's error in 10-bit steps at tt, ss_hot and ff_hot, for the taps driven by the NMOS
pair (positive set) and the PMOS pair (negative set): the mean of the two frames with POL
held low (grey), the mean with POL inverted (blue), and the first and second frame with POL
inverted (triangles). Dashed lines at half a step. Model, ``make bank`` at revision 16c271b.

The comparator thresholds, from the detector block alone at each corner of the model bench
in the blocks run, are these.

.. list-table::
   :header-rows: 1

   * - Corner
     - SEL rises at VIN
     - SEL falls at VIN
     - Delay for a 0.2 V overdrive
   * - tt, 3.3 V
     - 1.670 V
     - 1.628 V
     - 40 ns
   * - ss_cold, 3.0 V
     - 1.519 V
     - 1.480 V
     - 38 ns
   * - ss_hot, 3.0 V
     - 1.523 V
     - 1.474 V
     - 44 ns
   * - ff_cold, 3.6 V
     - 1.818 V
     - 1.780 V
     - 38 ns
   * - ff_hot, 3.6 V
     - 1.821 V
     - 1.775 V
     - 44 ns

The behavioural model
---------------------

``model/akerail.va`` is a Verilog-A model of the whole buffer with its pins. ``make model``
compiles it with OpenVAF into ``build/model/akerail.osdi``. Load it with ``osdi`` in your
``.spiceinit`` and place it as an N element, ``nbuffer VDD VSS IBIAS PD VIN VFB VOUT POL
akerail_model``, with a ``.model akerail_model akerail`` card. The model bench writes such a
card for its corner, ``akerail_CORNER.model``, into its run folder.

Each stage of the model has an offset that depends on the input level, a finite gain, its
transconductance into the Miller capacitance and a current limit, which sets the slew rate.
Half of each stage's current passes a lag at its mirror pole. The level detector is a state
driven through positive feedback, ds/dt = (tanh(k (VIN - GREF) + h s) - s)/tau, whose two
stable states give the hysteresis. It blends the two stages' currents with no event. The
output stage has its transconductance, an output conductance, current limits and a clamp
near each rail. A first-order bias state scales every current, so that power-down and wake
are continuous as well.

POL is held in a second state of the same form, driven by POL only while PD is high, so an
edge of POL while PD is low has no effect until the next power-down. In an operating point
or a DC sweep the state is taken from POL whatever PD is, because ngspice sets no nodeset on
an inner net of the model; a DC testbench drives POL from the level that it wants the latch
to hold. The state is read as CHOP, ``v(nbuffer#chop)``, a logic level of VDD.

Each instance can carry a part's own offsets as instance parameters, all zero by default and
in volts, added to the offsets of the card:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Offset of
     - Sign at POL high
   * - vos_n_chopped
     - the NMOS-input stage, as it reads at POL low
     - inverted
   * - vos_n_fixed
     - the NMOS-input stage
     - kept
   * - vos_p_chopped
     - the PMOS-input stage, as it reads at POL low
     - inverted
   * - vos_p_fixed
     - the PMOS-input stage
     - kept

A part whose offset bench gives an offset of a at POL low and b at POL high takes (a - b)/2
as its changing offset and (a + b)/2, less the model's own offset at the same level, as its
fixed one. The agreement bench (``signoff sim signoff/akerail.toml agreement``) does this
for one mismatch sample of the extracted blocks at a time and compares the model's static
error with that sample's at both polarities, over the sweep points at which both select the
same pair; the model's detector keeps the thresholds of its characterisation, so a few
points beside the hand-over are left out.

Every parameter comes from block decks in ``model/decks/`` run on the extracted blocks at
the corner of the run, and nothing is kept between runs. The bench then runs the
static-error sweep of the static_error bench on the model and on the transistors, and the
stability bench on the model alone; the stability bench gives the transistors' phase
margin. The table comes from the model bench of ``signoff run signoff/akerail.toml`` at
revision e1b0487, and the transistors' phase margins from the stability runs of ccf0335
named under electrical characteristics.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm n / p (uS)
     - GBW n / p (MHz)
     - Current limit over Cc, n / p (V/us)
     - Cc (pF)
     - Phase margin n / p, model (deg)
     - Phase margin n / p, transistors (deg)
     - Static error difference (mV)
   * - tt
     - 88.6 / 83.6
     - 1.73 / 1.63
     - 2.60 / 2.48
     - 8.16
     - 66.3 / 63.4
     - 66.7 / 63.8
     - 0.028
   * - ss_cold
     - 90.9 / 90.6
     - 1.61 / 1.61
     - 2.28 / 2.25
     - 8.97
     - 69.3 / 65.0
     - 68.2 / 64.6
     - 0.023
   * - ss_hot
     - 71.6 / 66.6
     - 1.27 / 1.18
     - 2.30 / 2.25
     - 8.97
     - 71.6 / 67.6
     - 69.6 / 66.8
     - 0.033
   * - ff_cold
     - 100.2 / 95.5
     - 2.17 / 2.07
     - 2.99 / 2.78
     - 7.35
     - 60.8 / 59.8
     - 64.0 / 61.1
     - 0.074
   * - ff_hot
     - 78.3 / 70.0
     - 1.70 / 1.52
     - 2.95 / 2.78
     - 7.35
     - 66.5 / 62.9
     - 65.5 / 63.4
     - 0.126

The frame record in ``doc/frame.rst`` (``make frame`` at revision dfacb16) runs ten models,
with parameters from the chopped blocks at POL low, on the gamma string through one frame
of a 1080-line panel at 60 Hz. The worst error of any tap at the end of a line is
0.158 mV (ff_hot), and the worst wake time is 2.07 us (ss_hot), both on the model.

Curves
------

Every curve is drawn by ``make plots`` (``python3 measure/plots.py -j 2``) from fresh
``signoff sim`` runs of the extracted whole buffer, with the circuit and layout of revision
fed38e7, at POL low. Each caption gives the conditions of its curve. The residual plot
stands under "Offsets and residuals" above.

.. image:: plots/static_error.png
   :alt: Static error against input level

Static error VOUT - VIN against VIN, swept from 0.2 V to VDD - 0.2 V in 10 mV steps up
(solid) and down (dashed), at tt (tt, 3.3 V, 27 C), ss_hot (ss, wcs, 3.0 V, 125 C) and
ff_hot (ff, bcs, 3.6 V, 125 C). Source 10 kOhm, load 2 kOhm to mid-supply (DC), extracted
layout of the whole buffer. The largest error is 0.196 mV at ff_hot, the limit at most 25
mV.

.. image:: plots/handover.png
   :alt: Hand-over transient

Hand-over between the input pairs at tt (tt, 3.3 V, 27 C). SRC ramps from 0 V to VDD in 10
us and back through a 10 kOhm source, load 2 kOhm to mid-supply with 100 pF, extracted
layout of the whole buffer. The lower plots show the comparator's kick on VIN (VIN - SRC)
around each SEL edge. It peaks 2.15 mV from the level 0.4 us to 0.2 us before the edge, 2
ns after SEL crosses VDD/2, as the hand-over bench prints (2.15 mV). The output step at
the hand-over is 5.58 mV.

.. image:: plots/slew.png
   :alt: Slew step

Output response to a source step from 0.5 V to 2.8 V and back at tt (tt, 3.3 V, 27 C) and
ss_hot (ss, wcs, 3.0 V, 125 C). Source 10 kOhm, load 2 kOhm to mid-supply with 100 pF,
extracted layout of the whole buffer. The slew rate from 20 % to 80 % is 2.37 V/us rising
and 2.10 V/us falling at tt, 2.05 V/us rising and 1.80 V/us falling at ss_hot, the limit
at least 1 V/us.

.. image:: plots/stability.png
   :alt: Loop gain and phase

Loop gain -v(VOUT)/v(VFB), broken at VFB by a series source, with each input pair selected
at two input levels (solid nearer mid-supply), at tt (tt, 3.3 V, 27 C) and ff_cold (ff,
bcs, 3.6 V, -20 C). VIN from an ideal source, load 2 kOhm to mid-supply with 100 pF,
extracted layout of the whole buffer. The smallest phase margin is 61.0 deg (PMOS pair,
ff_cold), the limit at least 50 deg.

.. image:: plots/wake.png
   :alt: Wake from power-down

Wake from power-down at ss_hot (ss, wcs, 3.0 V, 125 C) and tt (tt, 3.3 V, 27 C). PD is
released through 1 kOhm with VIN at 2.8 V from a 10 kOhm source, load 2 kOhm to mid-supply
with 100 pF, extracted layout of the whole buffer. VOUT is within 5 mV of its final level
1.87 us at ss_hot and 1.24 us at tt after the release, the limit at most 4 us.

Layout
------

.. image:: layout.png
   :alt: Layout of the whole buffer

The buffer measures 451.8 um by 147.1 um, 66,445 um2 (akerail.area_um2 in ``signoff run
signoff/akerail_top.toml`` at revision e1b0487), more than the 50,000 um2 that is aimed at;
the outlines of the six blocks alone add up to about 50,150 um2 (design review, "Area
budget", which counts 49,579 um2 before the comparator's mend of 45b1816).
From the left, it holds the polarity latch, the bias block with the detector above it, the
NMOS-input stage, the PMOS-input stage and the output stage, whose two Miller capacitors
stand over its rows. Each input pair and the comparator pair are common-centroid with
dummies.

Current density of the output path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output current's path, from the source and drain strips of MP and MN to the VOUT, VDD
and VSS pins, is sized by the drawing script from one figure, 1.1 mA: the 0.8 mA of the
load at 3.6 V, MN's class-AB minimum and the rest of the buffer's supply current. Each strip
carries the share of the fingers beside it. Every segment, and every array of contacts and
vias, is held to half of the kit's current-density limits (SG13G2 Process Specification,
section 2.15), because those hold for 11 years at 105 C and the buffer runs to 125 C. The
script stops with an error that names the segment when one is drawn narrower, or with fewer
cuts, than its current needs, and a test draws a narrowed MN strip to see it stop. The
table is ``build/gds/current_density.txt`` as ``make gds`` wrote it at revision 16c271b.
No sign-off tool checks electromigration.

.. list-table::
   :header-rows: 1

   * - Segment
     - Layer
     - Current (mA)
     - Drawn (um or cuts)
     - Needed
     - Half of the kit's limit
   * - MP edge source strip
     - Metal1
     - 0.0688
     - 0.16
     - 0.138
     - 0.5 mA/um
   * - MP edge source contacts
     - Cont
     - 0.0688
     - 11
     - 1
     - 0.15 mA/cut
   * - MP edge source Via1
     - Via1
     - 0.0688
     - 1
     - 1
     - 0.2 mA/cut
   * - MP inner drain strip
     - Metal1
     - 0.1375
     - 0.28
     - 0.275
     - 0.5 mA/um
   * - MP inner drain contacts
     - Cont
     - 0.1375
     - 11
     - 1
     - 0.15 mA/cut
   * - MP inner drain Via1
     - Via1
     - 0.1375
     - 1
     - 1
     - 0.2 mA/cut
   * - MP inner source strip
     - Metal1
     - 0.1375
     - 0.28
     - 0.275
     - 0.5 mA/um
   * - MP inner source contacts
     - Cont
     - 0.1375
     - 11
     - 1
     - 0.15 mA/cut
   * - MP inner source Via1
     - Via1
     - 0.1375
     - 1
     - 1
     - 0.2 mA/cut
   * - MN edge source strip
     - Metal1
     - 0.0688
     - 0.16
     - 0.138
     - 0.5 mA/um
   * - MN edge source contacts
     - Cont
     - 0.0688
     - 8
     - 1
     - 0.15 mA/cut
   * - MN edge source Via1
     - Via1
     - 0.0688
     - 1
     - 1
     - 0.2 mA/cut
   * - MN inner drain strip
     - Metal1
     - 0.1375
     - 0.28
     - 0.275
     - 0.5 mA/um
   * - MN inner drain contacts
     - Cont
     - 0.1375
     - 8
     - 1
     - 0.15 mA/cut
   * - MN inner drain Via1
     - Via1
     - 0.1375
     - 1
     - 1
     - 0.2 mA/cut
   * - MN inner source strip
     - Metal1
     - 0.1375
     - 0.28
     - 0.275
     - 0.5 mA/um
   * - MN inner source contacts
     - Cont
     - 0.1375
     - 8
     - 1
     - 0.15 mA/cut
   * - MN inner source Via1
     - Via1
     - 0.1375
     - 1
     - 1
     - 0.2 mA/cut
   * - VDD channel 4 track
     - Metal2
     - 1.1000
     - 1.25
     - 1.100
     - 1 mA/um
   * - VDD channel 4 Via2 to the column
     - Via2
     - 1.1000
     - 9
     - 6
     - 0.2 mA/cut
   * - VDD column
     - Metal3
     - 1.1000
     - 1.25
     - 1.100
     - 1 mA/um
   * - VOUT channel 4 track
     - Metal2
     - 1.1000
     - 1.25
     - 1.100
     - 1 mA/um
   * - VOUT channel 4 Via2 to the column
     - Via2
     - 1.1000
     - 9
     - 6
     - 0.2 mA/cut
   * - VOUT column
     - Metal3
     - 1.1000
     - 1.25
     - 1.100
     - 1 mA/um
   * - VSS channel 5 track
     - Metal2
     - 1.1000
     - 1.25
     - 1.100
     - 1 mA/um
   * - VSS channel 5 Via2 to the column
     - Via2
     - 1.1000
     - 9
     - 6
     - 0.2 mA/cut
   * - VSS column
     - Metal3
     - 1.1000
     - 1.25
     - 1.100
     - 1 mA/um
   * - VOUT channel 5 track
     - Metal2
     - 1.1000
     - 1.25
     - 1.100
     - 1 mA/um
   * - VOUT channel 5 Via2 to the column
     - Via2
     - 1.1000
     - 9
     - 6
     - 0.2 mA/cut
   * - buffer VSS Via3 from akerail_output
     - Via3
     - 1.1000
     - 18
     - 6
     - 0.2 mA/cut
   * - buffer VSS track to the pin
     - Metal4
     - 1.1000
     - 3.00
     - 1.100
     - 1 mA/um
   * - buffer VDD Via3 from akerail_output
     - Via3
     - 1.1000
     - 18
     - 6
     - 0.2 mA/cut
   * - buffer VDD track to the pin
     - Metal4
     - 1.1000
     - 3.00
     - 1.100
     - 1 mA/um
   * - buffer VOUT Via3 from akerail_output
     - Via3
     - 1.1000
     - 9
     - 6
     - 0.2 mA/cut
   * - buffer VOUT track to the pin
     - Metal4
     - 1.1000
     - 1.50
     - 1.100
     - 1 mA/um

Verification
------------

``.ci/run`` builds the model, the layout and the symbol's netlist, runs the rules and the
measurement tests, then ``signoff run`` on both configurations, and prints the open items.
The planted faults are caught there: SEL and SELB exchanged at the output block, and CHOP
and CHOPB exchanged at the NMOS stage's output chopper, fail function_tt; both Miller
capacitors at a quarter of their area fail phase_margin_n on the transistors and
model_phase_margin_n on the model; and the substrate ties beside MN left out make ``make
rules`` report LU.b violations. The model's known-answer test gives it a changing offset of
2 mV and a fixed one of 0.1 mV: the output sits 2.1 mV above the input after a power-down at
POL low, 1.9 mV below it after one at POL high, and does not move when POL changes while PD
is low. The README gives the time of clean runs of ``.ci/run``.

Limitations
-----------

- No sign-off tool checks electromigration; the drawing script's own check of the output
  path stands in (see the layout).
- The area misses the 0.05 mm2 aim. The buffer measures 65,848 um2.
- On the extracted layout, several benches find their first operating point only through
  ngspice's transient fallback, and each then settles for microseconds before it measures.
- The loop gain at 100 Hz with the NMOS stage selected is 67.7 dB at ss_hot on the whole
  buffer, below the 70 dB that was aimed at. The static error there is 0.06 mV.
- The schematic's hand-over bench at ff_cold with POL low stops before its figure; the
  extracted views give one at every corner.
- The frame record predates the output sinks in single fingers; the bank record and the
  crossings were run on the present circuit.
