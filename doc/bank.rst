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
     - 0.3881
     - -0.3019
     - 2.1569
     - -2.1247
   * - 1
     - tt_temp_125.0_sample_2
     - -0.1194
     - 0.2221
     - -0.1009
     - 0.0977
   * - 2
     - tt_temp_125.0_sample_3
     - -3.6872
     - 3.8112
     - -0.6884
     - 0.6929
   * - 3
     - tt_temp_125.0_sample_4
     - 1.7427
     - -1.6593
     - -1.4290
     - 1.4872
   * - 4
     - tt_temp_125.0_sample_5
     - 0.9128
     - -0.7811
     - 0.2434
     - -0.2200
   * - 5
     - tt_temp_125.0_sample_6
     - 3.8439
     - -3.7397
     - -0.8978
     - 0.9166
   * - 6
     - tt_temp_125.0_sample_7
     - 0.6143
     - -0.4966
     - 0.4073
     - -0.3996
   * - 7
     - tt_temp_125.0_sample_8
     - 1.2231
     - -1.1179
     - -1.0914
     - 1.0998
   * - 8
     - tt_temp_125.0_sample_9
     - -1.2078
     - 1.3021
     - 0.3897
     - -0.3853
   * - 9
     - tt_temp_125.0_sample_10
     - 0.3619
     - -0.3167
     - 2.2988
     - -2.2967
   * - none
     - no mismatch
     - 0.0541
     - 0.0541
     - 0.0066
     - 0.0066

Results
-------

The error of a tap is its voltage at the end of a line, 10 ns before the next edge, against
its level. Each frame's figure is the mean over the lines of the set, whose errors lie within
0.00075 uV of each other in every run. A 10-bit step is VDD/1024. The aim is at most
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
     - 0.0495 mV, 0.015 steps (tap 0, positive)
     - 3.8234 mV, 1.186 steps (tap 5, positive)
     - met
     - 80 s, 81 s
   * - ss_hot
     - 3.0 V
     - 2.930 mV
     - 0.0561 mV, 0.019 steps (tap 0, positive)
     - 3.8238 mV, 1.305 steps (tap 5, positive)
     - met
     - 87 s, 96 s
   * - ff_hot
     - 3.6 V
     - 3.516 mV
     - 0.1466 mV, 0.042 steps (tap 0, positive)
     - 3.8648 mV, 1.099 steps (tap 5, positive)
     - met
     - 122 s, 123 s

.. image:: bank.png
   :alt: Each tap's error in 10-bit steps at every corner, both sets

The plot gives each tap's error in 10-bit steps: the mean of the two frames with POL
held low (grey), the mean with POL inverted (blue), and the first and second frame with POL
inverted (triangles). The dashed lines lie at half a step.

Command and record
------------------

``make bank`` at revision 16c271b wrote this page, ``doc/bank.png`` and ``doc/bank.log``,
which holds the command lines, the figures of the model bench and the offset bench, and every
tap's error in each frame at each corner, failures included.
