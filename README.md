# LAOTA

LAOTA is a fully differential inverting gain stage of -4 for 1.2 V chips on IHP SG13G2. Its sg13_lv pMOS input pair has no tail device, so a mid-supply input keeps the pair in saturation down to 1.14 V. A scaled replica of the pair and an sg13_hv error amplifier on the 3.3 V rail hold the pair's common-mode current by driving the shared n-well of the pair. A Miller-compensated common-source stage drives 5 pF per side, and a resistive-sensing loop holds the output common mode at VDD/2.

Every block is on transistors, and the corners, the specification's crossings and the mismatch runs are closed on the schematic. The pair-current row misses at slow_cold and fast_hot, where the well the pair needs lies outside its window for any size of the pair (three recorded attempts, see doc/design_notes.rst). The layout, the real-number model and the datasheet are not built yet (see signoff/pending).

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

Figures from `signoff run signoff/laota.toml` on 2026-12-25 (build/signoff/laota/spec/table.md). Every figure comes from the schematic netlists (xschem cells with estimated wire loads), none from an extracted layout. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives) and fast_hot (ff, 1.26 V, 70 C, bcs passives). Mismatch rows use 30 fixed-seed samples at tt. Loop margins are the worst over pair gate common modes of 0.47, 0.50 and 0.53 VDD.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| closed-loop gain (V/V) | -4.3 to -3.7 | -3.891 | -3.991 | -3.764 | met, schematic |
| pair CM current from nominal, 0.47 to 0.53 VDD (%) | at most 10 | 2.5 | 36.3 | 38.4 | missed at slow_cold and fast_hot after three attempts, schematic |
| the same over 30 mismatch samples (%) | at most 10 | 7.9 worst | | | met, schematic |
| well minus VDD over the CM sweep (V) | -0.35 to 0.5 | -0.153 to 0.194 | -0.302 to -0.224 | 0.270 to 0.417 | met, schematic |
| closed-loop -3 dB bandwidth (kHz) | at least 200 | 450 | 377 | 509 | met, schematic |
| signal loop phase margin (deg) | at least 55 | 81.9 | 82.9 | 80.5 | met, schematic |
| well loop phase margin (deg) | at least 45 | 78.2 | 105.6 | 89.4 | met, schematic |
| output CM loop phase margin (deg) | at least 45 | 91.2 | 82.4 | 91.0 | met, schematic |
| pair current settling after enable (us) | at most 20 | 1.55 | 1.16 | 0.74 | met, schematic |
| THD at 0.8 Vpp, 1 kHz (dBc) | at most -60 | -84.6 | -84.7 | -83.3 | met, schematic |
| input offset sigma, 30 samples (mV) | at most 3 | 1.82 | | | met, schematic |
| current from vdd (uA) | at most 36 | 31.7 | | | met, schematic |
| current from vdd33 (uA) | at most 4 | 2.02 | | | met, schematic |
| model bandwidth against transistors (%) | at most 10 | | | | not built |
| PSRR from vdd at 1 kHz, 30 samples (dB), stretch | at least 50 | 57.0 worst | | | met, schematic |
| input noise at 10 kHz (nV/rtHz), stretch | at most 60 | 138 | 132 | 148 | missed, schematic |

At slow_cold and fast_hot two of the three common-mode points hold the well on a clamp, where the well loop's gain stays below 1. The well margin there is the worst of the points where the loop crosses unity.

The project's own rows hold the well inside its window in every state, at all three corners: en low, both enable edges, a vdd ramp with en high, vdd33 at 0 V and then ramped, iref absent, and the input common mode driven from 0.40 to 0.60 VDD, where only the clamps hold it. The closest are the start-up and falling-enable peaks at fast_hot (VDD + 0.478 V) and the start-up low at slow_cold (VDD - 0.325 V). Further own rows hold the output common mode within 80 mV of VDD/2 over the common-mode range (15.4 mV at worst), each clamp's level, and the pair current's settling after a 1 us power-on of every supply.

## Use

The sign-off needs `signoff`, the project's sign-off command, on the PATH, together with ngspice, xschem and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

To build the cell netlists and run the main job, the sine bench at tt:

```
make sim-sine
```

To run the tests of the project's own measurement scripts:

```
make test
```

`make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs. Two longer runs stay outside CI, and their results are recorded in doc/design_notes.rst:

```
make well-span     # the pair device alone over process, supply, temperature and common mode
make crossings     # cm, stb, startup and sine at the specification's crossings
```

## Files

| path | contents |
|---|---|
| cells/ | the seven leaf cells as xschem schematics and symbols |
| spice/ | laota_ota and laota, the hand-written assemblies |
| benches/ | ngspice decks, their post scripts and the measurement library |
| signoff/ | the locked limits, the project's configuration and the pending list |
| signoff/sweeps/ | configurations of the runs outside CI (well span, crossings) |
| tests/ | tests of the measurement scripts, and the planted faults |
| doc/ | design notes and the design review table |
