Design review
=============

The plan was reviewed before design work, read a second time later, and the first cut was
reviewed against its netlists and waveforms. Each finding is listed below with its failing case,
severity, fix and the test or run that covers it. Rows R1 to F7 are from the schematic netlists,
and rows L1 to L6 from the extracted core.
Rows R1 to R11 and S1 give the first cut's figures, from ``signoff run signoff/laota.toml`` at
commit 81d3ea3. Rows S2 and F1 to F7 give the present design's, from the same command on the
commit that adds this text, unless a row names another run. "Bench X" means the deck
benches/X.sp and its post script, run by that command at every corner.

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
     - An hv pMOS tie on en33 with its body on the well. The first cut showed that the tie must keep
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
     - First fixed by moving the input common mode until the well sat mid-window. That point lies
       outside the specification's range, so the search was replaced (F3).
     - See F3.

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 22 41

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - F1
     - The upper clamp was an lv pMOS diode from the well to vdd, so its knee followed the
       threshold. At fast_hot it held the well near +0.39 to +0.42 V, and over the range it could
       let the well pass +0.5 V.
     - misses a row
     - A referenced clamp: vhi from a rhigh ratio of vdd33 - VDD above vdd, a matched hv pMOS
       diode and follower that cancel the threshold, and a threshold mirror that pulls the well
       down with a gain of 12 beyond the knee.
     - Bench clamps prints each clamp's level against the error amplifier's full push: upper
       +0.417, +0.394 and +0.461 V at tt, slow_cold and fast_hot (own row clamp_upper_level).
       With the input at 0.40 VDD the well is at +0.376, +0.051 and +0.427 V (own row
       well_clamped_high). The start-up peak is +0.478 V at fast_hot (own row
       well_startup_peak).
   * - F2
     - The lower clamp stopped the well at -0.30 V at slow_cold, 50 mV short of the window.
     - degrades margin
     - The lower level is one bias-unit current through Rld below vdd, with a matched lv nMOS
       diode and follower.
     - Bench clamps: lower level -0.256, -0.332 and -0.186 V against the full sink (own row
       clamp_lower_level), 18 mV inside the window at slow_cold for its 7.4 mV mismatch sigma.
       Bench cm at slow_cold: well_lo_v -0.302 V. At the crossing slow_cold_bcs the level rises
       to about -0.19 V because it follows the resistor corner (make crossings, listed open).
       The clamp is soft, so one of 30 mismatch samples at slow_cold leaves the well loop with
       no crossing (listed open).
   * - F3
     - Bench stb moved the input common mode until the well sat mid-window, by up to 0.13 V,
       outside the specification's range, and failed at fast_hot with the input at 0.47 VDD.
     - misses a row
     - Bench stb sets the pair's gates at 0.47, 0.50 and 0.53 VDD at every corner and judges the
       worst margin of each loop. A well loop whose gain stays below 1 at a point is counted and
       has no margin there, and the bench fails when no point gives it a crossing.
     - Bench stb: worst pm_sig 81.9, 82.9 and 80.5 degrees, pm_well 78.2, 105.6 and 89.4 degrees
       (0, 2 and 2 points without a crossing), pm_cm 91.2, 82.4 and 91.0 degrees at tt,
       slow_cold and fast_hot. Tests in tests/test_loop_measure.py cover the failing cases.
   * - F4
     - With the well on a clamp the untailed pair has its full common-mode gain, and the path
       through rf, the pair and M5 back to the outputs is positive feedback. The output common
       mode fell to 0.41 VDD at fast_hot and 0.47 VDD.
     - blocks the design
     - The output common-mode loop is broken at the stage-2 outputs, where both paths pass. The
       cmfb amplifier has cross-coupled loads (gain times 3) and balances at 10.7 uA, mid-way
       in the stage-2 current range.
     - Bench stb: output common-mode loop gain at least 28 dB at every point and corner. Bench
       cm: output common mode within 5.6, 15.4 and 10.3 mV of VDD/2 at tt, slow_cold and
       fast_hot (own row out_cm_error, limit 80 mV from the swing that THD needs).
   * - F5
     - Some mismatch samples of cm and stb stopped with 'timestep too small' at node iref, or
       failed the cm post script's sweep check, away from tt.
     - degrades margin
     - The bias-ok detector no longer gates the bias line's pass device, which had closed a loop
       through iref that oscillated when ngspice fell back to a transient operating point. The
       bias line follows en alone.
     - cm, stb and offset with 30 samples at slow_cold and fast_hot (``signoff sim
       signoff/laota.toml cm stb offset --corner CORNER --samples 30``): 179 of 180 runs gave
       their figures. Stb sample 14 at slow_cold has no well-loop crossing because the lower
       clamp loads the well, and is listed (design notes, Mismatch runs). Bench fastramp (own row
       fast_power_on_settling) covers the oscillation.
   * - F6
     - No size of the pair device holds the pair current within 10% at slow_cold and fast_hot
       inside the window.
     - misses a row
     - ``make well-span`` sweeps 34 sizes alone over five processes, three supplies, three
       temperatures and three common modes. Three attempts (threshold clamps, referenced
       clamps, re-sized pair) are recorded.
     - make well-span: smallest span 0.933 V against the 0.85 V window; drawn device -0.498 to
       +0.774 V, of which process 0.536 V. Bench cm: 2.5, 36.3 and 38.4% at tt, slow_cold and
       fast_hot (row cm_current, pending as out of reach).
   * - F7
     - The well was only checked in fault states, not through a normal start-up, both enable
       edges, a vdd ramp with en high, or an input common mode outside the range.
     - degrades margin
     - Own rows on every such state. A vdd level detector holds the tie until vdd is high
       enough, and the pair switches open about 100 ns after the tie engages.
     - Benches startup, enableoff, vddramp and clamps: lowest well -0.325, -0.303, -0.312 and
       -0.319 V (slow_cold), highest +0.478, +0.478, +0.384 and +0.427 V (fast_hot), all met.
       A 1 us ramp of every supply (bench fastramp) takes the well to -0.420 V at slow_cold,
       with no row (listed open).

