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

The tables were simulated at revision e1b0487, at the corners tt, ss_cold, ss_hot, ff_cold
and ff_hot of ``signoff/akerail.limits.toml``. You can run them again with ``make
small-signal``.

Whole buffer
------------

These figures were simulated by ``signoff/akerail_top.toml`` on the extracted layout of
the whole buffer.

=====================================  ===================  ======  =======  ======  =======  ======
Figure                                 Point                tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  ===================  ======  =======  ======  =======  ======
PSRR at 100 Hz (dB)                    NMOS pair, POL low   86.37   86.93    84.96   75.84    75.99
PSRR at 100 Hz (dB)                    NMOS pair, POL high  86.36   86.92    84.95   75.84    75.99
PSRR at 100 Hz (dB)                    PMOS pair, POL low   88.95   89.85    87.21   79.38    77.82
PSRR at 100 Hz (dB)                    PMOS pair, POL high  88.94   89.84    87.20   79.38    77.82
PSRR at 10 kHz (dB)                    NMOS pair, POL low   49.94   49.39    47.35   51.79    49.72
PSRR at 10 kHz (dB)                    NMOS pair, POL high  49.91   49.36    47.32   51.76    49.68
PSRR at 10 kHz (dB)                    PMOS pair, POL low   49.99   49.88    47.24   51.99    49.34
PSRR at 10 kHz (dB)                    PMOS pair, POL high  49.98   49.87    47.23   51.97    49.32
PSRR at 130 kHz (dB)                   NMOS pair, POL low   27.68   27.13    25.11   29.54    27.47
PSRR at 130 kHz (dB)                   NMOS pair, POL high  27.65   27.10    25.08   29.51    27.43
PSRR at 130 kHz (dB)                   PMOS pair, POL low   27.72   27.62    24.98   29.72    27.07
PSRR at 130 kHz (dB)                   PMOS pair, POL high  27.71   27.61    24.97   29.71    27.06
PSRR at 259 kHz (dB)                   NMOS pair, POL low   21.72   21.17    19.19   23.56    21.50
PSRR at 259 kHz (dB)                   NMOS pair, POL high  21.69   21.15    19.16   23.53    21.47
PSRR at 259 kHz (dB)                   PMOS pair, POL low   21.73   21.63    19.01   23.72    21.08
PSRR at 259 kHz (dB)                   PMOS pair, POL high  21.72   21.62    19.00   23.71    21.06
PSRR at 1 MHz (dB)                     NMOS pair, POL low   10.43   10.05    8.71    11.96    10.21
PSRR at 1 MHz (dB)                     NMOS pair, POL high  10.40   10.02    8.68    11.92    10.17
PSRR at 1 MHz (dB)                     PMOS pair, POL low   10.03   10.00    7.92    11.84    9.35
PSRR at 1 MHz (dB)                     PMOS pair, POL high  10.02   9.99     7.92    11.83    9.34
Output impedance at 1 kHz (Ohm)        NMOS pair, POL low   0.201   0.208    0.336   0.158    0.253
Output impedance at 1 kHz (Ohm)        NMOS pair, POL high  0.202   0.208    0.337   0.158    0.254
Output impedance at 1 kHz (Ohm)        PMOS pair, POL low   0.154   0.138    0.268   0.115    0.213
Output impedance at 1 kHz (Ohm)        PMOS pair, POL high  0.154   0.138    0.268   0.115    0.213
Output impedance at 1 MHz (Ohm)        NMOS pair, POL low   190.7   193.4    289.3   139.2    222.9
Output impedance at 1 MHz (Ohm)        NMOS pair, POL high  191.0   193.8    289.7   139.5    223.3
Output impedance at 1 MHz (Ohm)        PMOS pair, POL low   153.8   138.2    255.9   108.2    208.5
Output impedance at 1 MHz (Ohm)        PMOS pair, POL high  153.8   138.2    255.7   108.2    208.4
Input noise at 1 kHz (nV/rtHz)         NMOS pair, POL low   168.0   160.3    209.4   145.2    190.3
Input noise at 1 kHz (nV/rtHz)         NMOS pair, POL high  168.0   160.3    209.4   145.2    190.3
Input noise at 1 kHz (nV/rtHz)         PMOS pair, POL low   167.7   154.0    211.8   143.8    197.9
Input noise at 1 kHz (nV/rtHz)         PMOS pair, POL high  167.7   154.0    211.8   143.8    197.9
Input noise at 100 kHz (nV/rtHz)       NMOS pair, POL low   44.63   41.57    57.48   38.37    53.39
Input noise at 100 kHz (nV/rtHz)       NMOS pair, POL high  44.63   41.57    57.48   38.37    53.39
Input noise at 100 kHz (nV/rtHz)       PMOS pair, POL low   46.41   41.00    60.59   39.54    58.37
Input noise at 100 kHz (nV/rtHz)       PMOS pair, POL high  46.41   41.00    60.59   39.54    58.37
Output noise, 1 Hz to 10 MHz (uV rms)  NMOS pair, POL low   72.23   64.94    79.07   70.28    85.51
Output noise, 1 Hz to 10 MHz (uV rms)  NMOS pair, POL high  72.22   64.94    79.06   70.28    85.50
Output noise, 1 Hz to 10 MHz (uV rms)  PMOS pair, POL low   82.01   72.48    89.51   79.69    98.14
Output noise, 1 Hz to 10 MHz (uV rms)  PMOS pair, POL high  81.92   72.41    89.43   79.59    98.03
Worst output noise (mV rms)            all four             0.0820  0.0725   0.0895  0.0797   0.0981
=====================================  ===================  ======  =======  ======  =======  ======

