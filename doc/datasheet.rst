LAOTA datasheet
===============

LAOTA is a fully differential inverting gain stage of -4 for 1.2 V chips on IHP SG13G2. It takes
a differential signal at mid-supply, VDD/2, through 30 kOhm input resistors and returns it through
160 kOhm feedback resistors, all rppd, and drives 5 pF on each output at microwatt power.

Its sg13_lv pMOS input pair has no tail device, so a mid-supply input keeps the pair in
saturation down to 1.14 V, where a long-tailed pair loses its current (see Why the pair has no
tail). A scaled replica of the pair and an sg13_hv error amplifier on the 3.3 V rail hold the
pair's common-mode current by driving the pair's shared n-well, which moves from below to above
VDD over process, supply and temperature. A Miller-compensated common-source stage drives the
outputs, and a resistive-sensing loop holds the output common mode at VDD/2.

Block diagram
-------------

::

                laota_rnet                     laota_ota
          30k rppd
   in_p ──/\/\──┬── sum_n ──► laota_pair ── d1a/d1b ──► laota_stage2 ──┬──► out_n
   in_n ──/\/\──┼── sum_p ──►  main pair                  Miller CS     ├──► out_p
                │              replica ── rd    laota_load    ▲         │
                │                 │                          │ cmfb    │
                │           laota_ea ── well              laota_cmfb ◄─┤
                │           (sg13_hv, vdd33)              (VDD/2)      │
                └──────────── 160k rppd from each output ◄──────────────┘

   laota_bias: iref diode and mirrors, bias-ok detector, en gate, pair power switch,
               level shifter to the 3.3 V domain, vdd and vdd33 presence

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - vdd, vss
     - supply
     - 1.2 V
     - core supply and ground
   * - vdd33
     - supply
     - 3.3 V
     - error amplifier, level shifter, well tie and clamps
   * - en
     - input
     - 1.2 V logic
     - high enables; low powers down with the well tied to vdd
   * - iref
     - input
     - analog
     - 1 uA sunk into an on-chip diode
   * - in_p, in_n
     - input
     - analog
     - signal at VDD/2 through the source impedance
   * - out_p, out_n
     - output
     - analog
     - -4 times the input difference, common mode VDD/2

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
   * - vdd (V)
     - 1.14
     - 1.2
     - 1.26
   * - vdd33 (V)
     - 3.135
     - 3.3
     - 3.465
   * - temperature (C)
     - 0
     - 27
     - 70
   * - iref (uA)
     -
     - 1
     -
   * - source resistance at in_p and in_n (kOhm)
     -
     - 10
     -
   * - load on each output (pF)
     -
     - 5
     -
   * - input common mode at in_p and in_n (VDD)
     - 0.47
     - 0.50
     - 0.53

The gain is rf/(ri + rs) = 160k/(30k + 10k) = 4 with the 10 kOhm source. The pair's gates sit
at 0.8 of the input common mode plus 0.2 of the output common mode. The benches set their points
at in_p and in_n from 0.4625 to 0.5375 VDD, which is wider than the specification's 0.47 to 0.53
VDD: it is the earlier gate window of 0.47 to 0.53 VDD mapped back through 0.8. The gates then
sit from 0.467 to 0.534 VDD.

The corners are tt (typical process, 1.2 V, 27 C, vdd33 3.3 V), slow_cold (ss, 1.14 V, 0 C,
vdd33 3.135 V, worst-case passives) and fast_hot (ff, 1.26 V, 70 C, vdd33 3.465 V, best-case
passives). The crossings of these ranges are in the design notes (Crossings).

Results
-------