Review of the drawn core
------------------------

The drawn core (laota_pair and laota_ea, Magic scripts in layout/) was read against its
extracted netlists and the closed-loop benches. Figures come from ``signoff run
signoff/laota.toml`` and ``signoff run signoff/laota_core.toml`` on the commit that adds this
text, with the core extracted and every other cell from its schematic, unless a row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 22 41

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - L1
     - Magic's extraction on this kit carries no n-well junction, so the well loop would be
       judged without the shared well's own capacitance (870.6 um2 and 141.8 um of edge, about
       128 fF at 0 V against 39 fF of wiring).
     - hides a fault
     - laota_ota (and the core bench) carry each drawn well on the loop's nodes as the kit's
       n-well diode at its drawn size: the pair's shared well and the error amplifier's well
       under Mblk and Mtie.
     - Bench core, row pm_well_core: 78.6, 106.3 and 90.6 degrees at tt, slow_cold and fast_hot.
       Bench stb in the amplifier: pm_well 81.1, 110.4 and 90.4 degrees, with the well loop
       crossing at 226 to 271 kHz at tt (near 420 kHz on the schematic without the junction).
   * - L2
     - The pair, its replica and their wiring must match. A single rd track first ran beside
       d1b only, so a step on rd reached one side of the signal path.
     - degrades margin
     - A, B and the replica units form one common-centroid array (A B Ra B A over B A Rb A B)
       with end dummies, one orientation, and rd drawn on both sides of vsr.
     - Extraction: d1a and d1b 38.63 fF each with the same neighbours, sum_n and sum_p 41.56
       and 41.52 fF. Offset sigma 2.68 mV over 30 samples (row offset, limit 3 mV), and the
       pair-current mismatch row 7.87% at worst.
   * - L3
     - Latch-up: N+ must lie within 20 um of a substrate tie (LU.b), and the kit's LU.a found
       the 40 um channel of Mp3 too far from its well tap.
     - blocks the design
     - Substrate-tie rings on vss around both cells, and a second vdd33 tap under Mp3.
     - The kit's DRC through signoff: no violation in either cell. ``make layout-rules``:
       LU.b 13.83 um at worst in laota_ea (the pair has no N+ outside its wells), and the
       wide-line spaces meet their rules (0.45 um beside wide Metal1 in laota_ea).
   * - L4
     - The drawn mirror units are narrower than the schematic's single devices (Mcl as four
       2 um units, Muk as twelve 0.5 um units). The narrow units moved the lower clamp 35 mV
       down at every corner, to VDD - 0.365 V at slow_cold, outside the window.
     - misses a row
     - The schematic gives each unitized device its drawn finger count, and Rld is shortened
       from 146.7 to 129.6 um (eight 16.2 um segments).
     - Bench clamps, row clamp_lower_level: -0.266, -0.331 and -0.207 V at tt, slow_cold and
       fast_hot. Row well_clamped_low: -0.318 V at slow_cold.
   * - L5
     - With the extracted wiring the upper clamp responds more slowly, and the well's start-up
       and falling-enable peaks reached VDD + 0.506 and + 0.504 V at fast_hot.
     - misses a row
     - Rut and Rub are 61 and 16 segments of 17.59 um (60 and 17 before), which lowers vhi by
       about 1.3% of vdd33 - VDD. The upper clamp's static level at fast_hot falls from +0.468
       to +0.442 V.
     - Rows well_startup_peak and well_enable_off_peak: +0.487 and +0.485 V at fast_hot. The
       pair-current row at fast_hot moves from 36.2 to 39.6% (pending, out of reach).
   * - L6
     - The drawn replica's drain strap could be left out, which leaves one replica unit
       draining into a floating track.
     - blocks the design
     - Planted fault replica_drain_strap_missing (tests/faults/), a patch of the pair's script.
     - signoff/laota_core.toml's faults check: LVS of laota_pair fails on the patched copy
       (14 nets in the layout, 13 in the schematic) and passes on the clean one.

