Pair-current row, attempt 2: referenced clamps
==============================================

What was tried
--------------

The first-cut pair with both clamps referenced, so that the well may use the whole window at
every corner. The upper clamp is a threshold mirror from a rhigh ratio between vdd33 and VDD, the
lower one a follower one bias unit through rhigh below VDD (Design notes, Referenced well
clamps).

Command
-------

``signoff sim signoff/laota.toml cm --corner C --samples 0 -j 1`` for C in tt, slow_cold and
fast_hot, schematic netlists, before and after the referenced clamps.

Figures
-------

.. list-table::
   :header-rows: 1

   * - corner
     - cm.i_dev_pct
     - well_lo_v / well_hi_v
     - pair current at 0.47 / 0.50 / 0.53 VDD
   * - tt, before
     - 3.1%
     - -0.064 / +0.313 V
     - 4.126 / 4.027 / 4.025 uA
   * - tt, after
     - 4.5%
     - -0.063 / +0.303 V
     - 4.182 / 4.027 / 4.021 uA
   * - slow_cold, before
     - 26.1%
     - -0.299 / -0.141 V
     - 4.018 / 3.667 / 2.954 uA
   * - slow_cold, after
     - 26.8%
     - -0.294 / -0.141 V
     - 4.020 / 3.722 / 2.926 uA
   * - fast_hot, before
     - 66.3%
     - +0.315 / +0.419 V
     - 6.650 / 5.589 / 4.694 uA
   * - fast_hot, after
     - 65.9%
     - +0.365 / +0.422 V
     - 6.634 / 5.350 / 4.429 uA

With the lower clamp at its first setting, before it was moved 9 mV inward for its mismatch
spread, slow_cold gave 25.6%.

Result
------

The clamps now hold at every corner and in every bench, but the pair gains nothing, and at tt and
slow_cold it loses a little. At fast_hot the start-up overshoot holds the upper knee near
VDD + 0.42 V. At slow_cold the lower clamp is a plain follower, and at 0.53 VDD the error
amplifier pulls only about 0.13 uA, against the 0.5 uA that sets the clamp's floor, so the well
stops 40 mV above the floor (-0.29 V against -0.33 V). A faster upper clamp, or a slew limit on
the error amplifier's push, would let the upper knee rise by the overshoot. Both clamps also need
their mismatch cut: longer and larger mirror units halve it, but in a first try the larger mirror
raised the start-up overshoot from 66 to 83 mV. The row misses at slow_cold (26.8%) and fast_hot
(65.9%).