Every figure is simulated in ngspice. "Extracted core" means that laota_pair and laota_ea are
simulated from their extracted layouts (Magic, capacitance only, with the n-well junctions that
the extraction leaves out added as the kit's diode) and every other cell from its xschem
schematic with estimated wire loads. The runs are:

- S: ``signoff run signoff/laota.toml``, as ``bash .ci/run`` ran it in a fresh clone of commit
  a80d79e on 2026-12-25 (build/signoff/laota/spec/values.csv). Mismatch rows use 30 fixed-seed
  samples at tt.
- D: ``make datasheet``, which runs ``signoff sim signoff/laota.toml ac cm startup sine model
  --corner tt,slow_cold,fast_hot --samples 0`` into build/datasheet and draws the curves below,
  on the same netlists as S; its figures agree with S.
- C: ``signoff run signoff/laota_core.toml``, the drawn core alone.

Min and max are taken over the three corners, and typ is tt. Loop margins are the worst over the
input common-mode points 0.4625, 0.50 and 0.5375 VDD at in_p and in_n.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 8 8 8 8 8 16

   * - row
     - limit
     - tt
     - slow_cold
     - fast_hot
     - min
     - typ
     - max
     - source, run
   * - closed-loop gain (V/V)
     - -4.3 to -3.7
     - -3.891
     - -3.987
     - -3.764
     - -3.987
     - -3.891
     - -3.764
     - extracted core, S
   * - pair CM current from 4 uA, input 0.4625 to 0.5375 VDD (%)
     - at most 10
     - 0.53
     - 44.5
     - 44.4
     - 0.53
     - 0.53
     - 44.5
     - extracted core, S; missed, see below
   * - the same, 30 mismatch samples at tt (%)
     - at most 10
     - 7.50 worst
     -
     -
     -
     - 7.50
     -
     - extracted core, S
   * - well minus VDD over the CM sweep (V)
     - -0.35 to +0.5
     - -0.184 to +0.203
     - -0.257 to -0.229
     - +0.267 to +0.395
     - -0.257
     -
     - +0.395
     - extracted core, S
   * - closed-loop -3 dB bandwidth (kHz)
     - at least 200
     - 456.0
     - 367.5
     - 514.9
     - 367.5
     - 456.0
     - 514.9
     - extracted core, S and D
   * - signal loop phase margin (deg)
     - at least 55
     - 81.3
     - 82.3
     - 79.8
     - 79.8
     - 81.3
     - 82.3
     - extracted core, S
   * - well loop phase margin (deg)
     - at least 45
     - 81.9
     - 83.5
     - 81.6
     - 81.6
     - 81.9
     - 83.5
     - extracted core, S
   * - output CM loop phase margin (deg)
     - at least 45
     - 91.5
     - 80.0
     - 90.1
     - 80.0
     - 91.5
     - 91.5
     - extracted core, S
   * - pair current within 10% after en rises (us)
     - at most 20
     - 1.29
     - 2.79
     - 3.47
     - 1.29
     - 1.29
     - 3.47
     - extracted core, S and D
   * - THD at 0.8 Vpp differential, 1 kHz (dBc)
     - at most -60
     - -84.6
     - -84.7
     - -83.4
     - -84.7
     - -84.6
     - -83.4
     - extracted core, S and D
   * - input offset sigma, 30 samples at tt (mV)
     - at most 3
     - 2.68
     -
     -
     -
     - 2.68
     -
     - extracted core, S
   * - current from vdd (uA)
     - at most 36 at tt
     - 31.4
     - 24.7
     - 35.7
     - 24.7
     - 31.4
     - 35.7
     - extracted core, S (tt) and D
   * - current from vdd33 (uA)
     - at most 4 at tt
     - 2.60
     - 2.14
     - 3.17
     - 2.14
     - 2.60
     - 3.17
     - extracted core, S (tt) and D
   * - model bandwidth against transistors (%)
     - at most 10
     - 0.15
     - 0.03
     - 0.52
     - 0.03
     - 0.15
     - 0.52
     - model against extracted core, S and D
   * - differential PSRR from vdd at 1 kHz, 30 samples at tt (dB), stretch
     - at least 50
     - 53.8 worst
     -
     -
     -
     - 53.8
     -
     - extracted core, S
   * - input noise at 10 kHz (nV/rtHz), stretch
     - at most 60
     - 138
     - 132
     - 148
     - 132
     - 138
     - 148
     - extracted core, S; missed

The supply currents are specified at tt alone; the other corners are given for reference. Every
row is met except the pair-current row at slow_cold and fast_hot and the stretch noise row.

The project's own rows (run S) hold the well inside its window in every state at all three
corners: en low, both enable edges, a vdd ramp with en high, vdd33 at 0 V and then ramped, iref
absent, vdd, vdd33 and iref ramping together in 1 us, and the input common mode driven from 0.40
to 0.60 VDD, where only the clamps hold it. The start-up and falling-enable extremes stay 50 mV
inside the window: + 0.404 V at fast_hot and - 0.284 V at slow_cold against VDD - 0.30 V to VDD
+ 0.45 V. The output common mode stays within 18.0 mV of VDD/2 over the common-mode range (limit
80 mV). An operating point from zero with en high comes up enabled at every corner and in 30 of
30 samples.

.. list-table:: Well clamps (run S)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - upper clamp at 1 nA, well forced (V from VDD)
     - at least +0.30
     - +0.367
     - +0.354
     - +0.378
   * - upper clamp at 0.5 uA (V from VDD)
     - at most +0.45
     - +0.399
     - +0.387
     - +0.412
   * - lower clamp at 1 nA, well forced (V from VDD)
     - at most -0.20
     - -0.256
     - -0.244
     - -0.260
   * - lower clamp at 0.5 uA (V from VDD)
     - at least -0.30
     - -0.284
     - -0.274
     - -0.294
   * - largest clamp current from 50 mV inside the knee, upper / lower (nA)
     - at most 0.1
     - 0.0001 / 0.0007
     - 0.00001 / 0.00002
     - 0.017 / 0.069
   * - clamp current at the settled well over the input range (nA)
     - at most 5
     - 0.0005
     - 215.4
     - 213.4

The clamps sense the well at a MOS gate and act on it only through their outputs, so below their
knees they leave the pair current alone. At slow_cold and fast_hot the well sits on a clamp at
two of the three common-mode points, and the clamp current row misses with the pair-current row.

Pair current and the well window
--------------------------------

At tt the pair current stays within 0.53% of 4 uA over the input common-mode range. At slow_cold
and fast_hot it misses by 44.5% and 44.4% (extracted core, run S). The best figure over three
recorded attempts with the five blocks was 38.4% at fast_hot and 36.3% at slow_cold, on the
schematic with the gates from 0.47 to 0.53 VDD (Pair-current row, attempt 3: pair resized to
balance the extremes). The row is out of reach with this pair in this window: to hold 4 uA the
pair needs its well from VDD - 0.54 V (slow_cold, 0.5375 VDD) to VDD + 0.78 V (fast_hot, 0.4625
VDD), and the window is VDD - 0.35 V to VDD + 0.5 V. The well is held on its clamps at those
corners (VDD - 0.257 V and VDD + 0.395 V), so the current follows the common mode. The plan's
common-mode shifter, not built yet, is to keep the well inside its band there. ``make well-span`` sweeps the pair device
alone over process, supply, temperature and common mode and finds no size whose span fits the
window (smallest span 0.93 V against 0.85 V).

Worst bias of the pair's source junctions against the well over the gate common-mode window,
extracted core (bench core, run C):

.. list-table::
   :header-rows: 1

   * - junction
     - worst
     - where
   * - forward, pair source above well (V)
     - 0.254
     - slow_cold, 0.53 VDD
   * - reverse, well above pair source (V)
     - 0.398
     - fast_hot, 0.47 VDD

At slow_cold the source junctions stay forward biased over the whole window (at least 0.230 V),
and at fast_hot reverse biased (at least 0.285 V). At tt the figures are 0.168 V forward and
0.199 V reverse. Bench core sets the gates directly, from 0.47 to 0.53 VDD.

Curves
------

All curves are drawn by ``make datasheet`` (doc/datasheet_plots.py) from run D, extracted core.

.. image:: datasheet_response.png

The closed-loop response, differential out over differential source, at the three corners.

.. image:: datasheet_cm.png

Pair current per main device and the well against the pair's gate common mode. At tt the well
moves from +0.20 to -0.18 V and holds the current. At slow_cold the well rests near the lower
clamp and at fast_hot near the upper clamp, so the current follows the common mode there.

.. image:: datasheet_startup.png

Start-up of the pair current and the well after en rises. The current settles within 10% in
1.29 to 3.47 us. The well rises to VDD + 0.404 V at fast_hot, 18 mV past its settled level: the
soft tie release lets the well walk to its level instead of slewing past it.

.. image:: datasheet_spectrum.png

Output spectrum at 0.8 Vpp differential and 1 kHz at tt. The third harmonic sets the THD of
-84.6 dBc.

.. image:: datasheet_model.png

The real-number model against the transistors (see Model).

.. image:: laota_pair.png

.. image:: laota_ea.png

The drawn core. The main pair and its replica are one common-centroid array of fourteen
1.96/5.6 um units in one n-well (64.0 x 18.3 um), and the error amplifier with its clamps is
132.0 x 111.4 um. Both pass the kit's DRC deck and LVS (run C).

Model
-----

model/laota.sv is a real-number SystemVerilog model with laota's pins for chip-level simulation.
It carries the gain network, the open loop (DC gain, GBW, second pole), the output swing and
common mode, offset, the common-mode window (the well the pair needs, its clamps and the pair
current when the well sits on one) and power-down. Bench model fits its parameters at each corner
from block runs of the cells with the extracted core, runs it in Icarus and compares its
closed-loop bandwidth with the transistors'. The bandwidth is predicted from the loop's DC gain,
crossover and phase margin, not copied from the closed-loop run.

.. list-table::
   :header-rows: 1

   * - parameter (run D)
     - tt
     - slow_cold
     - fast_hot
   * - a0, gbw_mhz, p2_mhz
     - 235, 1.86, 2.12
     - 294, 1.77, 2.02
     - 172, 1.92, 1.90
   * - rin_kohm, rf_kohm
     - 29.6, 158.1
     - 32.5, 173.2
     - 26.9, 143.5
   * - sat_lo_v, sat_hi_v
     - 0.051, 0.047
     - 0.043, 0.038
     - 0.063, 0.062
   * - well_mid_v, well_slope
     - +0.006, -5.11
     - -0.386, -4.17
     - +0.512, -6.08
   * - well_min_v, well_max_v
     - -0.284, +0.450
     - -0.274, +0.436
     - -0.295, +0.467
   * - t_on_us
     - 1.29
     - 2.79
     - 3.47
   * - model bandwidth (kHz), transistors (kHz)
     - 455.3, 456.0
     - 367.6, 367.5
     - 512.2, 514.9

``make model-test`` runs the model's self-checking testbench on the tt parameters in CI. The
records that are too long for CI (THD against amplitude up to the swing, ``make model-thd``, and
the common-mode window over the whole input range, ``make model-cm``) are in Model records. The
model's THD comes from its soft output limit alone and is 13 dB above the circuit's at 0.8 Vpp, so
it is a pessimistic bound.

LAOTA has no clocked or synthesised logic (enable and level shifting are transistors in
laota_bias), so it has no logic checks and no digital flow.

Why the pair has no tail
------------------------

.. image:: tail_compare.png

``make tail-compare`` runs a long-tailed pMOS pair of the same device size (4 units of 1.96/5.6 um
each side, well on the common source) on an 8 uA pMOS tail with LAOTA's load, and LAOTA in its
closed loop (extracted core), both at an input common mode of VDD/2, over VDD from 1.0 to 1.5 V.
In the specified range of 1.14 to 1.26 V the tailed pair carries 1.5 to 3.4 uA per device, 14% to
62% below nominal at every corner, because 4 uA needs about 0.59 V of source-gate voltage and the
tail is left with 62 mV at 1.2 V. LAOTA holds 3.99 to 4.03 uA at tt over that range. The figures
per supply are in Tailed pair against LAOTA's pair.

Open items
----------

signoff/pending lists what is not met. The pair-current row at slow_cold and fast_hot is out of
reach for the five blocks (above), and the clamp-current row misses with it. The common-mode
shifter and the drawing of the five cells beside the core are not built yet. The stretch noise row misses at every corner (138 nV/rtHz at tt), because the
resistors and the thermal noise of the pair and load at 4 uA already reach about 71 nV/rtHz.