Review of the built specification and of the shifter plan
---------------------------------------------------------

The built design was read as netlists and waveforms before the common-mode shifter of the plan's
well mid-ranging, and each finding below was met on the five blocks. Figures marked CI come from
``bash .ci/run`` in a fresh clone of commit a80d79e on 2026-12-25 (``signoff run
signoff/laota.toml``, extracted core, build/signoff/laota/spec/values.csv). The other runs are
named in each row, and are recorded in the design notes (Gate-sensed well clamps, Start-up of the
well loop, Benches at the input pins and the bias start-up).

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 22 41

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - M1
     - The lower clamp was a follower that conducted well inside the window: at slow_cold it
       drew 62.5 nA at -0.273 V, doubling every 19 mV, and at ss, 0 C, 1.14 V with bcs passives
       its level, a bias current through rhigh, rose to about VDD - 0.15 V. With 1% of pair
       current per 5 nA, the pair would miss by 14% there whatever a shifter did.
     - misses a row
     - The lower clamp senses the well at the gate of an hv nMOS pair against vlc, a rhigh ratio
       at 0.747 VDD, and sources into the well only through its output clamp_lo, beyond a
       threshold mirror of 3:1. Its level no longer follows the resistor corner.
     - CI: row clamp_lower_knee -0.244 V at slow_cold (limit at most -0.20 V), clamp_lower_full
       -0.294 V at fast_hot (at least -0.30 V), clamp_lower_leak 0.069 nA (at most 0.1 nA).
       Own row clamp_current: 0.0005 nA at tt, 215.4 nA at slow_cold, where the pair needs its
       well below the knee at two of three points (pending until the shifter). ``make
       crossings`` (extracted core): the well at 0.5375 VDD sits at -0.257 V at both slow_cold
       and slow_cold_bcs, and slow_cold_bcs has a well-loop crossing with 81.9 degrees, which
       the follower left without one.
   * - M2
     - The upper clamp's follower drew 21 to 28 nA from the well where it settles at fast_hot
       (+0.32 to +0.34 V), so the pair read 4 to 6% high.
     - degrades margin
     - The upper clamp senses the well at the gate of an hv pMOS pair against vhc, a rhigh tap
       above vdd, and sinks from the well only through its output clamp_hi, beyond a threshold
       mirror of 3:1.
     - Bench cm over 30 samples at fast_hot (build/runs/cm30_fh, extracted core): where the
       well settles inside the band (+0.225 to +0.317 V at 0.5375 VDD) the upper clamp sinks
       0.007 to 0.016 nA and the lower 0.026 to 0.035 nA. CI: clamp_upper_leak 0.017 nA,
       clamp_upper_knee +0.354 V at slow_cold (at least +0.30 V), clamp_upper_full +0.412 V at
       fast_hot (at most +0.45 V).
   * - M3
     - Benches cm and stb set their points on the pair's gates, which stop being a function of
       the input once a shifter drives the summing nodes.
     - misses a row
     - Both benches set their points at in_p and in_n over 0.4625 to 0.5375 VDD, the gate
       window mapped back through 0.8, and print the gate common mode beside each point. Bench
       stb sets each source twice, so the pins land on the point.
     - CI: stb's pins land within 0.13 mV of each point (in_in0463 0.46257 to 0.46260 VDD); the
       gates sit at 0.4669 to 0.4690 VDD and 0.5320 to 0.5340 VDD at the range's ends. Worst
       margins: signal 79.8 degrees (fast_hot), well 81.6 (fast_hot), output common mode 80.0
       (slow_cold). Cm's pair-current row at tt: 0.53%.
   * - G1
     - The well's start-up peak at fast_hot was VDD + 0.486 V (+ 0.498 V over 30 samples)
       against + 0.5 V, and the upper clamp had been lowered to absorb it.
     - reliability hazard
     - The overshoot is held at its source: Mts, an hv pMOS with its body on the well, holds the
       well to vdd while the error amplifier comes up and lets go as tie_ramp rises over about
       a microsecond, and the pair switches turn on through one bias unit (Mel on bn) with Cenb
       holding their gates. The knees then moved out to +0.354 V and -0.244 V at worst.
     - CI: rows well_startup_peak +0.404 V (fast_hot) and well_startup_low -0.284 V (slow_cold),
       well_enable_off_peak +0.404 V and well_enable_off_low -0.284 V, against -0.30 to
       +0.45 V: 96 and 66 mV inside the window of -0.35 to +0.5 V. Bench startup over
       30 samples (schematic): +0.408 V at fast_hot and -0.282 V at slow_cold at worst.
   * - G2
     - The bias cell was thought to have a disabled DC state with en high, and bench vddramp's
       operating point converged only through ngspice's transient fallback.
     - reliability hazard
     - No disabled state was found: the level shifter's latch has one fixed point with en high,
       and operating points with nodesets on the disabled side came up enabled. The fallbacks
       had bench causes, each mended in its bench (vddramp, model).
     - CI: bench opstart (an operating point from zero with en high, no nodeset) comes up
       enabled at tt, slow_cold and fast_hot (row op_start_enabled) and in 30 of 30 samples
       (op_start_enabled_mismatch). No bench of the CI run logs "Transient op".
   * - G3
     - Bench stb read stage 2's devices by instance name, which an extracted netlist renames.
     - misses a row
     - Bench stb reads stage 2's gate-source and drain-source voltages from the assembly's nets;
       startup and noise read no device by name either.
     - CI: stb prints m5_vgs and m5_vds at each point, for example 0.430 and 0.618 V at fast_hot
       and 0.4625 VDD.
   * - W1
     - A clamp's loop had too little margin on taking the well; one mismatch sample rang on.
     - misses a row
     - Rdamp and Cdamp on the well, mirrors halved, lower threshold a sixth.
     - Stb breaks each clamp's loop; ring, 30 samples.
