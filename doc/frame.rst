Frame record
============

Ten Akerail models drive the ten taps of the source driver's gamma string through one
whole frame of a 1080-line panel at 60 Hz. The record runs on the behavioural model alone,
because ten transistor-level buffers over 16.6 ms would take days of CPU time. The model's
parameters come from the model bench of ``signoff/akerail.toml``, which characterises the
extracted leaves at each corner in the same ``make frame`` run.

Set-up
------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Panel timing
     - 1080 lines of 15.4 us each, 16.632 ms in all
   * - Power-down
     - PD asserted for the first 2 us of every line, driven through 1 kOhm with 10 ns edges
   * - Gamma string
     - 1 kOhm between adjacent taps and 100 pF from each tap to ground, each tap driven by
       one buffer with VFB tied to VOUT at the tap
   * - Inputs
     - one level source a tap, through 10 kOhm, stepping with a 10 ns edge at the start of
       every line, while PD is asserted
   * - Positive set, even lines
     - tap k at VDD/2 + 0.1 V + (VDD/2 - 0.3 V) (k/9)^(1/2.2), so tap 0 sits 0.1 V above
       mid-supply and tap 9 at VDD - 0.2 V
   * - Negative set, odd lines
     - the positive set mirrored about mid-supply, so every tap crosses GREF at every line
   * - Bias
     - 10 uA into IBIAS of each buffer from a source at VDD

The error of a tap is its voltage at the end of the line, 10 ns before the next edge,
against its level source. The wake time is the time from the release of PD until the tap
stays within 5 mV of its value at the end of the line. Each figure is the worst over all
taps and all lines.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Worst error at the end of a line
     - Worst wake time
     - ngspice run time
   * - tt, 27 C
     - 3.3 V
     - 0.060 mV (line 0, tap 0)
     - 1.682 us (line 0, tap 8)
     - 23 s
   * - ss_hot, 125 C
     - 3.0 V
     - 0.067 mV (line 0, tap 0)
     - 2.069 us (line 0, tap 1)
     - 22 s
   * - ff_hot, 125 C
     - 3.6 V
     - 0.158 mV (line 0, tap 0)
     - 1.617 us (line 0, tap 1)
     - 21 s

Lines are numbered from 0, and tap 0 is the tap nearest mid-supply. Every figure comes from
the model. The model's wake follows a bias time constant that the model bench fits to the
wake bench of the extracted blocks at the same corner (1.845 us at ss_hot on the blocks).
The frame deck ties POL low and gives the buffers no offsets of their own, so the record
shows the buffer at POL low. The bank record runs both polarities with the offsets of ten
mismatch samples.

The run time is the wall time of each ngspice run, which ran on one thread while the other
two corners ran beside it.

The first line starts from an unpowered string, so every tap moves up from 0 V. During the
2 us of power-down at the start of each later line, the string is left floating by the ten
outputs and settles toward its mean level. Each buffer then wakes and slews from there to
its new level, as the plot shows.

.. image:: frame.png
   :alt: The first four lines of the frame at tt, all ten taps and PD

The plot shows the first four lines at tt (3.3 V) on the model.

Command and record
------------------

``make frame`` at revision dfacb16, with the polarity choppers in the extracted blocks,
wrote ``doc/frame.log``, which holds the command lines, the
model bench's figures at each corner and the frame's figures, failures included. No corner
failed.
