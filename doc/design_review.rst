Design review
=============

The plan was reviewed before design work, and read a second time later. Each finding is listed
below with its failing case, severity, fix and the test or run that covers it. Results are from
``signoff run signoff/laota.toml`` on 2026-12-25 on the schematic netlists unless a row says
otherwise. "Bench X" means the deck benches/X.sp and its post script, run by that command at every
corner.

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 22 41

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R1
     - The first well loop sank the replica copy against a sinking reference, which is positive
       feedback that runs the well into a clamp.
     - blocks the design
     - The copy is folded through an hv pMOS mirror on vdd33, so excess replica current sources
       into the well and raises it.
     - Bench stb prints the sign of the low-frequency return ratio: +1 (negative feedback) at all
       three corners, with 59.1 dB of loop gain, a 1.06 MHz crossover and 60.1 degrees at tt.
       Bench startup settles with the well at VDD + 0.134 V at tt.
   * - R2
     - The vdd33 budget missed the comparison branch; a 1:1 copy takes 4 uA.
     - misses a row
     - Copy and reference at 1:4, 0.5 uA each.
     - Bench startup prints each vdd33 branch at the operating point. At tt: copy diode 0.504 uA,
       copy output 0.504 uA, lower clamp bias 0.103 uA, vdd sense 0.245 uA, vdd33 headroom
       detector 0.109 uA, its inverter 0.002 uA, level shifter under 0.001 uA, 1.467 uA in all
       against 4 uA. The named branches account for 99.9997% of the total.
   * - R3
     - With en low the untailed pair kept conducting, about 30 uA.
     - degrades margin
     - An sg13_lv pMOS power switch for the pair and a 1:4 one for the replica.
     - Bench powerdown (en low throughout): idd 1.30, 0.95 and 1.92 uA, idd33 0.356, 0.271 and
       0.443 uA at tt, slow_cold and fast_hot. The outputs follow the inputs at 0.600, 0.570 and
       0.627 V, and the well stays on vdd.
   * - R4
     - With vdd33 absent an nMOS well tie is off and the well is pulled below its window.
     - reliability hazard
     - An hv pMOS tie on en33 with its body on the well. We also found that the tie must keep
       holding while vdd33 ramps (see the design notes), so en33 now waits for a vdd33 headroom
       detector.
     - Bench sequencing (vdd33 driven to 0 V for 20 us, then ramped to its corner value in
       10 us): lowest well -0.024, -0.266 and -0.023 V, highest +0.144, +0.008 and +0.472 V at
       tt, slow_cold and fast_hot (own rows well_vdd33_absent and well_vdd33_ramp).
   * - R5
     - With iref absent the replica copy alone charges the well towards vdd33.
     - reliability hazard
     - A bias-ok detector on the iref mirror gates en ahead of the level shifter.
     - Bench irefabsent (en rising with iref at 0): the well stays within 6 uV of vdd at all
       three corners (own rows well_iref_absent and well_iref_absent_low).
   * - R6
     - One probe on one side of a shorted summing node reads about a/(2 + a).
     - misses a row
     - laota_rnet connects to sum_p and sum_n directly; stb breaks both sides and drives two
       probes in antiphase.
     - Bench stb at tt: 33.9 dB at low frequency and a 395 kHz crossover, against the ac bench's
       469 kHz -3 dB point; 83.3 degrees.
   * - R7
     - Offset was referred to the summing nodes and noise to the inputs.
     - degrades margin
     - Both are referred to in_p and in_n through the gain that the same bench measures.
     - Bench offset over 30 samples prints both: sigma 2.01 mV at the inputs (the row) and
       1.57 mV at the summing nodes. Their ratio is 1.25, the noise gain over the signal gain.
   * - R8
     - A symmetric nominal netlist gives no differential output for supply ripple.
     - degrades margin
     - psrr runs on the mismatch samples and prints the lowest, with the common-mode figure
       beside it.
     - Bench psrr over 30 samples: lowest 55.6 dB (stretch row, met), common-mode 18.3 dB.
   * - R9
     - A gm1 of 50 uS at 4 uA needs a short pair, whose offset sigma is 10 to 15 mV.
     - misses a row
     - The pair is sized for offset first, at L of 2 um or more and W times L of at least
       3 um^2.
     - Bench pairlength (one side of the pair at 4 uA, W/L 1.6, body at VDD + 0.16 V, tt),
       printed by CI: abs(VT) is 0.462 V at L = 0.13 um and 0.372 V at 2.8 um, gm 33.0 and
       30.5 uS, overdrive 0.221 and 0.244 V, W times L 0.027 and 12.5 um^2. The pair now uses
       L = 2.8 um and 12.5 um^2, and bench offset gives 2.01 mV.
   * - R10
     - M5 at a high gm/ID makes gm2 1.3 to 2 times gm1, so load noise and offset dominate.
     - degrades margin
     - M2 and M5 at about the pair's gm/ID.
     - Bench noise at tt prints gm1 32.0, gm2 34.7 and gm5 70.7 uS and 178 nV/rtHz (stretch row,
       missed, flicker noise). Bench stb gives 83.3, 84.7 and 82.0 degrees for the signal loop at
       tt, slow_cold and fast_hot.
   * - R11
     - The level-shifter fault escapes the settling row.
     - degrades margin
     - The fault is aimed at the pair-current row at tt.
     - Fault level_shifter_inverted fails the own row cm_current_typical (the specification's
       pair-current row at tt alone) with 51.5%; fault replica_gates_on_reference fails it with
       30.4%. Both are caught by signoff's faults check.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - test or run, and result
   * - S1
     - With vdd33 held at 0 V by its unpowered regulator, the well tie pulls the well to vdd, and
       the hv pMOS mirror's drain junction and reversed channel then feed vdd into the dead rail,
       pulling the well a diode drop down.
     - An hv pMOS blocking device (Mblk) between the mirror output and the well, with its body
       on the well and its gate on vdd while vdd33 is absent, and a lower clamp referred to vdd.
     - Bench sequencing drives vdd33 to 0 V, so current into the dead rail is seen: the well sits
       at -0.007 V with vdd33 absent and 6 pA flows into vdd33 at tt (own row well_vdd33_absent,
       met at all corners).
   * - S2
     - At slow_cold and fast_hot the well sits on a clamp at VDD/2, so the well loop has almost
       no gain and pm_well has no crossing.
     - Bench stb moves the input common mode at each corner until the well sits at VDD + 0.075 V,
       and measures every loop there. Its post script fails if the well is not brought there or
       the loop has no unity-gain crossing.
     - Bench stb: the well is brought to +0.075 V at all three corners, with crossings at 1.06,
       1.03 and 1.09 MHz and 60.1, 62.0 and 58.7 degrees at tt, slow_cold and fast_hot. Tests
       in tests/test_loop_measure.py cover the failing cases.
