Small-signal characteristics
============================

The small-signal testbench (``benches/small_signal.sp``) closes the buffer's loop at VFB
and drives VIN from an ideal source through 10 kOhm. The output carries 2 kOhm to
mid-supply with 100 pF. Each pair is selected by its own input level, VIN = VDD/2 + 0.4 V
for the NMOS pair and VDD/2 - 0.4 V for the PMOS pair, and each is run at POL low and at
POL high.

The supply rejection is 20 log10(1/|VOUT|) with 1 V of ripple on VDD, which the POL pin
and the polarity latch follow where they are high. The output impedance is |VOUT| for 1 A
injected into VOUT, so it includes the load in parallel. The noise densities are referred
to the input source and include the 10 kOhm source resistor, which alone gives
12.9 nV/rtHz at 27 C. The output noise is integrated from 1 Hz to 10 MHz.

Note that the noise analysis sees the awake, settled buffer and not its power-down at
every line, so every noise figure is an estimate for the awake buffer. The worst output
noise is judged by the row ``output_noise`` of both sign-off configurations.

The tables were simulated at revision ce563f4-dirty, at the corners tt, ss_cold, ss_hot,
ff_cold and ff_hot of ``signoff/akerail.limits.toml``. You can run them again with ``make
small-signal``.

Whole buffer
------------

These figures were simulated by ``signoff/akerail_top.toml`` on the extracted layout of
the whole buffer.

=====================================  ===================  ======  =======  ======  =======  ======
Figure                                 Point                tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  ===================  ======  =======  ======  =======  ======
PSRR at 100 Hz (dB)                    NMOS pair, POL low   86.47   88.49    86.48   72.84    71.25
PSRR at 100 Hz (dB)                    NMOS pair, POL high  86.47   88.48    86.47   72.84    71.25
PSRR at 100 Hz (dB)                    PMOS pair, POL low   90.86   94.40    91.88   77.61    76.47
PSRR at 100 Hz (dB)                    PMOS pair, POL high  90.86   94.41    91.89   77.61    76.47
PSRR at 10 kHz (dB)                    NMOS pair, POL low   54.58   54.06    52.07   56.28    54.25
PSRR at 10 kHz (dB)                    NMOS pair, POL high  54.55   54.03    52.04   56.24    54.21
PSRR at 10 kHz (dB)                    PMOS pair, POL low   54.80   54.69    52.10   56.73    54.13
PSRR at 10 kHz (dB)                    PMOS pair, POL high  54.80   54.69    52.10   56.73    54.13
PSRR at 130 kHz (dB)                   NMOS pair, POL low   32.33   31.82    29.83   34.12    32.09
PSRR at 130 kHz (dB)                   NMOS pair, POL high  32.30   31.79    29.80   34.09    32.05
PSRR at 130 kHz (dB)                   PMOS pair, POL low   32.54   32.43    29.84   34.50    31.90
PSRR at 130 kHz (dB)                   PMOS pair, POL high  32.55   32.43    29.85   34.51    31.90
PSRR at 259 kHz (dB)                   NMOS pair, POL low   26.40   25.89    23.92   28.18    26.17
PSRR at 259 kHz (dB)                   NMOS pair, POL high  26.37   25.86    23.89   28.15    26.14
PSRR at 259 kHz (dB)                   PMOS pair, POL low   26.59   26.47    23.90   28.54    25.95
PSRR at 259 kHz (dB)                   PMOS pair, POL high  26.59   26.48    23.91   28.55    25.96
PSRR at 1 MHz (dB)                     NMOS pair, POL low   15.60   15.04    13.42   17.26    15.58
PSRR at 1 MHz (dB)                     NMOS pair, POL high  15.57   15.01    13.39   17.22    15.54
PSRR at 1 MHz (dB)                     PMOS pair, POL low   15.35   15.22    12.89   17.23    14.84
PSRR at 1 MHz (dB)                     PMOS pair, POL high  15.35   15.21    12.88   17.23    14.84
Output impedance at 1 kHz (Ohm)        NMOS pair, POL low   0.055   0.048    0.082   0.119    0.197
Output impedance at 1 kHz (Ohm)        NMOS pair, POL high  0.055   0.048    0.082   0.119    0.197
Output impedance at 1 kHz (Ohm)        PMOS pair, POL low   0.057   0.041    0.087   0.042    0.083
Output impedance at 1 kHz (Ohm)        PMOS pair, POL high  0.057   0.041    0.087   0.042    0.083
Output impedance at 1 MHz (Ohm)        NMOS pair, POL low   36.31   35.86    55.34   27.84    44.73
Output impedance at 1 MHz (Ohm)        NMOS pair, POL high  36.66   36.20    55.86   28.12    45.17
Output impedance at 1 MHz (Ohm)        PMOS pair, POL low   15.73   13.21    25.60   11.88    23.12
Output impedance at 1 MHz (Ohm)        PMOS pair, POL high  15.74   13.22    25.60   11.89    23.14
Input noise at 1 kHz (nV/rtHz)         NMOS pair, POL low   174.9   167.0    218.2   151.1    198.2
Input noise at 1 kHz (nV/rtHz)         NMOS pair, POL high  174.9   167.0    218.2   151.1    198.2
Input noise at 1 kHz (nV/rtHz)         PMOS pair, POL low   174.8   160.5    221.3   149.5    206.6
Input noise at 1 kHz (nV/rtHz)         PMOS pair, POL high  174.8   160.5    221.3   149.5    206.6
Input noise at 100 kHz (nV/rtHz)       NMOS pair, POL low   47.38   44.10    61.08   40.71    56.74
Input noise at 100 kHz (nV/rtHz)       NMOS pair, POL high  47.38   44.10    61.08   40.71    56.74
Input noise at 100 kHz (nV/rtHz)       PMOS pair, POL low   49.21   43.52    64.42   41.81    61.96
Input noise at 100 kHz (nV/rtHz)       PMOS pair, POL high  49.21   43.52    64.42   41.81    61.96
Output noise, 1 Hz to 10 MHz (uV rms)  NMOS pair, POL low   123.9   110.3    142.9   116.3    150.5
Output noise, 1 Hz to 10 MHz (uV rms)  NMOS pair, POL high  123.8   110.3    142.8   116.3    150.4
Output noise, 1 Hz to 10 MHz (uV rms)  PMOS pair, POL low   127.8   110.5    152.3   117.6    161.8
Output noise, 1 Hz to 10 MHz (uV rms)  PMOS pair, POL high  127.5   110.4    152.0   117.4    161.4
Worst output noise (mV rms)            all four             0.1278  0.1105   0.1523  0.1176   0.1618
=====================================  ===================  ======  =======  ======  =======  ======

