Crossings
=========

The locked corners pair slow devices with high passives and a low supply, and fast devices
with low passives and a high supply. The crossings below take the other combinations that the
specification's ranges allow, and each block's shortest testbench runs there once, outside
CI. The last column is fs at 85 C and 3.45 V with low passives, where IN is highest and the
shift resistors lowest, so the servo needs its largest trim. The figures come from ``make
crossings`` (``sweeps/crossings.toml``) on the macro with the extracted core, schematic leaf
cells otherwise, with every board voltage as in the fixture (VREF and the rail at 1.4 V, VFB
open, VDDI behind its board network), run on the circuit as committed with this file.
``test_mode`` ran without mismatch. The charge gain misses the specification's window at the
two crossings with the capacitor corners, as at the locked corners; every other figure is
within the limit of its row.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - crossing
     - ff_hot_low
     - ss_cold_high
     - sf_cold_low
     - ss_hot_lowrc
     - ff_cold_highrc
     - fs_hot_high
     - fs_hot_high_lowrc
   * - charge gain (mV/fC)
     - 0.937
     - 0.944
     - 0.942
     - 1.070
     - 0.833
     - 0.940
     - 1.071
   * - full-scale error (%)
     - 0.028
     - 0.137
     - 0.140
     - 0.167
     - 0.117
     - 0.004
     - 0.049
   * - rise time (ns)
     - 19.2
     - 14.2
     - 14.5
     - 22.5
     - 12.5
     - 18.9
     - 22.4
   * - decay after 100 fC (us)
     - 9.6
     - 8.8
     - 10.2
     - 10.9
     - 7.8
     - 10.4
     - 9.1
   * - decay after full scale (us)
     - 11.8
     - 12.1
     - 14.0
     - 13.3
     - 10.8
     - 12.9
     - 11.3
   * - VFB, open (V)
     - 0.381
     - 0.380
     - 0.118
     - 0.275
     - 0.522
     - 0.803
     - 0.805
   * - ENC (e-)
     - 417
     - 326
     - 317
     - 390
     - 367
     - 408
     - 409
   * - stack margin (V)
     - 0.121
     - 0.127
     - 0.125
     - 0.155
     - 0.115
     - 0.116
     - 0.117
   * - OUT - VREF, worst (mV)
     - 2.54
     - 2.15
     - 0.48
     - 0.19
     - 1.02
     - 1.19
     - 1.05
   * - board full-scale error (%)
     - 0.139
     - 0.151
     - 0.173
     - 0.261
     - 0.137
     - 0.052
     - 0.081
   * - board decay, longest (us)
     - 11.9
     - 12.2
     - 14.1
     - 13.4
     - 10.8
     - 12.9
     - 11.3
   * - board decay, shortest (us)
     - 9.6
     - 8.8
     - 10.2
     - 10.9
     - 7.8
     - 10.4
     - 9.1
   * - board VFB, lowest (V)
     - 0.375
     - 0.373
     - 0.116
     - 0.269
     - 0.515
     - 0.794
     - 0.796
   * - 8 pC recovery (us)
     - 127
     - 128
     - 166
     - 159
     - 106
     - 141
     - 134
   * - 10 kHz train shift (mV)
     - 18.4
     - 17.3
     - 19.0
     - 18.7
     - 16.8
     - 19.2
     - 16.6
   * - start-up (us)
     - 1205
     - 1731
     - 1150
     - 1460
     - 1337
     - 1696
     - 1665
   * - phase margin, worst of 10/20/33 pF (deg)
     - 64.5
     - 66.2
     - 67.0
     - 66.8
     - 64.9
     - 63.6
     - 66.7
   * - output loop margin, worst of 0/10/20 pF (deg)
     - 65.6
     - 58.1
     - 58.0
     - 62.1
     - 60.6
     - 65.8
     - 62.9
   * - test-mode error, no mismatch (%)
     - 0.226
     - 0.237
     - 0.236
     - 0.247
     - 0.199
     - 0.221
     - 0.257
