# LAOTA

LAOTA is a fully differential inverting gain stage of -4 for 1.2 V chips on IHP SG13G2. Its sg13_lv pMOS input pair has no tail device, so a mid-supply input keeps the pair in saturation down to 1.14 V. A scaled replica of the pair and an sg13_hv error amplifier on the 3.3 V rail hold the pair's common-mode current by driving the shared n-well of the pair. A Miller-compensated common-source stage drives 5 pF per side, and a resistive-sensing loop holds the output common mode at VDD/2.

This is the first cut. Every block is on transistors and the whole amplifier works at the typical corner. The layout, the real-number model and the datasheet are not built yet (see signoff/pending).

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

Figures from `signoff run signoff/laota.toml` on 2026-12-25 (build/signoff/laota/spec/table.md). Every figure comes from the schematic netlists (xschem cells with estimated wire loads), none from an extracted layout. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives) and fast_hot (ff, 1.26 V, 70 C, bcs passives). Mismatch rows use 30 fixed-seed samples at tt.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| closed-loop gain (V/V) | -4.3 to -3.7 | -3.895 | -3.998 | -3.785 | met, schematic |
| pair CM current from nominal, 0.47 to 0.53 VDD (%) | at most 10 | 3.1 | 26.1 | 66.3 | missed at slow_cold and fast_hot, schematic |
| the same over 30 mismatch samples (%) | at most 10 | 8.8 worst | | | met, schematic |
| well minus VDD over the CM sweep (V) | -0.35 to 0.5 | -0.064 to 0.313 | -0.299 to -0.141 | 0.315 to 0.419 | met, schematic |
| closed-loop -3 dB bandwidth (kHz) | at least 200 | 469 | 419 | 609 | met, schematic |
| signal loop phase margin (deg) | at least 55 | 83.3 | 84.7 | 82.0 | met, schematic |
| well loop phase margin (deg) | at least 45 | 60.1 | 62.0 | 58.7 | met, schematic |
| output CM loop phase margin (deg) | at least 45 | 78.3 | 78.0 | 80.1 | met, schematic |
| pair current settling after enable (us) | at most 20 | 1.62 | 1.68 | 1.32 | met, schematic |
| THD at 0.8 Vpp, 1 kHz (dBc) | at most -60 | -85.0 | -85.2 | -82.4 | met, schematic |
| input offset sigma, 30 samples (mV) | at most 3 | 2.01 | | | met, schematic |
| current from vdd (uA) | at most 36 | 31.7 | | | met, schematic |
| current from vdd33 (uA) | at most 4 | 1.47 | | | met, schematic |
| model bandwidth against transistors (%) | at most 10 | | | | not built |
| PSRR from vdd at 1 kHz, 30 samples (dB), stretch | at least 50 | 55.6 worst | | | met, schematic |
| input noise at 10 kHz (nV/rtHz), stretch | at most 60 | 178 | 169 | 197 | missed, schematic |

The project's own rows hold the well inside its window with en low, with vdd33 at 0 V and then ramped, and with iref absent. All are met at the three corners; the closest is the highest well during the vdd33 ramp at fast_hot, VDD + 0.472 V.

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

`make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs.

## Files

| path | contents |
|---|---|
| cells/ | the seven leaf cells as xschem schematics and symbols |
| spice/ | laota_ota and laota, the hand-written assemblies |
| benches/ | ngspice decks, their post scripts and the measurement library |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | tests of the measurement scripts, and the planted faults |
| doc/ | design notes and the design review table |