Joined blocks
-------------

These figures were simulated by ``signoff/akerail.toml`` on each block extracted and
joined with no wiring between them.

=====================================  ===================  ======  =======  ======  =======  ======
Figure                                 Point                tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  ===================  ======  =======  ======  =======  ======
PSRR at 100 Hz (dB)                    NMOS pair, POL low   86.50   88.53    86.51   72.84    71.25
PSRR at 100 Hz (dB)                    NMOS pair, POL high  86.49   88.52    86.51   72.84    71.25
PSRR at 100 Hz (dB)                    PMOS pair, POL low   90.89   94.48    91.95   77.61    76.47
PSRR at 100 Hz (dB)                    PMOS pair, POL high  90.90   94.48    91.96   77.61    76.47
PSRR at 10 kHz (dB)                    NMOS pair, POL low   54.73   54.20    52.21   56.44    54.41
PSRR at 10 kHz (dB)                    NMOS pair, POL high  54.70   54.17    52.18   56.41    54.38
PSRR at 10 kHz (dB)                    PMOS pair, POL low   54.88   54.77    52.17   56.82    54.22
PSRR at 10 kHz (dB)                    PMOS pair, POL high  54.89   54.77    52.17   56.83    54.22
PSRR at 130 kHz (dB)                   NMOS pair, POL low   32.49   31.96    29.97   34.29    32.26
PSRR at 130 kHz (dB)                   NMOS pair, POL high  32.46   31.93    29.94   34.26    32.22
PSRR at 130 kHz (dB)                   PMOS pair, POL low   32.63   32.51    29.92   34.60    31.99
PSRR at 130 kHz (dB)                   PMOS pair, POL high  32.63   32.51    29.92   34.61    31.99
PSRR at 259 kHz (dB)                   NMOS pair, POL low   26.56   26.03    24.06   28.36    26.34
PSRR at 259 kHz (dB)                   NMOS pair, POL high  26.53   26.00    24.04   28.32    26.30
PSRR at 259 kHz (dB)                   PMOS pair, POL low   26.67   26.55    23.98   28.64    26.04
PSRR at 259 kHz (dB)                   PMOS pair, POL high  26.67   26.56    23.98   28.64    26.05
PSRR at 1 MHz (dB)                     NMOS pair, POL low   15.76   15.19    13.56   17.44    15.75
PSRR at 1 MHz (dB)                     NMOS pair, POL high  15.73   15.16    13.53   17.40    15.71
PSRR at 1 MHz (dB)                     PMOS pair, POL low   15.43   15.29    12.95   17.32    14.93
PSRR at 1 MHz (dB)                     PMOS pair, POL high  15.43   15.29    12.94   17.32    14.92
Output impedance at 1 kHz (Ohm)        NMOS pair, POL low   0.053   0.047    0.080   0.119    0.196
Output impedance at 1 kHz (Ohm)        NMOS pair, POL high  0.054   0.047    0.080   0.119    0.196
Output impedance at 1 kHz (Ohm)        PMOS pair, POL low   0.057   0.041    0.087   0.042    0.083
Output impedance at 1 kHz (Ohm)        PMOS pair, POL high  0.057   0.041    0.087   0.042    0.083
Output impedance at 1 MHz (Ohm)        NMOS pair, POL low   34.47   34.12    52.61   26.37    42.37
Output impedance at 1 MHz (Ohm)        NMOS pair, POL high  34.81   34.45    53.13   26.64    42.81
Output impedance at 1 MHz (Ohm)        PMOS pair, POL low   15.62   13.14    25.44   11.78    22.93
Output impedance at 1 MHz (Ohm)        PMOS pair, POL high  15.62   13.14    25.44   11.79    22.94
Input noise at 1 kHz (nV/rtHz)         NMOS pair, POL low   174.9   167.0    218.2   151.1    198.2
Input noise at 1 kHz (nV/rtHz)         NMOS pair, POL high  174.9   167.0    218.2   151.1    198.2
Input noise at 1 kHz (nV/rtHz)         PMOS pair, POL low   174.8   160.5    221.3   149.5    206.6
Input noise at 1 kHz (nV/rtHz)         PMOS pair, POL high  174.8   160.5    221.3   149.5    206.6
Input noise at 100 kHz (nV/rtHz)       NMOS pair, POL low   47.38   44.10    61.08   40.71    56.74
Input noise at 100 kHz (nV/rtHz)       NMOS pair, POL high  47.38   44.10    61.08   40.71    56.74
Input noise at 100 kHz (nV/rtHz)       PMOS pair, POL low   49.21   43.52    64.42   41.81    61.96
Input noise at 100 kHz (nV/rtHz)       PMOS pair, POL high  49.20   43.52    64.42   41.81    61.96
Output noise, 1 Hz to 10 MHz (uV rms)  NMOS pair, POL low   123.8   110.2    143.5   116.0    150.8
Output noise, 1 Hz to 10 MHz (uV rms)  NMOS pair, POL high  123.8   110.2    143.3   115.9    150.7
Output noise, 1 Hz to 10 MHz (uV rms)  PMOS pair, POL low   127.7   110.4    152.4   117.5    161.8
Output noise, 1 Hz to 10 MHz (uV rms)  PMOS pair, POL high  127.5   110.2    152.1   117.2    161.4
Worst output noise (mV rms)            all four             0.1277  0.1104   0.1524  0.1175   0.1618
=====================================  ===================  ======  =======  ======  =======  ======

Curves
------

.. figure:: small_signal.png

   Supply rejection and output noise density of the whole buffer at tt, with
   POL high dashed. The curves of the joined blocks lie on these.
