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
   * - pair gate common mode (VDD)
     - 0.47
     - 0.50
     - 0.53

The gain is rf/(ri + rs) = 160k/(30k + 10k) = 4 with the 10 kOhm source. The pair's gates sit
at 0.8 of the input common mode plus 0.2 of the output common mode, so the gate window of 0.47 to
0.53 VDD is an input common mode of about 0.46 to 0.54 VDD.

The corners are tt (typical process, 1.2 V, 27 C, vdd33 3.3 V), slow_cold (ss, 1.14 V, 0 C,
vdd33 3.135 V, worst-case passives) and fast_hot (ff, 1.26 V, 70 C, vdd33 3.465 V, best-case
passives). The crossings of these ranges are in the design notes (Crossings).

Results
-------

Every figure is simulated in ngspice. "Extracted core" means that laota_pair and laota_ea are
simulated from their extracted layouts (Magic, capacitance only, with the n-well junctions that
the extraction leaves out added as the kit's diode) and every other cell from its xschem
schematic with estimated wire loads. The runs are:

- S: ``signoff run signoff/laota.toml``, as CI runs it on the commit that carries this text
  (build/signoff/laota/spec/values.csv). Mismatch rows use 30 fixed-seed samples at tt.
- D: ``make datasheet``, which runs ``signoff sim signoff/laota.toml ac cm startup sine model
  --corner tt,slow_cold,fast_hot --samples 0`` into build/datasheet and draws the curves below.
- C: ``signoff run signoff/laota_core.toml``, the drawn core alone.

Min and max are taken over the three corners, and typ is tt. Loop margins are the worst over pair
gate common modes of 0.47, 0.50 and 0.53 VDD.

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
     - -3.990
     - -3.764
     - -3.990
     - -3.891
     - -3.764
     - extracted core, S
   * - pair CM current from 4 uA, 0.47 to 0.53 VDD (%)
     - at most 10
     - 1.8
     - 36.5
     - 39.6
     - 1.8
     - 1.8
     - 39.6
     - extracted core, S; missed, see below
   * - the same, 30 mismatch samples at tt (%)
     - at most 10
     - 8.7 worst
     -
     -
     -
     - 8.7
     -
     - extracted core, S
   * - well minus VDD over the CM sweep (V)
     - -0.35 to +0.5
     - -0.157 to +0.194
     - -0.301 to -0.224
     - +0.273 to +0.407
     - -0.301
     -
     - +0.407
     - extracted core, S
   * - closed-loop -3 dB bandwidth (kHz)
     - at least 200
     - 456.0
     - 380.7
     - 513.7
     - 380.7
     - 456.0
     - 513.7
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
     - 81.3
     - 110.7
     - 90.9
     - 81.3
     - 81.3
     - 110.7
     - extracted core, S
   * - output CM loop phase margin (deg)
     - at least 45
     - 90.9
     - 82.0
     - 90.4
     - 82.0
     - 90.9
     - 90.9
     - extracted core, S
   * - pair current within 10% after en rises (us)
     - at most 20
     - 1.69
     - 1.50
     - 0.74
     - 0.74
     - 1.69
     - 1.69
     - extracted core, S and D
   * - THD at 0.8 Vpp differential, 1 kHz (dBc)
     - at most -60
     - -84.6
     - -84.7
     - -83.3
     - -84.7
     - -84.6
     - -83.3
     - extracted core, S and D
   * - input offset sigma, 30 samples at tt (mV)
     - at most 3
     - 2.14
     -
     -
     -
     - 2.14
     -
     - extracted core, S
   * - current from vdd (uA)
     - at most 36 at tt
     - 31.7
     - 26.4
     - 35.7
     - 26.4
     - 31.7
     - 35.7
     - extracted core, S (tt) and D
   * - current from vdd33 (uA)
     - at most 4 at tt
     - 2.01
     - 1.56
     - 2.52
     - 1.56
     - 2.01
     - 2.52
     - extracted core, S (tt) and D
   * - model bandwidth against transistors (%)
     - at most 10
     - 0.15
     - 0.003
     - 0.51
     - 0.003
     - 0.15
     - 0.51
     - model against extracted core, S and D
   * - differential PSRR from vdd at 1 kHz, 30 samples at tt (dB), stretch
     - at least 50
     - 54.5 worst
     -
     -
     -
     - 54.5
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

The project's own rows hold the well inside its window in every state at all three corners: en
low, both enable edges, a vdd ramp with en high, vdd33 at 0 V and then ramped, iref absent, vdd,
vdd33 and iref ramping together in 1 us, and the input common mode driven from 0.40 to 0.60 VDD,
where only the clamps hold it. The closest are the start-up and falling-enable peaks at fast_hot
(VDD + 0.486 V and + 0.484 V) and the lower clamp at slow_cold (VDD - 0.331 V). The output common
mode stays within 15.5 mV of VDD/2 over the common-mode range (limit 80 mV).

Pair current and the well window
--------------------------------

At tt the pair current stays within 1.8% of 4 uA over the gate common-mode window. At slow_cold
and fast_hot it misses by 36.5% and 39.6% (extracted core, run S). The best figure over three
recorded attempts was 38.4% at fast_hot and 36.3% at slow_cold, on the schematic (Pair-current
row, attempt 3: pair resized to balance the extremes). The row is out of reach with this pair in this window: to hold
4 uA the pair needs its well from VDD - 0.52 V (slow_cold, 0.53 VDD) to VDD + 0.75 V (fast_hot,
0.47 VDD), and the window is VDD - 0.35 V to VDD + 0.5 V. The well is held on its clamps at those
corners, so the current follows the gate common mode. ``make well-span`` sweeps the pair device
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
     - 0.298
     - slow_cold, 0.53 VDD
   * - reverse, well above pair source (V)
     - 0.412
     - fast_hot, 0.47 VDD

At slow_cold the source junctions are forward biased by 0.22 to 0.30 V over the whole window, and
at fast_hot reverse biased by 0.28 to 0.41 V. At tt the figures are 0.154 V forward and 0.198 V
reverse.

Curves
------

All curves are drawn by ``make datasheet`` (doc/datasheet_plots.py) from run D, extracted core.

.. image:: datasheet_response.png

The closed-loop response, differential out over differential source, at the three corners.

.. image:: datasheet_cm.png

Pair current per main device and the well against the pair's gate common mode. At tt the well
moves from +0.19 to -0.16 V and holds the current. At slow_cold the well rests near the lower
clamp and at fast_hot near the upper clamp, so the current follows the common mode there.

.. image:: datasheet_startup.png

Start-up of the pair current and the well after en rises. The current settles within 10% in
0.74 to 1.69 us. The well peaks at VDD + 0.486 V at fast_hot, held by the upper clamp.

.. image:: datasheet_spectrum.png

Output spectrum at 0.8 Vpp differential and 1 kHz at tt. The third harmonic sets the THD of
-84.6 dBc.

.. image:: datasheet_model.png

The real-number model against the transistors (see Model).

.. image:: laota_pair.png

.. image:: laota_ea.png

The drawn core. The main pair and its replica are one common-centroid array of fourteen
1.96/5.6 um units in one n-well (64.0 x 18.3 um), and the error amplifier with its clamps is
87.5 x 70.0 um. Both pass the kit's DRC deck and LVS (run C).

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
     - 285, 1.73, 2.13
     - 170, 1.89, 1.89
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
     - -0.266, +0.400
     - -0.331, +0.368
     - -0.207, +0.442
   * - t_on_us
     - 1.69
     - 1.51
     - 0.75
   * - model bandwidth (kHz), transistors (kHz)
     - 455.3, 456.0
     - 380.7, 380.7
     - 511.1, 513.7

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
reach (above). The stretch noise row misses at every corner (138 nV/rtHz at tt), because the
resistors and the thermal noise of the pair and load at 4 uA already reach about 71 nV/rtHz.
