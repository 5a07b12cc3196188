# LAOTA

LAOTA is a fully differential inverting gain stage of -4 for 1.2 V chips on IHP SG13G2. Its sg13_lv pMOS input pair has no tail device, so a mid-supply input keeps the pair in saturation down to 1.14 V. A scaled replica of the pair and an sg13_hv error amplifier on the 3.3 V rail hold the pair's common-mode current by driving the shared n-well of the pair. A Miller-compensated common-source stage drives 5 pF per side, and a resistive-sensing loop holds the output common mode at VDD/2.

Every block is on transistors, and the corners, the specification's crossings and the mismatch runs are run, and what they leave open is listed in signoff/pending. The input core (the main pair with its replica, and the error amplifier) is drawn in Magic, and every bench simulates its extracted netlist. The pair-current row misses at slow_cold and fast_hot, where the well the pair needs lies outside its window for any size of the pair (three recorded attempts, doc/attempts/); the plan's sixth block, a common-mode shifter that mid-ranges the well, is not built yet. A real-number SystemVerilog model (model/laota.sv) takes its parameters from block runs at each corner and predicts the closed-loop bandwidth within 0.6% of the transistors. The datasheet is doc/datasheet.rst.

## Block diagram

```
                 laota_rnet                laota_ota
          30k rppd                                                 
 in_p ──/\/\──┬── sum_n ──► laota_pair ── d1a/d1b ──► laota_stage2 ──┬──► out_n
 in_n ──/\/\──┼── sum_p ──►  M1a M1b        │          M5 + Cc, M6   ├──► out_p
              │              replica ─ rd   │              ▲         │
              │                 │        laota_load        │ cmfb    │
              │           laota_ea ── well                laota_cmfb ◄┤
              │           (hv, vdd33)                      (VDD/2)    │
              └─────────── 160k rppd feedback from each output ◄──────┘

 laota_bias: iref diode and mirrors, bias-ok detector, en gate, pair power switch,
             level shifter to en33 with vdd and vdd33 presence
```

The gain is rf/(ri + rs) = 160k/(30k + 10k) = 4 with the 10 kOhm source, and the feedback factor is 0.2.

| pin | direction | domain | use |
|---|---|---|---|
| vdd, vss | supply | 1.2 V | core supply (1.14 to 1.26 V) and ground |
| vdd33 | supply | 3.3 V | error amplifier, level shifter, well tie |
| en | input | 1.2 V logic | high enables; low powers down with the well on vdd |
| iref | input | analog | 1 uA sunk into an on-chip diode |
| in_p, in_n | input | analog | signal at VDD/2 through the source impedance |
| out_p, out_n | output | analog | -4 times the input, common mode VDD/2, 5 pF each |

## Results

