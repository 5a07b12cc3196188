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
  4ee311c on 2026-12-26 (build/signoff/laota/spec/values.csv). Mismatch rows use 30 fixed-seed
  samples at tt, and the well's ring row 30 at slow_cold and at fast_hot.
- D: ``make datasheet``, which runs ``signoff sim signoff/laota.toml ac cm startup sine model
  --corner tt,slow_cold,fast_hot --samples 0`` into build/datasheet and draws the curves below,
  on the same netlists as S; its figures agree with S.
- C: ``signoff run signoff/laota_core.toml``, the drawn core alone.

Min and max are taken over the three corners, and typ is tt. Loop margins are the worst over
seven input common-mode points from 0.4625 to 0.5375 VDD at in_p and in_n. The well has three
loops in parallel, the error amplifier's and each clamp's own, and its margin is the worst of the
three wherever each crosses unity.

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
     - -3.985
     - -3.766
     - -3.985
     - -3.891
     - -3.766
     - extracted core, S
   * - pair CM current from 4 uA, input 0.4625 to 0.5375 VDD (%)
     - at most 10
     - 0.53
     - 46.3
     - 47.5
     - 0.53
     - 0.53
     - 47.5
     - extracted core, S; missed, see below
   * - the same, 30 mismatch samples at tt (%)
     - at most 10
     - 6.85 worst
     -
     -
     -
     - 6.85
     -
     - extracted core, S
   * - well minus VDD over the CM sweep (V)
     - -0.35 to +0.5
     - -0.184 to +0.203
     - -0.242 to -0.223
     - +0.267 to +0.374
     - -0.242
     -
     - +0.374
     - extracted core, S
   * - closed-loop -3 dB bandwidth (kHz)
     - at least 200
     - 456.0
     - 360.3
     - 523.3
     - 360.3
     - 456.0
     - 523.3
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
     - 97.5
     - 65.7
     - 90.1
     - 65.7
     - 97.5
     - 97.5
     - extracted core, S
   * - output CM loop phase margin (deg)
     - at least 45
     - 91.5
     - 79.4
     - 90.1
     - 79.4
     - 91.5
     - 91.5
     - extracted core, S
   * - pair current within 10% after en rises (us)
     - at most 20
     - 1.29
     - 5.42
     - 7.08
     - 1.29
     - 1.29
     - 7.08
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
     - 2.37
     -
     -
     -
     - 2.37
     -
     - extracted core, S
   * - current from vdd (uA)
     - at most 36 at tt
     - 31.4
     - 24.0
     - 36.5
     - 24.0
     - 31.4
     - 36.5
     - extracted core, S (tt) and D
   * - current from vdd33 (uA)
     - at most 4 at tt
     - 3.33
     - 2.80
     - 3.93
     - 2.80
     - 3.33
     - 3.93
     - extracted core, S (tt) and D
   * - model bandwidth against transistors (%)
     - at most 10
     - 0.15
     - 0.01
     - 0.55
     - 0.01
     - 0.15
     - 0.55
     - model against extracted core, S and D
   * - differential PSRR from vdd at 1 kHz, 30 samples at tt (dB), stretch
     - at least 50
     - 56.5 worst
     -
     -
     -
     - 56.5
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
inside the window: + 0.362 V at fast_hot and - 0.245 V at slow_cold against VDD - 0.30 V to VDD
+ 0.45 V. The output common mode stays within 18.5 mV of VDD/2 over the common-mode range (limit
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
     - +0.343
     - +0.332
     - +0.352
   * - upper clamp at 0.5 uA (V from VDD)
     - at most +0.45
     - +0.385
     - +0.377
     - +0.396
   * - lower clamp at 1 nA, well forced (V from VDD)
     - at most -0.20
     - -0.234
     - -0.222
     - -0.240
   * - lower clamp at 0.5 uA (V from VDD)
     - at least -0.30
     - -0.276
     - -0.265
     - -0.287
   * - largest clamp current from 50 mV inside the knee, upper / lower (nA)
     - at most 0.1
     - 0.0001 / 0.0004
     - 0.00001 / 0.00001
     - 0.013 / 0.040
   * - clamp current at the settled well over the input range (nA)
     - at most 5
     - 0.0004
     - 224.1
     - 228.7
   * - well's ring after a 10 fC charge, 30 samples (% of its peak)
     - at most 10
     -
     - 0 in every sample
     - 0 in every sample

The clamps sense the well at a MOS gate and act on it only through their outputs, so below their
knees they leave the pair current alone. At slow_cold and fast_hot a clamp holds the well over
most of the input range, and the clamp current row misses with the pair-current row. Each clamp
then closes its own loop on the well, through its output mirror, and a 250 kOhm and 4 pF network
from the well to vdd damps it: its margin is 65.7 degrees at worst at the three corners and
60.7 degrees at the specification's crossings (design notes, Damped well clamps). The same
network puts the error amplifier's crossover at 23 to 29 kHz.

Pair current and the well window
--------------------------------

At tt the pair current stays within 0.53% of 4 uA over the input common-mode range. At slow_cold
and fast_hot it misses by 46.3% and 47.5% (extracted core, run S). The best figure over three
recorded attempts with the five blocks was 38.4% at fast_hot and 36.3% at slow_cold, on the
schematic with the gates from 0.47 to 0.53 VDD (Pair-current row, attempt 3: pair resized to
balance the extremes). The row is out of reach with this pair in this window: to hold 4 uA the
pair needs its well from VDD - 0.54 V (slow_cold, 0.5375 VDD) to VDD + 0.78 V (fast_hot, 0.4625
VDD), and the window is VDD - 0.35 V to VDD + 0.5 V. The well is held on its clamps at those
corners (VDD - 0.242 V and VDD + 0.374 V), so the current follows the common mode. The plan's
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
     - 0.239
     - slow_cold, 0.53 VDD
   * - reverse, well above pair source (V)
     - 0.377
     - fast_hot, 0.47 VDD

At slow_cold the source junctions stay forward biased over the whole window (at least 0.219 V),
and at fast_hot reverse biased (at least 0.285 V). At tt the figures are 0.168 V forward and
0.199 V reverse. Bench core sets the gates directly, from 0.47 to 0.53 VDD.

Curves
------

All curves are drawn by ``make datasheet`` (doc/datasheet_plots.py) from run D, extracted core.

.. image:: datasheet_response.png

The closed-loop response, differential out over differential source, at the three corners.

.. image:: datasheet_cm.png

Pair current per main device and the well against the input common mode. At tt the well moves
from +0.20 to -0.18 V and holds the current. At slow_cold the well rests on the lower clamp and at
fast_hot on the upper clamp over most of the range, so the current follows the common mode there.

.. image:: datasheet_startup.png

Start-up of the pair current and the well after en rises. The current settles within 10% in
1.29 to 7.08 us. At fast_hot the well walks up to VDD + 0.362 V in about 10 us without passing its
settled level, because the error amplifier charges Cdamp with the well, and until it gets there
the pair carries up to 10 uA a device.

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
     - 293, 1.76, 1.97
     - 176, 1.95, 1.93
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
     - -0.277, +0.459
     - -0.264, +0.448
     - -0.289, +0.473
   * - t_on_us
     - 1.29
     - 5.42
     - 7.08
   * - model bandwidth (kHz), transistors (kHz)
     - 455.3, 456.0
     - 360.3, 360.3
     - 520.4, 523.3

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
