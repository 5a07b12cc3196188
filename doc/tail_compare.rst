Tailed pair against LAOTA's pair
================================

LAOTA's input pair has no tail. Its sources sit on VDD through the power switch, and the error
amplifier sets the pair's current through the shared n-well. We compared it with a conventional
long-tailed pMOS pair of the same device size, both with the input common mode at VDD/2 and zero
differential input, over a supply sweep from 1.0 to 1.5 V.

Benches
-------

Bench tailed is the conventional pair on the kit's sg13_lv pMOS. Each side has the size of a
main device (M1a, M1b), and the drains go into LAOTA's own stage-1 load.

.. list-table::
   :header-rows: 1

   * - device
     - size (W/L)
     - use
   * - XM1a, XM1b
     - 7.84/5.6 um, 4 fingers
     - pair, gates at VDD/2, n-well tied to the common source
   * - XMt
     - 16/2 um, 2 fingers
     - tail, 1:1 mirror of XMd, 8 uA nominal
   * - XMd
     - 16/2 um, 2 fingers
     - diode, fed with 8 uA from an ideal sink
   * - xload
     - laota_load
     - M2a, M2b with R1a, R1b to cmid, from the cell's schematic

The pair's well is tied to its own sources, as a pair in a well of its own is drawn. The body
effect then does not raise the threshold as the tail node falls, which gives the tailed pair its
best headroom. A well on VDD was not run. Each device's current is read by a 0 V source in its
drain.

Bench paircurrent is LAOTA in the closed loop of bench cm (the laota_ota core with laota_rnet,
10 kOhm sources at VDD/2, 5 pF loads, iref 1 uA, en through 1 kOhm). The extracted pair's devices
are renumbered, so each main device is read as the drain current of the load nMOS that it feeds
(M1a into M2a, M1b into M2b). post_paircurrent.py fails the run if the two readings differ from
the current into the pair's sources (Vpair) by more than 1%.

The LAOTA side is the extracted core in the closed loop. Every run's cells.spice holds laota_pair
and laota_ea as extracted by Magic, and laota_load, laota_stage2, laota_cmfb, laota_bias and
laota_rnet from their schematics. The netlist column of spec/values.csv reads "schematic" for
every row because some cells of each run are schematics. The tailed pair is the deck's own
netlist with laota_load from its schematic.

``--at vdd`` moves VDD alone. vdd33 stays at each corner's value (3.3 V at tt, 3.135 V at
slow_cold, 3.465 V at fast_hot).

Command
-------

``make tail-compare`` runs, outside CI::

   signoff sim signoff/sweeps/tailcompare.toml tailed paircurrent --corner tt,slow_cold,fast_hot \
       --at vdd=1.0,1.05,1.1,1.15,1.2,1.25,1.3,1.35,1.4,1.45,1.5 -j 2 --out build/tail-compare
   python3 benches/tail_compare.py build/tail-compare --out doc/tail_compare.png

The table below is from the run on the present cells, with the low-voltage well tie (66 runs, under a
minute on four cores). The device currents reach spec/values.csv through four stretch rows
(4 uA +/-10%), which gate nothing.

Results
-------

Current per device in uA. Without mismatch both devices of a pair carry the same current to the
digits shown, so one column stands for both.

=======  ======  =====  =========  =========  ========  ========
VDD (V)  tt              slow_cold            fast_hot
-------  -------------  --------------------  ------------------
\        tailed  LAOTA  tailed     LAOTA      tailed    LAOTA
=======  ======  =====  =========  =========  ========  ========
1.00     1.280   2.526  0.687      0.756      2.058     3.606
1.05     1.573   3.096  0.930      1.088      2.357     3.967
1.10     1.881   3.655  1.206      2.772      2.652     4.032
1.15     2.199   3.987  1.507      3.383      2.935     4.041
1.20     2.516   4.020  1.828      3.893      3.196     4.118
1.25     2.824   4.027  2.159      4.009      3.424     4.472
1.30     3.110   4.088  2.491      4.016      3.608     5.127
1.35     3.361   4.458  2.813      4.023      3.740     5.976
1.40     3.564   5.254  3.111      4.119      3.825     6.895
1.45     3.707   6.165  3.369      4.691      3.875     7.883
1.50     3.796   7.154  3.571      5.591      3.906     8.945
=======  ======  =====  =========  =========  ========  ========

.. image:: tail_compare.png

The points inside 3.6 to 4.4 uA are:

- tailed pair: from 1.45 V at tt, from 1.30 V at fast_hot, and none at slow_cold
- LAOTA: 1.10 to 1.30 V at tt, 1.20 to 1.40 V at slow_cold, 1.00 to 1.20 V at fast_hot

In the specified range of 1.14 to 1.26 V (sweep points 1.15, 1.20 and 1.25 V) the tailed pair
carries 1.5 to 3.4 uA per device, 14% to 62% below nominal. LAOTA holds 3.99 to 4.03 uA at tt.
It misses at slow_cold and 1.15 V (3.38 uA, -15%) and at fast_hot and 1.25 V (4.47 uA, +12%),
as the pair-current row does at those corners.

Why the tail does not fit
-------------------------

With the gates at VDD/2 the tail has VDD/2 less the pair's VSG across it. Bench tailed prints
the pair's VSG (pair_vsg_v). At tt it is 0.538 V at 1.2 V, where each device carries 2.5 uA, and
0.587 V at 1.5 V for 3.8 uA. 4 uA per device needs about 0.59 V, nearly all of the 0.6 V that
VDD/2 leaves at 1.2 V. The tail then has 62 mV across it at 1.2 V (tail_vsd_v) and cannot carry
its 8 uA. A wider tail cannot recover this, because the pair alone uses the whole half supply.

LAOTA's pair has the full VDD/2 as VSG and moves its threshold with the well instead. The cost
is that nothing limits its current once the well reaches a clamp:

- At high VDD the well rests near +0.34 V at tt (from 1.35 V) and at +0.38 to +0.40 V at
  fast_hot (from 1.25 V), and the current rises with VDD, to 7.15 uA at tt and 8.94 uA at
  fast_hot at 1.5 V. The tailed pair never exceeds its tail.
- At tt below 1.10 V the current falls short while the well stops at -0.21 to -0.22 V, above the
  window's lower edge of -0.35 V.
- At slow_cold, 1.00 and 1.05 V, the well sits at VDD (-0.0005 and -0.0004 V) and the pair carries
  0.76 and 1.09 uA. The vdd level detector holds the well tie there, because it lets go only above
  about 1.09 V at slow_cold (bench vddramp, see the design notes, The well in every state), which
  is below the specified range.

Not covered
-----------

- mismatch, and input common modes other than VDD/2
- the tailed pair with its well on VDD, and tail sizes other than 16/2 um
- gain, noise and offset of the tailed pair