Figures from `signoff run signoff/laota.toml` as `bash .ci/run` ran it in a fresh clone of commit 4ee311c on 2026-12-26 (build/signoff/laota/spec/table.md and values.csv). laota_pair and laota_ea are simulated from their extracted layouts (Magic, capacitance only, with the n-well junctions that the extraction leaves out added as the kit's diode), and every other cell from its xschem schematic with estimated wire loads; signoff prints such a run as "on the schematic", because five cells are not drawn. The model row compares the model with the same extracted core. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives) and fast_hot (ff, 1.26 V, 70 C, bcs passives). Mismatch rows use 30 fixed-seed samples at tt, and the well's ring row at slow_cold and fast_hot. The common-mode range is set at in_p and in_n, from 0.4625 to 0.5375 VDD, and loop margins are the worst over seven points from 0.4625 to 0.5375 VDD there. The well has three loops in parallel, the error amplifier's and each clamp's own, and its margin is the worst of the three wherever each crosses unity.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| closed-loop gain (V/V) | -4.3 to -3.7 | -3.891 | -3.985 | -3.766 | met |
| pair CM current from nominal over the input range (%) | at most 10 | 0.53 | 46.3 | 47.5 | missed at slow_cold and fast_hot, out of reach for the five blocks (three recorded attempts) |
| the same over 30 mismatch samples (%) | at most 10 | 6.85 worst | | | met |
| well minus VDD over the CM sweep (V) | -0.35 to 0.5 | -0.184 to 0.203 | -0.242 to -0.223 | 0.267 to 0.374 | met |
| closed-loop -3 dB bandwidth (kHz) | at least 200 | 456 | 360 | 523 | met |
| signal loop phase margin (deg) | at least 55 | 81.3 | 82.3 | 79.8 | met |
| well loop phase margin, worst of its three loops (deg) | at least 45 | 97.5 | 65.7 | 90.1 | met |
| output CM loop phase margin (deg) | at least 45 | 91.5 | 79.4 | 90.1 | met |
| pair current settling after enable (us) | at most 20 | 1.29 | 5.42 | 7.08 | met |
| THD at 0.8 Vpp, 1 kHz (dBc) | at most -60 | -84.6 | -84.7 | -83.4 | met |
| input offset sigma, 30 samples (mV) | at most 3 | 2.37 | | | met |
| current from vdd (uA) | at most 36 | 31.4 | | | met |
| current from vdd33 (uA) | at most 4 | 3.33 | | | met |
| model bandwidth against transistors (%) | at most 10 | 0.15 | 0.01 | 0.55 | met, model against extracted core |
| PSRR from vdd at 1 kHz, 30 samples (dB), stretch | at least 50 | 56.5 worst | | | met |
| input noise at 10 kHz (nV/rtHz), stretch | at most 60 | 138 | 132 | 148 | missed |

At slow_cold and fast_hot the pair needs its well from VDD - 0.54 V to VDD + 0.78 V over the input range, beyond the clamps, so a clamp holds the well over most of the range and the error amplifier's loop has no gain there. Each clamp's own loop, closed on the well, then sets the margin: 65.7 degrees at worst (the lower clamp at slow_cold), and 60.7 degrees at worst at the specification's crossings (`make crossings`). A 250 kOhm and 4 pF network from the well to vdd damps the clamps' loops, and it makes the error amplifier's loop cross at 23 to 29 kHz. Bench ring puts a 10 fC charge into the well at three input common modes in 30 mismatch samples at slow_cold and fast_hot, and the well's ring dies away in every one (own row well_ring_mismatch). The common-mode shifter of the plan's well mid-ranging, the next block, keeps the well inside its band at every corner.

The project's own rows hold the well inside its window in every state, at all three corners: en low, both enable edges, a vdd ramp with en high, vdd33 at 0 V and then ramped, iref absent, vdd, vdd33 and iref ramping together in 1 us, and the input common mode driven from 0.40 to 0.60 VDD, where only the clamps hold it. The start-up and falling-enable peaks stay within VDD - 0.30 V to VDD + 0.45 V, 50 mV inside the window: at worst + 0.362 V at fast_hot and - 0.245 V at slow_cold. The clamps sense the well at a MOS gate: the upper one conducts 1 nA at + 0.332 to + 0.352 V and the lower one at - 0.222 to - 0.240 V, and from 50 mV inside their knees they draw at most 0.04 nA. Where the well sits on a clamp at slow_cold and fast_hot, the clamp carries up to 229 nA (own row clamp_current, at most 5 nA, listed open with the pair-current row). An operating point from zero with en high comes up enabled at every corner and in 30 of 30 samples. The output common mode stays within 18.5 mV of VDD/2 over the common-mode range (limit 80 mV).

LAOTA has no clocked or synthesised logic (enable and level shifting are transistors in laota_bias), so the logic checks and the OpenROAD flow do not apply.

## Drawn core

The main pair and its replica are one common-centroid array of fourteen 1.96/5.6 um units in one n-well on the well net, rows D A B Ra B A D over D B A Rb A B D, with an n-well tap ring and a substrate-tie ring. The error amplifier has one n-well per body net, its mirrors as interdigitated units, each clamp's pair as a common centroid of units and its five reference resistors as one interleaved array of rhigh segments, with the well's damping resistor as a short row of the same segments and its 4 pF cmim plate over the array. `signoff run signoff/laota_core.toml` judges both cells on the kit's DRC deck and LVS, and simulates the core alone (bench core: the pair, the replica and the error amplifier, fed by laota_bias and loaded by laota_load, gates at the common mode through 10 kOhm). Its run in the same CI run, on the error amplifier as redrawn with the damped clamps, gave SIGNOFF PASS with the figures below.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| well loop phase margin, core alone, worst of its three loops (deg), limit at least 45 | 97.0 | 69.9 | 89.3 |
| worst forward bias, pair source above well (V) | 0.168 at 0.53 VDD | 0.239 at 0.53 VDD | -0.285 at 0.53 VDD |
| worst reverse bias, well above pair source (V) | 0.199 at 0.47 VDD | -0.219 at 0.47 VDD | 0.377 at 0.47 VDD |

The bias figures are the largest source-to-well and well-to-source voltages over a gate common-mode sweep from 0.47 to 0.53 VDD, measured to the pair's source node, from the extracted core. A negative figure means that the junction never reaches that direction at that corner: at slow_cold the sources stay at least 0.219 V above the well, and at fast_hot at least 0.285 V below it.

| cell | size (um) | DRC | LVS | wiring (fF) |
|---|---|---|---|---|
| laota_pair | 64.0 x 18.3 | no violation | 5 devices, 12 ports | 160 |
| laota_ea | 132.0 x 111.4 | no violation | 45 devices, 9 ports | 1025 |

![laota_pair](doc/laota_pair.png)

![laota_ea](doc/laota_ea.png)

`make layout-rules` measures LU.b and the wide-line spacing on the drawn GDS with the project's own KLayout script: the largest distance from N+ to a substrate tie is 13.19 um (rule 20 um, laota_ea), and the smallest space beside a wide line is 0.45 um on Metal1 (rule 0.22 um).

## Use

The sign-off needs `signoff`, the project's sign-off command, on the PATH, together with ngspice, xschem, Magic, Icarus Verilog, KLayout's Python module, matplotlib and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

To build the cell netlists and run the main job, the sine bench at tt:

```
make sim-sine
```

To draw the core and measure its rule margins, and to run the tests of the project's own scripts:

```
make layout        # build/layout/laota_pair.gds and laota_ea.gds from layout/*.tcl
make layout-rules  # LU.b and the wide-line spacing on the drawn GDS
make layout-png    # doc/laota_pair.png and doc/laota_ea.png
make test
```

The model's testbench runs on the parameters that bench model fits at tt:

```
make model-test    # bench model at tt, then the model's self-checking testbench in Icarus
```

`make signoff` runs the whole sign-off of both configurations, signoff/laota.toml (the amplifier) and signoff/laota_core.toml (the drawn core), and `bash .ci/run` is what CI runs. Longer runs stay outside CI, and their results are recorded in doc/design_notes.rst, doc/model_records.rst, doc/tail_compare.rst and doc/datasheet.rst:

```
make well-span     # the pair device alone over process, supply, temperature and common mode
make crossings     # cm, stb, startup and sine at the specification's crossings
make model-thd     # the model's THD against output amplitude (needs make model-test first)
make model-cm      # the model over the whole input common-mode range
make tail-compare  # a long-tailed pair against LAOTA's pair over VDD, doc/tail_compare.png
make datasheet     # ac, cm, startup, sine and model at three corners, doc/datasheet_*.png
```

## Files

| path | contents |
|---|---|
| cells/ | the seven leaf cells as xschem schematics and symbols |
| layout/ | Magic scripts of the drawn core, the resistor-mark fix-up, the rule-margin script and the picture script |
| spice/ | laota_ota and laota, the hand-written assemblies |
| benches/ | ngspice decks, their post scripts, bench model's fit and the measurement library |
| signoff/ | the locked limits, the project's configuration and the pending list |
| signoff/sweeps/ | configurations of the runs outside CI (well span, crossings, tailed pair) |
| model/ | the real-number model and its testbenches |
| tests/ | tests of the measurement scripts and the model, their cases, and the planted faults |
| doc/ | datasheet, design notes, design review table, model records, tailed-pair comparison and pictures |
