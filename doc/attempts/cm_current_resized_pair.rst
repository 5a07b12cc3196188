Pair-current row, attempt 3: pair resized to balance the extremes
=================================================================

What was tried
--------------

The well-span sweep (Design notes, Well window analysis) shows that, at a fixed L, the pair's
width shifts the whole needed range up or down, and that longer devices have a slightly smaller
span. The first-cut device (4.48u / 2.8u) needed up to 0.47 V more well than the window gives at
fast_hot and 0.07 V less at slow_cold, so the two corners missed by 66% and 26%. The main pair
became 7.84u / 5.6u in four fingers and the replica 1.96u / 5.6u, one finger of the same width.
W/L falls from 1.6 to 1.4, which moves the need down, and the gate area grows from 12.5 to
43.9 um^2 a side. The replica matches the main pair's finger, so the 1:4 copy is kept. The
referenced clamps and the enlarged copy mirrors stay.

Commands
--------

- ``signoff run signoff/laota.toml``, schematic netlists (rows "tt", "slow_cold", "fast_hot"
  below).
- ``signoff sim signoff/laota.toml cm --corner C --samples 0 -j 1`` on a copy of the project
  with the first-cut laota_ea (rows "first-cut clamps"), to separate the pair's share.
- ``signoff run signoff/laota.toml`` with the drawn core in the loop (extracted laota_pair and
  laota_ea, the other cells from their schematics), 2026-12-25.

Figures
-------

Bench cm, schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - well needed at 0.47 / 0.50 / 0.53 VDD
     - well held (lowest / highest)
     - pair current at 0.47 / 0.50 / 0.53 VDD
     - cm.i_dev_pct
   * - tt, first-cut clamps
     - +0.199 / +0.006 / -0.169 V
     - -0.172 / +0.193 V
     - 4.029 / 4.026 / 4.018 uA
     - 0.7%
   * - slow_cold, first-cut clamps
     - -0.235 / -0.386 / -0.521 V
     - -0.315 / -0.220 V
     - 3.903 / 3.295 / 2.617 uA
     - 34.6%
   * - fast_hot, first-cut clamps
     - +0.751 / +0.512 / +0.291 V
     - +0.248 / +0.381 V
     - 5.730 / 4.862 / 4.210 uA
     - 43.3%
   * - tt
     - +0.199 / +0.006 / -0.169 V
     - -0.153 / +0.194 V
     - 4.026 / 4.020 / 3.901 uA
     - 2.5%
   * - slow_cold
     - -0.235 / -0.386 / -0.521 V
     - -0.302 / -0.224 V
     - 3.929 / 3.309 / 2.546 uA
     - 36.3%
   * - fast_hot
     - +0.751 / +0.512 / +0.291 V
     - +0.270 / +0.417 V
     - 5.535 / 4.589 / 4.099 uA
     - 38.4%

With the drawn core in the loop the row gives 1.8% at tt, 36.5% at slow_cold and 39.6% at
fast_hot. The upper clamp there was lowered from +0.468 to +0.442 V at fast_hot to keep the
start-up peak inside the window, which costs the row at fast_hot 3.4 points (Design notes, Start-up
peak raised by the extracted wiring).

Result
------

The needed well now passes the window by 0.17 V at slow_cold and by 0.25 V at fast_hot, and the
two corners miss by about the same share. The current changes by about 16% per 0.1 V of well in
forward bias and 11% in reverse bias, so a balanced share needs less shortfall at slow_cold than
at fast_hot. The best figure of the row over the three attempts is 38.4% at fast_hot on the
schematic and 39.6% on the extracted core, against 66.3% for the first cut and 65.9% with the
referenced clamps on the first-cut pair. No size of the device fits the -0.35 to +0.5 V window
(smallest span 0.93 V), so the row is out of reach for the five blocks.
