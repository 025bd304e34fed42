Bank record
===========

Ten Akerail models drive the ten taps of the gamma string of the frame record, with its
panel timing and levels, through two whole frames of 1080 lines each. The driver inverts
POL in the power-down at the start of the second frame's first line, so every buffer holds
its level with one sign of its offset in the first frame and the other sign in the second.
The eye sees the mean of the two frames. The same bank is also run with POL held low in both
frames, where the mean keeps the whole offset.

Every figure on this page comes from the behavioural model. Its parameters come from the
model bench, which characterises the extracted blocks at each corner in the same run, and
each buffer's own offsets come from one mismatch sample of the offset bench on the
extracted blocks.

Buffers and samples
-------------------

Buffer k takes mismatch sample k + 1 of the offset bench at tt and 125 C (seed k + 1), whose
NMOS pair and PMOS pair each give their offsets at POL low and at POL high from one
instance. The offsets of the same bench with no mismatch are taken off, because the model
carries its own nominal offsets from the characterisation at each corner, and each buffer
gets the rest as its changing and fixed offsets. The positive set uses the NMOS pair and
the negative set the PMOS pair.

.. list-table::
   :header-rows: 1

   * - Buffer
     - Sample
     - NMOS, POL low (mV)
     - NMOS, POL high (mV)
     - PMOS, POL low (mV)
     - PMOS, POL high (mV)
   * - 0
     - tt_temp_125.0_sample_1
     - 2.3746
     - -2.2336
     - -2.7692
     - 2.7654
   * - 1
     - tt_temp_125.0_sample_2
     - 1.4308
     - -1.3056
     - -1.9460
     - 2.0642
   * - 2
     - tt_temp_125.0_sample_3
     - -1.4231
     - 1.5544
     - 0.7015
     - -0.6523
   * - 3
     - tt_temp_125.0_sample_4
     - -1.2780
     - 1.2972
     - 1.8839
     - -1.9266
   * - 4
     - tt_temp_125.0_sample_5
     - -1.3842
     - 1.4738
     - 0.1603
     - 0.0054
   * - 5
     - tt_temp_125.0_sample_6
     - 0.0652
     - 0.0311
     - -0.2532
     - 0.3330
   * - 6
     - tt_temp_125.0_sample_7
     - 1.3386
     - -1.2720
     - 0.7459
     - -0.6859
   * - 7
     - tt_temp_125.0_sample_8
     - -2.8607
     - 2.9736
     - 1.0598
     - -1.0456
   * - 8
     - tt_temp_125.0_sample_9
     - -1.2186
     - 1.3278
     - -0.0389
     - -0.0538
   * - 9
     - tt_temp_125.0_sample_10
     - -0.2490
     - 0.2440
     - -1.1012
     - 1.1668
   * - none
     - no mismatch
     - 0.0517
     - 0.0517
     - 0.0054
     - 0.0054

Results
-------

The error of a tap is its voltage at the end of a line, 10 ns before the next edge, against
its level. Each frame's figure is the mean over the lines of the set, whose errors lie within
0.00076 uV of each other in every run. A 10-bit step is VDD/1024. The aim is at most
half a step for the mean of the two frames with POL inverted. The ngspice time is that of each
run of two frames, on one thread, with two runs at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - 10-bit step
     - Worst mean error, POL inverted
     - Worst mean error, POL held low
     - Aim
     - ngspice time, inverted and held
   * - tt
     - 3.3 V
     - 3.223 mV
     - 0.0911 mV, 0.028 steps (tap 0, positive)
     - -2.8839 mV, 0.895 steps (tap 7, positive)
     - met
     - 186 s, 161 s
   * - ss_hot
     - 3.0 V
     - 2.930 mV
     - 0.1068 mV, 0.036 steps (tap 0, positive)
     - -2.8835 mV, 0.984 steps (tap 7, positive)
     - met
     - 194 s, 189 s
   * - ff_hot
     - 3.6 V
     - 3.516 mV
     - 0.2030 mV, 0.058 steps (tap 0, positive)
     - -2.8250 mV, 0.804 steps (tap 7, positive)
     - met
     - 236 s, 157 s

.. image:: bank.png
   :alt: Each tap's error in 10-bit steps at every corner, both sets

The plot gives each tap's error in 10-bit steps: the mean of the two frames with POL
held low (grey), the mean with POL inverted (blue), and the first and second frame with POL
inverted (triangles). The dashed lines lie at half a step.

Command and record
------------------

``make bank`` at revision df5173b wrote this page, ``doc/bank.png`` and ``doc/bank.log``,
which holds the command lines, the figures of the model bench and the offset bench, and every
tap's error in each frame at each corner, failures included.