Joined blocks
-------------

These figures were simulated by ``signoff/akerail.toml`` on each block extracted and
joined with no wiring between them.

=====================================  ===================  ======  =======  ======  =======  ======
Figure                                 Point                tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  ===================  ======  =======  ======  =======  ======
PSRR at 100 Hz (dB)                    NMOS pair, POL low   86.41   86.98    85.01   75.84    76.00
PSRR at 100 Hz (dB)                    NMOS pair, POL high  86.40   86.96    84.99   75.84    75.99
PSRR at 100 Hz (dB)                    PMOS pair, POL low   88.99   89.90    87.26   79.38    77.83
PSRR at 100 Hz (dB)                    PMOS pair, POL high  88.98   89.88    87.25   79.38    77.82
PSRR at 10 kHz (dB)                    NMOS pair, POL low   50.03   49.47    47.43   51.89    49.82
PSRR at 10 kHz (dB)                    NMOS pair, POL high  50.00   49.44    47.40   51.86    49.78
PSRR at 10 kHz (dB)                    PMOS pair, POL low   50.04   49.93    47.29   52.04    49.39
PSRR at 10 kHz (dB)                    PMOS pair, POL high  50.03   49.92    47.28   52.03    49.38
PSRR at 130 kHz (dB)                   NMOS pair, POL low   27.77   27.22    25.19   29.64    27.57
PSRR at 130 kHz (dB)                   NMOS pair, POL high  27.74   27.19    25.16   29.61    27.53
PSRR at 130 kHz (dB)                   PMOS pair, POL low   27.77   27.67    25.03   29.78    27.13
PSRR at 130 kHz (dB)                   PMOS pair, POL high  27.76   27.65    25.01   29.77    27.11
PSRR at 259 kHz (dB)                   NMOS pair, POL low   21.81   21.26    19.27   23.66    21.60
PSRR at 259 kHz (dB)                   NMOS pair, POL high  21.78   21.23    19.24   23.63    21.56
PSRR at 259 kHz (dB)                   PMOS pair, POL low   21.78   21.68    19.06   23.78    21.13
PSRR at 259 kHz (dB)                   PMOS pair, POL high  21.77   21.67    19.05   23.77    21.12
PSRR at 1 MHz (dB)                     NMOS pair, POL low   10.52   10.13    8.78    12.05    10.29
PSRR at 1 MHz (dB)                     NMOS pair, POL high  10.49   10.10    8.75    12.02    10.26
PSRR at 1 MHz (dB)                     PMOS pair, POL low   10.08   10.06    7.97    11.90    9.40
PSRR at 1 MHz (dB)                     PMOS pair, POL high  10.07   10.05    7.97    11.89    9.39
Output impedance at 1 kHz (Ohm)        NMOS pair, POL low   0.200   0.206    0.334   0.157    0.252
Output impedance at 1 kHz (Ohm)        NMOS pair, POL high  0.200   0.207    0.335   0.157    0.252
Output impedance at 1 kHz (Ohm)        PMOS pair, POL low   0.154   0.138    0.268   0.115    0.213
Output impedance at 1 kHz (Ohm)        PMOS pair, POL high  0.154   0.138    0.268   0.115    0.213
Output impedance at 1 MHz (Ohm)        NMOS pair, POL low   188.8   191.6    286.5   137.8    220.5
Output impedance at 1 MHz (Ohm)        NMOS pair, POL high  189.1   192.0    286.9   138.0    220.9
Output impedance at 1 MHz (Ohm)        PMOS pair, POL low   153.3   137.8    255.0   107.8    207.8
Output impedance at 1 MHz (Ohm)        PMOS pair, POL high  153.3   137.7    254.8   107.8    207.7
Input noise at 1 kHz (nV/rtHz)         NMOS pair, POL low   168.0   160.3    209.4   145.2    190.3
Input noise at 1 kHz (nV/rtHz)         NMOS pair, POL high  168.0   160.3    209.4   145.2    190.3
Input noise at 1 kHz (nV/rtHz)         PMOS pair, POL low   167.7   154.0    211.8   143.8    197.9
Input noise at 1 kHz (nV/rtHz)         PMOS pair, POL high  167.7   154.0    211.8   143.8    197.9
Input noise at 100 kHz (nV/rtHz)       NMOS pair, POL low   44.63   41.57    57.48   38.37    53.38
Input noise at 100 kHz (nV/rtHz)       NMOS pair, POL high  44.63   41.57    57.48   38.37    53.38
Input noise at 100 kHz (nV/rtHz)       PMOS pair, POL low   46.41   41.00    60.59   39.54    58.37
Input noise at 100 kHz (nV/rtHz)       PMOS pair, POL high  46.41   41.00    60.59   39.54    58.37
Output noise, 1 Hz to 10 MHz (uV rms)  NMOS pair, POL low   72.21   64.91    79.05   70.26    85.52
Output noise, 1 Hz to 10 MHz (uV rms)  NMOS pair, POL high  72.20   64.90    79.05   70.26    85.51
Output noise, 1 Hz to 10 MHz (uV rms)  PMOS pair, POL low   81.92   72.39    89.42   79.60    98.05
Output noise, 1 Hz to 10 MHz (uV rms)  PMOS pair, POL high  81.84   72.32    89.34   79.50    97.94
Worst output noise (mV rms)            all four             0.0819  0.0724   0.0894  0.0796   0.0981
=====================================  ===================  ======  =======  ======  =======  ======

Curves
------

.. figure:: small_signal.png

   Supply rejection and output noise density of the whole buffer at tt, with
   POL high dashed. The curves of the joined blocks lie on these.
