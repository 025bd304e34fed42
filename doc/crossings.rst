Crossings of the ranges
=======================

The sign-off corners pair slow transistors with a low supply and fast ones with a high
supply. The crossings run checks the other pairings that the specification's ranges
allow, with one run of each block's shortest bench: static_error, handover, slew,
stability and wake, which together use all six blocks. It also repeats the hand-over
with 20 mismatch samples at ss_cold. ``make crossings`` runs it outside CI, from
records/crossings.toml, and writes everything that signoff printed to doc/crossings.log
together with the commands and the revision.

Every figure below comes from the blocks view (each block extracted from its layout,
joined with no wiring between them), from ``make crossings`` at revision 1e87947, whose
circuit and layout are those of 16c271b, with the polarity choppers in, the output sinks in
single fingers and POL low. The records of dfacb16, before the output stage was redrawn,
and of 513baaa, before the choppers, met every row as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, supply, temperature, passives
   * - ss_cold_high
     - ss, 3.6 V, -20 C, wcs
   * - ff_hot_low
     - ff, 3.0 V, 125 C, bcs
   * - ss_bcs_hot_low
     - ss, 3.0 V, 125 C, bcs
   * - ff_wcs_cold_high
     - ff, 3.6 V, -20 C, wcs

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_hot_low
     - ff_wcs_cold_high
   * - static_error
     - at most 25 mV
     - 0.055 mV
     - 0.159 mV
     - 0.060 mV
     - 0.081 mV
   * - transitions (rising, falling)
     - exactly 1 each
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - handover_step
     - at most 25 mV
     - 5.08 mV
     - 7.15 mV
     - 7.00 mV
     - 5.43 mV
   * - kickback (no row)
     -
     - 3.06 mV
     - 1.95 mV
     - 2.24 mV
     - 2.81 mV
   * - slew_rising
     - at least 1 V/us
     - 2.15 V/us
     - 2.58 V/us
     - 2.50 V/us
     - 2.22 V/us
   * - slew_falling
     - at least 1 V/us
     - 1.97 V/us
     - 2.22 V/us
     - 2.19 V/us
     - 1.99 V/us
   * - phase_margin_n
     - at least 50 deg
     - 68.1 deg
     - 65.6 deg
     - 66.1 deg
     - 67.6 deg
   * - phase_margin_p
     - at least 50 deg
     - 64.9 deg
     - 63.1 deg
     - 63.3 deg
     - 64.8 deg
   * - loop gain at 100 Hz, NMOS and PMOS stage (no row)
     -
     - 72.9 dB, 81.1 dB
     - 72.0 dB, 75.9 dB
     - 68.7 dB, 76.4 dB
     - 75.6 dB, 81.5 dB
   * - wake_up
     - at most 4 us
     - 1.17 us
     - 1.01 us
     - 1.39 us
     - 1.16 us

With 20 mismatch samples at ss_cold the hand-over step is 10.84 mV as mean plus 3 sigma,
against 25 mV (10.39 mV before the choppers), with one SEL transition each way in every
sample. Every row is met at every
crossing, so no crossing is added to the sign-off corners.

An earlier run, at revision c3e7577, found no operating point for the hand-over deck at
ff_wcs_cold_high. Newton, gmin stepping, source stepping and the transient fallback all
failed, and the hand-over rows were left unmeasured at that crossing. The deck then ramped
the supply and the bias current up from zero before the input ramp, and the record of
513baaa measured it. Since the choppers the deck starts at full supply in power-down, as a
ramp from zero stalled at the IBIAS pin (design failures, "Operating points lost at VIN =
0.2 V"), and the run above measured every crossing.
