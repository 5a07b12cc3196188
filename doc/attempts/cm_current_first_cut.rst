Pair-current row, attempt 1: first cut
======================================

What was tried
--------------

The first cut of the five blocks: a main pair of 4.48u / 2.8u per device with a replica of a
quarter of its width, the well loop as planned, and threshold clamps (an lv pMOS diode from the
well to vdd as the upper clamp, an hv follower from a divider of vdd as the lower one). The loop
regulates the replica current and nothing shifts the nominal well per corner.

Command
-------

``signoff run signoff/laota.toml`` at commit 81d3ea3, schematic netlists. Bench cm also drives
the well of a second input stage (bias, pair and load, without the well loop) from a source and
finds the well voltage that gives 4 uA per device at pair gate common modes of 0.47, 0.50 and
0.53 VDD. Wells are given from VDD.

Figures
-------

.. list-table::
   :header-rows: 1

   * - corner
     - well needed at 0.47 VDD
     - 0.50 VDD
     - 0.53 VDD
     - held by the loop (0.47 / 0.50 / 0.53)
     - cm.i_dev_pct
   * - tt
     - +0.338 V
     - +0.130 V
     - -0.060 V
     - +0.313 / +0.125 / -0.064 V
     - 3.1%
   * - slow_cold
     - -0.138 V
     - -0.301 V
     - -0.447 V
     - -0.141 / -0.253 / -0.299 V
     - 26.1%
   * - fast_hot
     - +0.949 V
     - +0.691 V
     - +0.452 V
     - +0.419 / +0.374 / +0.315 V
     - 66.3%

Result
------

At tt the loop holds the well within 25 mV of what is needed. At slow_cold the upper half of the
common-mode range needs the well below -0.35 V, and the lower clamp stops it near -0.30 V. At
fast_hot the whole range needs more than the window allows, up to 0.45 V beyond its top, and the
upper clamp holds it near +0.42 V. The common-mode range alone spans 0.40 V of well at tt,
0.31 V at slow_cold and 0.50 V at fast_hot, so any fix has to shift the nominal well per corner
rather than widen the loop's range. The row misses at slow_cold (26.1%) and fast_hot (66.3%).
