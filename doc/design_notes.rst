Design notes
============

These notes keep what the design taught us. Every figure is from the schematic netlists. The
sections from Body factor of the pair to Design failures describe the first cut, with figures
from ``signoff run signoff/laota.toml`` at commit 81d3ea3. The later sections give the figures of
the design as it now stands, from the runs that each names.

Body factor of the pair
-----------------------

Bench noise prints the pair's operating point at every corner. At tt one side of the pair carries
4.03 uA with gm1 = 32.0 uS and gmb1 = 5.78 uS, so n - 1 = gmb/gm = 0.181. The well then sits at
VDD + 0.134 V, VSG is 0.598 V and abs(VT) is 0.365 V. The plan expected n - 1 near 0.12 from the
model card's gamma. The larger figure means that the -0.35 to +0.5 V window buys about 150 mV of
gate-referred correction, not 100 mV.

Well voltage each corner needs
------------------------------

Bench cm also drives the well of a second input stage (bias, pair and load, without the well loop)
from a source and finds the well voltage that gives 4 uA per device at each pair gate common mode.
On the first cut the common-mode range alone spanned 0.40 V of well at tt, 0.31 V at slow_cold and
0.50 V at fast_hot, and the two extremes needed the well up to 0.1 V below and 0.45 V above the
window. The figures are in the record of the first attempt at the pair-current row (Pair-current
row, attempt 1: first cut).

Measured against the plan
-------------------------

.. list-table::
   :header-rows: 1

   * - figure at tt
     - plan
     - measured
     - why it differs
   * - current from vdd
     - 26.5 uA
     - 31.7 uA
     - Stage 2 runs at 8.3 uA per side, not 6 uA, and the output common-mode amplifier's tail
       takes 3.9 uA. The higher stage-2 current keeps the first cut's second pole well beyond
       the crossover.
   * - current from vdd33
     - 1.7 uA
     - 1.47 uA
     - The level shifter draws almost nothing when settled. The vdd33 headroom detector adds
       0.11 uA.
   * - closed-loop bandwidth
     - about 450 kHz
     - 469 kHz
     -
   * - phase margins (signal, well, output CM)
     - 65, 60, 60 degrees
     - 83.3, 60.1, 78.3 degrees
     - gm5 is 70.7 uS, not 51 uS, so the second pole sits further out in both the signal and
       the output common-mode loop. The well loop crosses at 1.06 MHz, above the planned 100 to
       500 kHz, with the planned margin.
   * - THD at 0.8 Vpp
     - under -70 dBc
     - -85.0 dBc
     -
   * - offset sigma
     - about 2 mV
     - 2.01 mV
     - After one enlargement of the pair and load (below).
   * - well above VDD
     - +0.08 V
     - +0.134 V
     - The nominal well follows from abs(VT) of the pair at its overdrive and from n - 1, both a
       little higher than the plan's estimate.
   * - input noise at 10 kHz
     - marginal against 60 nV/rtHz
     - 178 nV/rtHz
     - The plan counted thermal noise. At 10 kHz the flicker noise of the pair and of the nMOS
       load dominates; halving it needs about four times the gate area of both.

Design failures
---------------

Loop gain too low
   The first cut gave a closed-loop gain of -3.78 at tt, near the edge of its band, because the
   loop gain was too low. R1 went to 3 MOhm, M2 and M5 to L = 4 um, M5 to 8 uA, and the output
   common-mode sense resistors to 2 MOhm so that they load the outputs less. The loop gain is
   now 33.9 dB and the gain -3.895 (M2 has since gone to L = 5.6 um for offset).

Bias-ok detector kept the amplifier off
   The first detector's nMOS mirror was too weak against its pull-up, so ok stayed low with iref
   present and en never reached the pair switch. Mok was made a full bias unit and the pull-up a
   long, weak pMOS.

Level shifter drawn over other nets
   In the bias schematic the level-shifter devices were placed where their pins landed on labels
   of the enable gate, which joined nets silently in the netlist. The section was moved to its
   own area.

Enable oscillated after the bias-ok detector was made fast
   The startup bench stopped with "timestep too small" at node iref. When en_i rose, the pass
   device shared the reference diode's charge with the discharged bias line bn, iref dipped,
   the detector read iref as absent, and the amplifier switched off again, about every 100 ns.
   A 0.5 pF gate capacitor (Mokc) on the detector node makes it take microseconds to report
   iref absent, longer than the dip. Settling is now 1.6 us at tt.

Well fell to VDD - 0.74 V while vdd33 ramped
   Bench sequencing found it at tt with vdd33 between 0.6 and 1.6 V. As en33 rose with vdd33 it
   released the well tie, but the hv copy cannot source into the well and the lower clamp has
   no bias until vdd33 is about 1.1 V above vdd, while the reference sink kept pulling the well
   down. A vdd33 headroom detector (an hv diode and an hv pMOS with its gate on vdd, against a
   weak sink) now holds en33 low and cuts the level shifter's set side until vdd33 is about
   2.5 V at tt and 2.55 V at slow_cold. The lowest well is now -0.024 V at tt.

Upper clamp strength
   A clamp strong enough to stop the start-up overshoot at fast_hot loaded the well at tt and
   cut the well loop's gain. The clamp (a long lv pMOS from the well to vdd with its gate on
   vdd) is sized so that the start-up peak at fast_hot stays inside the window (+0.48 V in
   bench startup) while the well loop keeps 59 dB of gain at tt.

Lower clamp floor
   The lower clamp has to act at slow_cold, where the well needs to go lowest, without reaching
   below the window. It is a source follower from a rhigh divider on vdd through an hv nMOS level
   shift, and it holds the well near VDD - 0.30 V at slow_cold (bench cm).

Mirror mismatch
   With L = 2 um mirror units, the pair-current row over 30 mismatch samples reached 16.9%.
   The copy, sink and replica-diode units went to L = 8 um; the worst sample is now 8.8%.

Output common-mode loop read at a clamped well
   At the corners where the well sits on a clamp the pair's common-mode gain is large, so the
   path from the outputs through rf to the untailed pair becomes a positive inner loop, and the
   output common-mode loop read a meaningless margin at VDD/2 with its break at the cmfb output.
   The loop is now broken at the stage-2 outputs, where both paths pass, and bench stb measures
   it at the three specified input common modes (see Output common-mode loop below).

Offset sigma above its limit
   The first cut gave 3.29 mV sigma at the inputs over 30 samples at tt with pair units of
   0.8 um by 2 um (6.4 um^2 a side) and loads of 2 um by 4 um. The load's gm is close to the
   pair's, so both count alike. Attempt 1 doubled the gate area of both at the same W/L (pair
   units 1.12 um by 2.8 um, 12.5 um^2 a side; loads 2.8 um by 5.6 um) and gave 2.01 mV.

Output common-mode loop
-----------------------

The output common-mode amplifier in laota_cmfb is an nMOS pair (Mc1, Mc2) on a 4 uA tail with
pMOS diode loads Mpa and Mpb. Mxa and Mxb, half the size of the diodes, are cross-coupled across
them. They raise the current gain from the pair to Mpb by (1 + r)/(1 - r), which is 3 for
r = 0.5, and stay far from latching when mismatch moves r. M6 in laota_stage2 is eight times
Mpb, so the amplifier balances at 10.7 uA per side. That is near the middle of the stage-2
currents the pair drives over the corners (6 to 14 uA for pair gate common modes of 0.47 to
0.53 VDD), so the amplifier's gain is not spent on steering at either end. The change adds no
current: bench startup gives 31.9 uA from vdd at tt.

Bench stb now measures all three loops with the pair's gates at 0.47, 0.50 and 0.53 VDD. Each
input source is set to VDD/2 + (x - 0.5) VDD / 0.8, and nothing moves the point. At each point it
prints the low-frequency gain, crossover and margin of each loop (for example
``cm_047_gain_db``, ``cm_047_unity_khz`` and ``pm_cm_047_deg``), the pair's gate position, the
output common mode from VDD/2, the well, and the saturation voltages of M5 and M6. The rows take
the worst margin of each loop over the points. A well loop whose return ratio stays below 1 at
every frequency has no crossing to judge. It prints ``well_047_crossings = 0`` and is counted in
``well_no_crossing_points``. A loop that is positive feedback at low frequency fails, and so
does a bench where no point gives the well loop a crossing. The output common-mode loop is
broken at the stage-2 outputs, so its return ratio holds both the path through the sense
resistors and the path through rf and the pair.

Figures from the schematic, by ``signoff sim signoff/laota.toml BENCH --corner CORNER --samples 0
-j 1 --out build/signoff/q2.BENCH.CORNER`` (stb and cm) and the same command with a q1 folder for
sine, ac and startup. Where a cell holds three values, they are at 0.47 / 0.50 / 0.53 VDD.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - output common-mode loop gain at low frequency (dB)
     - 31.0 / 31.2 / 31.2
     - 31.9 / 31.8 / 32.1
     - 28.4 / 29.1 / 29.5
   * - pm_cm, worst point (deg)
     - 93.1
     - 85.3
     - 85.1
   * - pm_sig, worst point (deg)
     - 83.2
     - 84.0
     - 81.6
   * - pm_well, worst point with a crossing (deg)
     - 66.8
     - 70.1
     - none (no point crosses)
   * - points without a well-loop crossing
     - 0
     - 2
     - 3
   * - cm.out_cm_err_mv (limit 80)
     - 4.7
     - 12.4
     - 19.4
   * - output common mode from VDD/2 in bench stb (mV)
     - +2.3 / +3.8 / +4.7
     - +3.4 / +6.8 / +12.9
     - -20.5 / -10.1 / -1.3
   * - sine.gain, sine.thd_dbc
     - -3.896, -85.0 dBc
     - -3.998, -85.0 dBc
     - -3.783, -83.7 dBc
   * - ac.bw_khz
     - 469
     - 418
     - 595
   * - startup.settle_us, startup.idd_ua
     - 1.07, 31.9 uA
     - 1.25, 28.7 uA
     - 0.74, 43.0 uA

The output common-mode return ratio has a shelf near 0 dB between about 1 and 4 MHz, where the
path through Cc and the pair partly cancels the direct path. Its phase there stays between -55
and -110 degrees, so the printed crossover moves between the two ends of the shelf from point to
point while the margin stays above 85 degrees.

Loops measured away from the specified input common mode
   Bench stb moved the input common mode by up to 0.13 V (fast_hot) until the well sat
   mid-window, which is outside the specification's range. It now measures at the three
   specified points. Run on the first cut, it showed that the well loop has a gain of -7.4, -9.2
   and -5.4 dB at fast_hot, so no point crosses, and that the output common-mode loop has only
   0.6 dB of gain at fast_hot and 0.47 VDD.

Output common mode pulled by the clamped pair
   Where the well sits on a clamp, the untailed pair has its full common-mode gain, and stage 2
   follows the pair current because M5 mirrors M2 through the d1 level. The path from the
   outputs through rf, the pair and M5 back to the outputs is then positive feedback. With plain
   diode loads the output common-mode amplifier balanced at 8 uA and gave about 20 dB where the
   well loop held the pair current, and the inner path nearly cancelled it where the well was
   clamped. At fast_hot and 0.47 VDD the return ratio at the output break
   was 1.07 and the output common mode sat 132 mV below VDD/2 with the pair at 1.9 times its
   current. The cross-coupled loads and the balance point at 10.7 uA fix it. The return ratio is
   now at least 28 dB at every point and corner. Beyond the specified range, a hand run of the
   closed amplifier on the schematic netlists with the pair's gates at 0.40 VDD puts the output
   common mode at 0.449 VDD at fast_hot (pair at 2.5 times nominal), and with the gates at
   0.60 VDD at 0.523 VDD at slow_cold (0.34 times nominal).

Well loop without a crossing at fast_hot
   The upper clamp (an lv pMOS diode from the well to vdd in laota_ea) already conducts near
   VDD + 0.3 V at fast_hot. It holds the well at +0.42, +0.38 and +0.32 V at the three points,
   and the well loop's gain is -12.2, -10.1 and -5.7 dB there. Bench stb therefore fails at
   fast_hot, and rows pm_signal, pm_well and pm_cm get no figure there, although the signal and
   output common-mode margins are printed (81.6 and 85.1 degrees). The fix is the referenced
   upper clamp of finding F1 in the design review, which is not part of this change. At
   slow_cold the lower clamp leaves the well loop at -4.2 and -10.0 dB at 0.50 and 0.53 VDD, and
   only the point at 0.47 VDD is judged. On the first cut the loop at slow_cold and 0.50 VDD was
   below 1 at low frequency but above 1 between about 360 and 530 kHz. Such a loop has crossings,
   so bench stb judges it at them rather than counting it as having none.

Sense resistor vmax warnings
   In some operating-point runs ngspice prints "V(i1,c) voltage is greater than specified by
   vmax" and the same for V(i2,c), for Rsp and Rsn and for every other rhigh and rppd resistor.
   The r3_cmc model compares the voltage from each internal end of the resistor body (i1, i2,
   inside the contact resistance) to the control terminal c, which is the body pin tied to vss.
   It is not the voltage across the resistor. The kit's model card leaves vmax at the model's
   default of 9.9e9 V (``showmod`` prints it). The warnings appear only in runs whose operating
   point needs dynamic gmin stepping, so they come from its trial solutions, not from the
   circuit. A hand transient on the schematic netlists, with the input common mode ramped from
   0.40 to 0.60 VDD with en high and again with en low, keeps the sense resistors' ends between
   0.46 and 0.75 V above vss at every corner and prints no warning. The 2 MOhm sense resistors
   are kept.

Enable and power-on sequence
----------------------------

The bias cell now has three enable paths, so that no loop runs from the iref detector back into
iref and the well tie always acts first on the way down and last on the way up.

.. list-table::
   :header-rows: 1

   * - signal
     - made from
     - drives
   * - bon, boff
     - en alone
     - Mpass and Moff on the bias line bn
   * - en_i, enb
     - en and the iref detector (ok); enb rises about 100 ns late
     - pair and replica switches, output common-mode pull-up
   * - go, gob
     - en_i and the vdd level detector (vok)
     - the level shifter to en33, which releases the well tie

The vdd level detector is an lv pMOS (Mus) with its gate on the iref diode against a 0.1 uA sink
(Mun) mirrored from it. It lets the tie go once vdd is about a pMOS threshold and some overdrive
above the diode voltage. The detector takes 0.10 uA from vdd at tt (bench startup: 31.838 uA
against 31.736 uA before), and nothing from vdd33.

The well in every state
-----------------------

Figures are from the schematic, by ``signoff sim signoff/laota.toml BENCH --corner CORNER
--samples 0 -j 1``. Wells are given from VDD, and the window is -0.35 to +0.5 V.

.. list-table::
   :header-rows: 1

   * - bench and state
     - tt
     - slow_cold
     - fast_hot
   * - startup, en rises from power-down (low / peak)
     - -0.052 / +0.422
     - -0.312 / +0.101
     - -0.006 / +0.481
   * - enableoff, en falls, comes back after 30 ns, 150 ns and 2 us, and falls 1 us into a
       start-up (low / peak)
     - -0.030 / +0.417
     - -0.292 / +0.179
     - -0.006 / +0.483
   * - vddramp, vdd from 0 V in 10 us with en tied to it and vdd33 up (low / peak)
     - -0.272 / +0.137
     - -0.297 / +0.014
     - -0.239 / +0.397
   * - fastramp, vdd, vdd33 and iref together in 1 us (low / peak)
     - -0.333 / +0.449
     - -0.398 / +0.171
     - -0.246 / +0.488
   * - sequencing, vdd33 absent then ramped (low / high)
     - -0.023 / +0.144
     - -0.266 / +0.008
     - -0.023 / +0.472
   * - powerdown, en low throughout
     - 0.000
     - 0.000
     - 0.000
   * - irefabsent, en rises with iref at 0 (low / peak)
     - -0.0001 / 0.0000
     - -0.0001 / 0.0000
     - -0.0001 / 0.0000

Bench vddramp also prints the vdd at which the tie lets go (0.994, 1.093 and 0.878 V) and the
pair current settling after it (0.19, 0.66 and 2.66 us). The pair current is already inside its
10% band when the ramp ends at tt and fast_hot, and 0.35 us later at slow_cold. Over 30 mismatch
samples (``signoff sim signoff/laota.toml vddramp --corner slow_cold --samples 30 -j 2``) the
release vdd at slow_cold runs from 1.083 to 1.111 V with a sigma of 7 mV, so the worst sample
lets go 29 mV below the lowest specified supply. After the quick re-enables of bench enableoff
the pair current settles within 1.50, 0.95 and 1.20 us.

Bias loop oscillated at power-on
--------------------------------

The iref detector gated the enable, and the enable switched Mpass, which shares the charge of
the reference diode with the discharged bias line. Each time the amplifier was enabled, iref
dipped, the detector read iref as absent, the amplifier was disabled, Moff discharged bn again
and iref recovered. From a settled state Mokc holds the detector through one dip. When vdd,
vdd33 and iref come up together, however, Mokc drags okn up with vdd, the detector starts at its
threshold and the loop oscillates with a period near 0.5 us. With the earlier bias cell, bench
fastramp shows en_i toggling 800 to 2000 times and the pair current never settles at tt and
slow_cold, and at fast_hot the run stops with "timestep too small" at node iref.

The same loop explains the mismatch samples of benches stb and cm that stopped at node iref.
Newton's method fails at some operating points of those benches (stb's search bracket at an
input common mode of 0.63 VDD at slow_cold), and ngspice then ramps every source from zero, which
is this power-on. With the earlier cell, 11 of 31 stb runs at slow_cold fell back to that
transient operating point, and it ended mid-oscillation with iref at 0.23 V, so the bracket was
taken from a wrong state. Where the oscillation hit a sharp edge, the run stopped.

The bias line is now switched by en alone (Mbip, Mbin, Mbop, Mbon), and the detector gates only
the pair switches and the tie. The loop through iref is gone. Bench fastramp settles in 1.65, 1.30
and 1.72 us (own row fast_power_on_settling). In the mismatch runs below, 6 of 31 stb runs at
slow_cold still fall back to the transient operating point at the same bracket, and it now ends
on the settled state (iref at 0.469 V, the value that the direct solution gives). No run stops.

Well fell below its window on a vdd ramp
----------------------------------------

With en tied to a rising vdd, the tie let the well go as soon as the vdd presence detector
allowed, at 0.81 V at tt. The pair and replica are starved there, so the replica copy and the
lower clamp bias, which comes from the copy, are almost zero while the reference sink already
pulls 0.4 uA. Bench vddramp gave a lowest well of -0.629, -0.452 and -0.321 V with the earlier
bias cell. The vdd level detector (Mus, Mun) now holds the tie until vdd is about 0.99 V at tt,
and the lowest well is -0.272, -0.297 and -0.239 V (own rows well_vdd_ramp_low and
well_vdd_ramp_peak).

Falling enable coupled the well down
------------------------------------

At slow_cold the well sits near -0.25 V. When en fell, the pair switches opened within a few
nanoseconds, and the falling pair sources coupled the well down before the tie, which needs tens
of nanoseconds, had brought it back. Bench enableoff gave -0.365 V with the earlier bias cell. The switch gates are now driven through a
slow-rising inverter (Mep, Men), so the switches open about 100 ns after the tie engages, and the
lowest well on falling edges is -0.292 V in bench enableoff.

A longer tie hold was tried and withdrawn. Holding the tie about 1 us after enable, so that the
copy and clamp bias are up first, raised the lowest well at slow_cold start-up from -0.312 to
-0.268 V, but raised the start-up peak at fast_hot from +0.481 to +0.505 V, beyond the window.
The copy then enters the well at its full excess current. With 0.1 pF the peak was +0.485 V and
the low -0.282 V, so the hold brought no margin where it is smallest and was removed.

Mismatch runs
-------------

Figures are from the schematic of the amplifier as it now stands, by ``signoff sim
signoff/laota.toml cm stb offset startup --corner CORNER --samples 30 -j 7`` at slow_cold and
fast_hot, and from ``signoff run signoff/laota.toml`` (cm, offset, psrr) and the same command
(stb, startup) at tt. Each cell gives the worst sample (furthest towards the limit, or the
largest magnitude for the offset), the mean and the sigma of 30 samples, taken from each
sample's post.log. Every run gave its figures except one.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - cm.i_dev_pct (%)
     - 7.95 / 3.596 / 1.52
     - 39.07 / 36.38 / 1.31
     - 39.95 / 38.34 / 0.545
   * - cm.well_lo_v (V)
     - -0.1771 / -0.1501 / 0.0116
     - -0.3266 / -0.3015 / 0.00987
     - 0.2224 / 0.2733 / 0.0161
   * - cm.well_hi_v (V)
     - 0.2385 / 0.1983 / 0.0205
     - -0.1918 / -0.2207 / 0.0138
     - 0.4245 / 0.4166 / 0.00377
   * - cm.out_cm_err_mv (mV)
     - 13.61 / 6.557 / 3.26
     - 23.11 / 15.61 / 3.96
     - 18.96 / 11.19 / 2.94
   * - stb.pm_sig_deg
     - 81.79 / 81.94 / 0.0642
     - 82.73 / 82.87 / 0.0734 (29 samples)
     - 80.4 / 80.5 / 0.0535
   * - stb.pm_well_deg
     - 77.93 / 78.21 / 0.176
     - 84.93 / 103.5 / 12 (29 samples)
     - 79.64 / 91.64 / 6.1
   * - stb.pm_cm_deg
     - 87.3 / 91.2 / 1.44
     - 79.17 / 82.44 / 1.28 (29 samples)
     - 87.04 / 90.97 / 1.48
   * - stb.well_no_crossing_points
     - 1 / 0.1667 / 0.379
     - 2 / 2 / 0 (29 samples)
     - 2 / 2 / 0
   * - offset.vos_mv (mV)
     - -4.715 / -0.3331 / 1.82
     - -4.646 / -0.3234 / 1.79
     - -4.754 / -0.3453 / 1.82
   * - startup.well_peak_v (V)
     - 0.29 / 0.2664 / 0.015
     - 0.115 / 0.1133 / 0.000832
     - 0.4865 / 0.4783 / 0.00467
   * - startup.well_low_v (V)
     - -0.2211 / -0.2037 / 0.0066
     - -0.3487 / -0.3245 / 0.00952
     - -0.103 / -0.0942 / 0.00375
   * - startup.settle_us
     - 1.57 / 1.547 / 0.0161
     - 1.555 / 1.344 / 0.168
     - 0.9161 / 0.7475 / 0.0336

The pair-current figure misses its row at slow_cold and fast_hot in every sample, as the well
window predicts, and the worst sample at tt is 7.95% against 10%. The offset sigma is 1.82 mV at
tt and the lowest PSRR over the samples 57.0 dB. The start-up peak at fast_hot reaches +0.487 V
and the start-up low at slow_cold -0.349 V in the worst samples, both inside the window with
little margin.

Sample 14 at slow_cold fails bench stb
   Its well loop has no unity-gain crossing at any of the three points (gain -0.9, -15.2 and
   -21.4 dB), so the post script fails, as it must. The lower clamp is a follower against the
   error amplifier's high output resistance, and it conducts enough to load the well about
   0.1 V before its full-sink level. Even the nominal circuit has only 6.8 dB of well-loop gain
   at 0.47 VDD at slow_cold, with the well at -0.224 V. In sample 14 the reference chain's ratio
   error moves the well to -0.252 V, where the clamp takes the rest. The loop is not unstable
   there but held by the clamp. The sample stays in as a listed miss. A lower clamp with a
   threshold mirror, like the upper one, would give a sharp knee.

Pair-current mismatch row after the bias change
   Devices added to laota_bias change the order in which the mismatch draws are taken, so the
   samples became new draws, and with them the worst pair-current deviation at tt rose from 8.8%
   to 11.06% (10.48% with the re-sized pair). The worst sample regulated a flat 4.42 uA over the
   whole common-mode range with the well inside its window, so its error was a ratio error of
   the reference chain, not a clamp. The replica copy mirror (Mrd, Mrc) and the hv pMOS mirror
   (Mp1, Mp2) were each scaled by two in W and in L, which keeps their ratios and halves their
   mismatch. The worst sample is now 7.95%.

Well window analysis
--------------------

``make well-span`` runs bench wellspan (configuration signoff/sweeps/wellspan.toml, outside CI)
at the five process corners tt, ss, ff, sf and fs, at VDD of 1.14, 1.2 and 1.26 V and at 0, 27
and 70 C, and ``benches/wellspan_report.py`` prints its table. Each run sweeps the well of 34
sizes of the sg13_lv pMOS alone (source on vdd, gate at 0.47, 0.50 and 0.53 VDD, drain into a
diode of the load's size) and finds the well minus VDD that gives 4 uA. L runs from 0.13 to
5.6 um and W/L from 0.4 to 9.2. The figures below are from the run of 2026-12-25 on the kit's
models.

.. list-table:: Span of the needed well by cause (others at tt, 1.2 V, 27 C, 0.50 VDD)
   :header-rows: 1

   * - cause
     - first cut, 4.48u / 2.8u in four fingers
     - drawn, 7.84u / 5.6u in four fingers
   * - gate common mode 0.47 to 0.53 VDD
     - 0.402 V
     - 0.372 V
   * - VDD 1.14 to 1.26 V
     - 0.337 V
     - 0.311 V
   * - temperature 0 to 70 C
     - 0.059 V
     - 0.046 V
   * - process, tt ss ff sf fs
     - 0.590 V (-0.113 to +0.477 V)
     - 0.536 V (-0.216 to +0.320 V)
   * - all together
     - 1.396 V (-0.423 to +0.974 V)
     - 1.272 V (-0.498 to +0.774 V)

The run reproduces the plan's figures for the first-cut device (section Well window budget of the
architecture). No size fits the 0.85 V window. The smallest span is 0.933 V (4.48u / 5.6u, one
finger), and it needs the well from -0.768 to +0.165 V, which is 0.42 V past the lower edge. For both
devices the lowest need is at ss, 1.14 V, 0 C and 0.53 VDD, and the highest at ff, 1.26 V, 70 C and
0.47 VDD, so slow_cold and fast_hot are the two binding corners. Eleven sizes, the narrowest and
widest at several lengths, do not reach 4 uA inside the -0.8 to +1.6 V sweep at some condition and
are listed as such. Process is the largest single cause and the only one whose removal lets the
rest fit, so a per-part trim of the pair width at enable is the path beyond the window.
Referenced well clamps
----------------------

The first clamps were an lv pMOS from the well to vdd with its gate on vdd (upper) and an hv
follower from a divider of vdd (lower). The upper knee was the pMOS threshold, so it moved with
process and temperature, and the lower reference current came from the copy mirror, so it fell
to zero exactly when the lower clamp had to carry the full sink. Bench clamps (input common mode
0.40 to 0.60 VDD, and the error amplifier alone with its replica input forced), run on the first
cut's schematic at every corner, found that it let the well reach VDD + 0.56 V at fast_hot and
VDD - 0.36 V at slow_cold, and the error amplifier alone pushed it to VDD + 0.71 V and
VDD - 0.66 V.

Both clamps are now referenced, and each knee is set where its own spread lands it inside the
window at every corner.

- Upper clamp. A rhigh divider from vdd33 to vdd (Rut, Rub) puts vhi at VDD + 0.221 (vdd33 - VDD).
  The ratio is highest at fast_hot, which is also where the pair needs the well highest, so the
  supply spread costs nothing where the clamp matters. An hv pMOS diode (Mud) on vhi and an equal
  follower from the well (Muf) cancel the threshold. Muf's drain feeds a threshold sink (Mub) equal
  to Mud's current, and only the excess reaches the mirror Mum/Muk, which pulls the well down with a
  gain of 12. At fast_hot the clamped well moves 47 mV (+0.413 to +0.460 V) while the push grows
  from 0.125 to 1.5 uA, where a plain follower would move about 95 mV. Muf's body is on vhi, so it
  leaks less below the knee. Mue, with its gate on vdd33, passes the mirror's current only once vdd33 is a
  threshold above the well (see below).
- Clamp bias. Mp3 (an hv pMOS from vdd33 with its gate on vdd) and the diode Mpd set the reference
  and threshold currents, about 74 nA. The bias needs no iref and is present in power-down, so vhi
  and vgp are settled before enable.
- Lower clamp. One bias unit (Mls) through Rld sets vlo a fixed drop below VDD instead of a ratio of
  VDD. The drop is largest at wcs and cold, which is slow_cold, where the pair needs the well
  lowest. An lv nMOS diode (Mlo) fed from vhi by Mlf and a follower four times its size (Mcl) from
  vdd cancel the threshold.

Bench clamps over 30 mismatch samples (``--samples 30 -j 2``) shows a larger spread than the
kit's threshold mismatch of the matched pairs alone suggests. The lower clamp's full-sink level
spreads by 7.4 mV sigma at slow_cold, about half from Mlo, Mcl and Mlf and half from the bias mirror
that sets both the drop and the sink. The upper clamp spreads by 13.6 mV sigma at fast_hot, most of
it from the short mirror Mum/Muk and from Mud against Muf. The lower clamp now sits 18 mV inside the
window at slow_cold for this spread (a first setting 9 mV inside put 5 of 30 samples below
-0.35 V). The upper clamp keeps the nominal margin of 17 mV at the fast_hot start-up peak, which
covers about one sigma; see the open points below.

Figures from the schematic with the first-cut pair, ``signoff sim signoff/laota.toml clamps --corner C
--samples 0 -j 1``. With the re-sized pair (``signoff run signoff/laota.toml``) the clamp levels are unchanged, and the
highest and lowest well over the 0.40 to 0.60 VDD sweep are +0.376 and -0.221 V at tt, +0.051 and
-0.319 V at slow_cold, +0.427 and -0.039 V at fast_hot.
The lower and upper levels are the error amplifier alone with its replica input at 0 and at 8 uA.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - lower clamp, full sink (clamps.lower_v)
     - -0.256 V
     - -0.332 V
     - -0.186 V
   * - upper clamp, 1.5 uA push (clamps.upper_v)
     - +0.417 V
     - +0.393 V
     - +0.460 V
   * - well at 0.40 VDD input (clamps.well_040_v)
     - +0.382 V
     - +0.184 V
     - +0.451 V
   * - well at 0.60 VDD input (clamps.well_060_v)
     - -0.212 V
     - -0.318 V
     - +0.093 V

At slow_cold the well at 0.40 VDD and at fast_hot the well at 0.60 VDD are still held by the loop,
not by a clamp, so the clamp levels there come from the error amplifier alone.

Upper clamp fought the well tie with vdd33 low
----------------------------------------------

With vdd33 at 0 V the divider puts vhi below VDD, the clamp's knee falls below the tied well, and
Muk pulled 6.5 uA against the tie. Bench sequencing showed the well at VDD - 0.14 V with vdd33
absent. Mue now sits between the well and Muk with its gate on vdd33, so the mirror is cut until
vdd33 is a threshold above the well, by which point vhi is above VDD. The well with vdd33 absent is
back to -0.008 V at tt. A first version gated Mue with en33 and met the same rows, but the
operating point of bench cm came out with the amplifier disabled in 2 of 30 mismatch samples at tt
(samples 23 and 24, "x does not increase"). Those two samples converge with the gate on vdd33 and
with the first cut's cell.

Operating points of bench stb at slow_cold
------------------------------------------

While the clamps were designed, bench stb still searched the input common mode with a fresh
``op`` at each step, and with the new cell some of those operating points at slow_cold settled
with en_i, en33 and bn at 0 V. Bench stb now sets its three points directly, and every one of
30 mismatch samples at slow_cold and at fast_hot gives every figure (see Mismatch
runs).

Start-up overshoot sets the upper clamp
---------------------------------------

After enable at fast_hot the pair starts at twice its current with the well on vdd, and the copy
pushes about 0.5 uA into the well, which rises at about 3 V/us. The threshold mirror needs tens of
nanoseconds to swing its internal node, so the well overshoots the settled clamp by 65 to 85 mV
(bench startup: +0.484 V peak against +0.418 V settled). The reference had to be moved down by this
overshoot. Attempts that did not help:

- A bn-derived reference current switched to a pre-bias in power-down glitched during the hand-over
  and lifted vhi by 30 mV at enable. The clamp bias now runs from vdd33 in every state.
- Capacitance on vhi and vgp (0.3 to 0.6 pF) held the reference but slowed the clamp.
- 0.5 pF on the well cut the overshoot to 52 mV, but the slower well loop let the pair's
  common-mode gain through and cut pm_cm at tt from 60 to 46 degrees.
- lv devices in the threshold mirror swing less, but at fast_hot a short lv Muk leaks 50 nA into
  the well.

The clamps add 0.55 uA from vdd33 at tt (bench startup: 2.019 uA against 1.467 uA), most of it
the divider, and take 0.27 uA less from vdd (31.468 uA against 31.736 uA), because the divider
returns its current into vdd. In power-down the divider and Mp3 stay on, so bench powerdown gives
1.01 uA from vdd33 at tt (0.36 uA before). With vdd33 held at 0 V the divider feeds 0.27 uA from vdd
into the dead rail (bench sequencing, i_vdd33_absent_ua), where the first cut fed 6 pA.

With the knee lowered by the overshoot, the tt knee (the ratio gives 5% less than at fast_hot)
sits about 0.08 V above the well that tt needs at 0.47 VDD, and Muf's leakage there raises the pair
current at 0.47 VDD from 4.126 to 4.182 uA. Over 30 mismatch samples at tt the worst pair-current
deviation is 9.45% (sample 20, ``signoff sim signoff/laota.toml cm --corner tt --samples 30 -j 2``),
against 8.8% before, so the mismatch row is met with little margin. That run preceded the last
3% trim of Rld, which moves the nominal tt figure by less than 0.01%.

Pair-current row
----------------

Three attempts were made at the pair-current row with the five blocks, each in its own record. The
table gives the worst of each corner on the schematic.

.. list-table::
   :header-rows: 1

   * - record
     - what was tried
     - tt
     - slow_cold
     - fast_hot
   * - Pair-current row, attempt 1: first cut
     - first cut, 4.48u / 2.8u pair, threshold clamps
     - 3.1%
     - 26.1%
     - 66.3%
   * - Pair-current row, attempt 2: referenced clamps
     - referenced clamps that use the whole window, same pair
     - 4.5%
     - 26.8%
     - 65.9%
   * - Pair-current row, attempt 3: pair resized to balance the extremes
     - pair re-sized to 7.84u / 5.6u so that the two corners miss alike, referenced clamps
     - 2.5%
     - 36.3%
     - 38.4%

With the drawn core the third attempt gives 1.8%, 36.5% and 39.6%.

The re-size also moved other figures (``signoff run signoff/laota.toml``, schematic): offset
sigma 1.82 mV (2.01 mV before, with new mismatch draws), bandwidth 450, 377 and 509 kHz at tt,
slow_cold and fast_hot (469, 419 and 609 kHz), and the well loop crosses near 420 kHz at tt
instead of 1.06 MHz, because the larger pair adds well capacitance.

Input noise attempt
-------------------

A hand run of bench noise's deck on the first cut, with .noise summarised per device at 10 kHz
(tt, schematic), split the 693 nV/rtHz at the output (178 nV/rtHz at the inputs, gain 3.895)
as follows, per device:

.. list-table::
   :header-rows: 1

   * - source
     - output noise at 10 kHz
   * - pair, flicker
     - 390 nV/rtHz
   * - pair, thermal
     - 121 nV/rtHz
   * - pair, gate current
     - 57 nV/rtHz
   * - load M2, flicker
     - 221 nV/rtHz
   * - load M2, thermal
     - 91 nV/rtHz
   * - load M2, gate current
     - 44 nV/rtHz
   * - ri (30 kOhm)
     - 86 nV/rtHz
   * - rf (160 kOhm)
     - 51 nV/rtHz

The attempt is the pair re-size above, which raises the pair's gate area by 3.5 times. Bench
noise gives 137.9, 131.8 and 147.9 nV/rtHz at tt, slow_cold and fast_hot (178, 169 and 197
before). A second step, the load at twice the area (3.96u / 7.92u), gave 123.8 nV/rtHz at tt but
cut pm_cm to 35.4 degrees and pm_well to 48 degrees with the output common-mode amplifier of that
time, because the larger M2 gates slow the cmid node. It was not kept.

The row is out of reach in this architecture. ri and rf alone give 36 nV/rtHz at the inputs, so
the amplifier may add at most 48 nV/rtHz. The thermal and gate-current noise of the pair and the
load alone come to about 61 nV/rtHz at the inputs at 4 uA per device, before any flicker noise.
Meeting the row would need about twice the pair's gm per current, which means weak inversion and
a W/L near ten times today's, and that needs the well about 1 V higher at fast_hot, far outside
the window. The alternative, about 2.5 times the pair current, takes stage 2 with it and passes
the 36 uA supply limit. Flicker noise would then still need about ten times the gate area of the
pair and the load.

Crossings
---------

``make crossings`` runs benches cm, stb, startup and sine once at four crossings of the
specification's ranges (configuration signoff/sweeps/crossings.toml, outside CI): ss, 0 C and
1.26 V with wcs passives (slow_cold_high); ff, 70 C and 1.14 V with bcs (fast_hot_low); ss, 0 C
and 1.14 V with bcs (slow_cold_bcs); ff, 70 C and 1.26 V with wcs (fast_hot_wcs). vdd33 follows
the core supply's 5%. Figures from the schematic, the run of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - sine.gain
     - -4.001
     - -3.753
     - -3.749
     - -3.994
   * - sine.thd_dbc
     - -86.9
     - -80.6
     - -84.3
     - -83.9
   * - cm.i_dev_pct (%)
     - 6.0
     - 5.4
     - 49.6
     - 44.8
   * - cm.well_lo_v / well_hi_v (V)
     - -0.249 / +0.091
     - -0.011 / +0.309
     - -0.190 / -0.153
     - +0.259 / +0.370
   * - cm.out_cm_err_mv
     - 6.9
     - 4.0
     - 19.5
     - 12.3
   * - stb.pm_sig_deg / pm_cm_deg
     - 83.5 / 90.2
     - 80.3 / 91.8
     - 80.4 / 76.7 (printed, bench fails)
     - 83.2 / 91.4
   * - stb.pm_well_deg (points without a crossing)
     - 79.0 (1)
     - 76.7 (0)
     - none (3)
     - 109.8 (2)
   * - startup.settle_us
     - 1.88
     - 1.15
     - 0.72
     - 1.05
   * - startup.well_low_v / well_peak_v (V)
     - -0.282 / +0.267
     - -0.127 / +0.272
     - -0.214 / +0.116
     - -0.124 / +0.436

The function, THD, margins, settling and every well extreme hold at all four crossings. Two
cases fail:

Start-up stopped at the enable edge at slow_cold_high
   The startup bench stopped with "timestep too small" at node iref, 3 ns into the enable edge,
   while the pass device shares the reference diode's charge with the discharged bias line. Runs
   of the same deck with a 10 ns and a 1 ns step limit complete, and the 1 ns run shows one dip
   of iref to 0.26 V that recovers in about 0.2 us with no oscillation. The bench's step limit is
   now 10 ns. The case is kept as the crossing's startup run.

Lower clamp set by the resistor corner at slow_cold_bcs
   The lower clamp sits one bias-unit current through Rld below vdd. iref does not follow the
   resistor corner, so with bcs resistors the drop shrinks and the clamp holds the well at
   -0.15 to -0.19 V over the whole common-mode range, where the pair needs -0.24 to -0.52 V. The
   well loop is then on the clamp at every point (no crossing), the pair current is 50% low at
   0.53 VDD, and bench stb fails. The well stays inside its window, so this is a lost
   regulation, not a hazard. The mend is a lower level set by a resistor ratio, as the upper
   clamp's is (for example a drop proportional to vdd33 - VDD), and it is listed as open.
   The same spread moves the upper clamp at fast_hot_wcs to +0.37 V, 0.05 V below fast_hot.

The same run with the extracted core in the loop (``make crossings``, 2026-12-25, after the drawn
core went into signoff/laota.toml) gives the same picture. The start-up run at slow_cold_high now
completes, and slow_cold_bcs again has no well-loop crossing. idd reaches 36.4 uA at fast_hot_wcs,
where the specification does not hold it (its row is at tt).

.. list-table::
   :header-rows: 1

   * - figure, extracted core
     - slow_cold_high
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - sine.gain
     - -4.001
     - -3.753
     - -3.751
     - -3.993
   * - cm.i_dev_pct (%)
     - 6.0
     - 4.8
     - 48.4
     - 44.3
   * - cm.well_lo_v / well_hi_v (V)
     - -0.249 / +0.091
     - -0.011 / +0.314
     - -0.202 / -0.163
     - +0.267 / +0.374
   * - stb.pm_sig_deg / pm_cm_deg
     - 82.9 / 89.7
     - 79.7 / 91.3
     - 79.7 / 76.9 (printed, bench fails)
     - 82.7 / 90.7
   * - stb.pm_well_deg (points without a crossing)
     - 82.6 (1)
     - 80.1 (0)
     - none (3)
     - 102.6 (2)
   * - startup.settle_us
     - 2.08
     - 1.09
     - 0.79
     - 1.05
   * - startup.well_low_v / well_peak_v (V)
     - -0.254 / +0.203
     - -0.124 / +0.202
     - -0.231 / +0.089
     - -0.087 / +0.468

Kit rule margins
----------------

``make layout-rules`` measures two kit rules on the drawn core with the project's own KLayout script
(layout/rule_margins.py), beside the kit's DRC. It prints each figure as ``cell.name = value``,
then PASS or FAIL per cell and for the run, and exits non-zero on a failure or on a file that is
missing or cannot be read. The layers are those of the SG13G2 KLayout layer table, and the
derivations follow the kit's DRC deck.

.. list-table::
   :header-rows: 1

   * - layer
     - GDS
     - use
   * - Activ.drawing
     - 1/0
     - active area
   * - pSD.drawing
     - 14/0
     - P+ implant, so a tie is Activ and pSD
   * - nSD.block
     - 7/21
     - left out of N+, which is Activ without pSD
   * - NWell.drawing, PWell.block
     - 31/0, 46/21
     - removed from the chip extent to give the p-well
   * - DigiSub.drawing
     - 60/0
     - its 1 nm edge is removed from the p-well
   * - Metal1 to Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
     - wide-line spacing
   * - TopMetal2.drawing, IND.drawing
     - 134/0, 27/0
     - wide-line spacing, inductors left out of the wide lines

.. list-table::
   :header-rows: 1

   * - figure
     - rule
     - limit
   * - lu_b_max_um
     - LU.b, any part of N+ Activ in the p-well to the nearest tie
     - at most 20 um
   * - m1_e_space_um
     - Metal1 wider than 0.3 um, run above 1 um
     - at least 0.22 um
   * - m2_e_space_um to m5_e_space_um
     - Metal2 to Metal5 wider than 0.39 um, run above 1 um
     - at least 0.24 um
   * - m1_f_space_um to m5_f_space_um
     - Metal1 to Metal5 wider than 10 um, run above 10 um
     - at least 0.6 um
   * - tm2_br_space_um
     - TopMetal2 wider than 5 um, run above 50 um
     - at least 5 um

Each figure comes with its rule and margin (``_rule_um``, ``_margin_um``), and a positive margin
passes.

- LU.b is found by bisection on the distance at which the ties, dilated by a 128-sided polygon
  inscribed in a circle, cover every N+ area. It is Euclidean and slightly pessimistic, and it
  stops within 5 nm. The kit's deck flags an N+ shape only when no part of it comes within 20 um
  of a tie, so a long N+ strip can pass there and fail here.
- A cell with ties but no N+ in the p-well (the pMOS-only pair can be one) prints that LU.b has
  nothing to measure and is not failed. A cell with neither fails.
- Wide lines are found as in the kit's deck, by shrinking and regrowing by half the width, and
  are checked against every shape on the same layer over a run above the rule's. The smallest
  space is searched out to five times the rule, and a wider space is printed as a finding
  without a figure. The kit runs TM2.bR only among its recommended rules.
- A class with no wide line prints that finding instead of a figure.

Its tests draw their own cases in a temporary folder and also compare the layer numbers and
rule values with the kit's own tables. On the drawn core (``make layout-rules``) LU.b is 13.19 um
at worst in laota_ea, and the pair has no N+ outside its wells. The smallest space beside a wide
Metal1 line is 0.45 um in laota_ea (rule 0.22 um), and no other class of wide line comes within
its search distance of a neighbour or exists in either cell.

``make layout-png`` writes doc/laota_pair.png and doc/laota_ea.png, 800 px wide, with the kit's
layer properties, and fails on a picture above 200 kB.

Drawn pair
----------

The main pair and the replica are one array of fourteen sg13_lv_pmos units of 1.96/5.6 um from
the kit's Magic generator, in two rows of seven at a 7.4 um pitch. Every unit has its drain at
the left and its source at the right. The layout is built by ``make build/layout/laota_pair.gds``.

.. list-table::
   :header-rows: 1

   * - row
     - columns 0 to 6
   * - upper
     - dummy, A, B, Ra, B, A, dummy
   * - lower
     - dummy, B, A, Rb, A, B, dummy

A (M1a) and B (M1b) share their centroid with the replica at the array's centre. Each has two
units beside a dummy and two inside, one pair of each in each row, so the row edges load A and B
alike, and no dummy rows were added. The dummies have gate, source and drain tied to the well by a
Metal1 frame, and LVS drops them.

The upper row takes its gates up and its sources and drains down, the lower row the reverse.
Each terminal rises on a Metal2 stub to a Metal3 track that spans the whole array. The two
tracks of one net are joined by a Metal2 column outside the tap ring, with A's nets on the left
and B's mirrored on the right (vsp on both sides). The track order swaps d1a with d1b and sum_n
with sum_p from row to row, so that A's and B's stubs have the same lengths and cross the same
tracks.

.. list-table::
   :header-rows: 1

   * - channel
     - tracks, top to bottom
   * - above the upper row
     - gr_n, sum_p, sum_n
   * - between the rows
     - vsp, d1a, d1b, rd, vsr, rd, d1a, d1b, vsp
   * - below the lower row
     - sum_p, sum_n, gr_p

An n-well tap ring on well (0.5 um of n+ active, one contact row and Metal1) surrounds the units
at 1 um, inside one n-well of 55.1 x 15.8 um. Mswr (1.0/0.13 um) sits at the right end of the vsr
track in its own n-well on vdd with its own tap, 2.1 um from the shared well, where NW.b1 asks for
1.8 um. A substrate-tie ring on vss encloses both wells.

.. list-table::
   :header-rows: 1

   * - port
     - label
   * - well, vss
     - Metal1 of the tap ring and of the substrate-tie ring, left side
   * - vdd, enb
     - Metal1 of Mswr's tap and of its gate contact
   * - vsp, d1a, sum_n
     - Metal2 joins on the left
   * - d1b, sum_p
     - Metal2 joins on the right
   * - gr_n, gr_p
     - Metal3 tracks, left end
   * - rd
     - Metal3 track, right end

``signoff run signoff/laota_core.toml --only drc,lvs,pex`` on the extracted layout finds no DRC
error and an LVS match of 5 devices and 12 ports. The cell is 63.96 x 18.26 um (1167.9 um^2).
The capacitances below are the sums of every capacitor on a net in the pex netlist of that run,
which is wiring only.

.. list-table::
   :header-rows: 1

   * - net
     - extracted capacitance
   * - well
     - 39.25 fF
   * - vsp
     - 26.95 fF
   * - d1a
     - 38.63 fF
   * - d1b
     - 38.63 fF
   * - sum_n
     - 41.56 fF
   * - sum_p
     - 41.52 fF
   * - gr_n, gr_p
     - 14.03 fF each

d1a and d1b match exactly and have the same neighbours: 17.28 fF to each other, 9.64 fF to vsp,
8.62 fF to rd, 1.51 fF to the well and 1.10 fF to their own gate net. sum_n and sum_p differ by
0.04 fF (0.1%), which comes from the switch's wiring at the right end. In the amplifier gr_n is
sum_n and gr_p is sum_p, so each summing node carries about 55 fF of the pair's wiring.

The well's 39.25 fF is wiring alone. Magic's extraction rules for IHP leave the n-well junction
to a diode model and extract none, so the junction of the 870.6 um^2, 141.8 um n-well to the
substrate is missing from the netlist. With the zero-bias coefficients of the kit's only n-well
to substrate diode, the outer junction of its isolation box (70.1 aF/um^2 and 471 aF/um), it is
128 fF, and less at the well's reverse bias. The assembly adds it (see Extracted core in the
loop).

Switch gate pad under the Metal1 area rule
------------------------------------------

The generator's lower gate contact on the 1.0/0.13 um switch carries a Metal1 pad of
0.26 x 0.16 um (0.042 um^2), and the kit's deck flagged it under M1.d (0.09 um^2) in
``signoff run signoff/laota_core.toml --only drc,lvs,pex``. Metal1 is now extended 0.2 um below
the pad in the top cell.

Unequal drain neighbours in the first draw
------------------------------------------

The first draw had a single rd track between the two halves of the middle channel, so d1b ran
beside rd and d1a beside vsr over the whole array. ``signoff extract signoff/laota_core.toml
laota_pair`` on that layout gave 8.61 fF from d1b to rd and 8.78 fF from d1a to vsr. The totals
matched, but a step on rd reached d1b alone. rd now runs on both sides of vsr and the replica's
drain stubs join across vsr, so both drains have rd as a neighbour (8.62 fF each). The cell grew
by 0.5 um.

Drawn error amplifier
---------------------

The error amplifier and its clamps (laota_ea) are drawn by a Magic script, layout/laota_ea.tcl,
which places the kit's own device and rhigh generators and paints every wire. ``make
build/layout/laota_ea.gds`` runs it and then layout/laota_ea_marks.py, which adds the nSD and
EXTBlock layers that Magic leaves off rhigh. The cell is 132.0 um by 111.35 um inside its vss
substrate ring. It was redrawn for the second round of the gate-sensed clamps, with the five
reference resistors in three rows, and again for the damped clamps (Damped well clamps) in the
same outline. The figures of the first draw (87.5 um by 70.0 um, 35
devices) and of the draw for the first round of the clamps (156.0 um by 90.5 um, 55 devices) are
kept under Figures.

Floorplan
~~~~~~~~~

From the bottom up the cell holds the resistor array, a routing channel (c0), a band of nMOS, a
second channel (c1) and a band of pMOS wells. The error amplifier proper, the ties and the soft
tie release fill the left 82 um of both bands. The lower clamp fills x 77 to 106 um and the upper
clamp x 106 to 130 um, so that a resize of a clamp moves nothing of the rest. The resistor
segment counts are at the head of the RESISTOR ARRAY part of the script.

- Metal1 stays inside the devices, Metal2 runs vertically and Metal3 horizontally in the
  channels, and Metal4 carries vdd33, vdd, vhi and vhc from c0 over the nMOS band to c1.
- A net of the error amplifier and a net of the clamps share a c1 track where their runs do not
  overlap, and so do a net of the lower and one of the upper clamp. The script checks the gap,
  and that no two vertical lines of different nets come within a via pad of each other.
- The nMOS columns hang from c1, so that their lines through the channel stay short. Only Ms and
  Mlt, whose gates take bn from c0, start at the band's bottom.
- The error amplifier's pMOS columns stand on c1. The clamps' pMOS stand just above the clamps' last
  c1 track (ld and uw), because the tracks above it belong to the error amplifier and end short of
  the clamps, and every line between the bands is 5.5 um shorter for it.
- Thin- and thick-oxide devices keep at least 3 um apart. Magic grows ThickGateOx 0.27 um around
  thick-oxide diffusion and bridges gaps under 0.86 um, so that is well clear.
- Cr (cap_cmim, 18 x 18 um) sits over the tie drive. Its bottom plate is vss on Metal5 and
  shields the devices below, and its top plate comes down through TopVia1 beside the plate to
  the tie_ramp track, so that tie_ramp stays within 45 um of Mts, Mrs and Mrn.
- The vdd33 taps of the clamps' pMOS join on a Metal3 rail inside the pMOS band, so that only
  one vdd33 line crosses c1 among the clamps' lines.
- Rdamp is a row of ten of the array's segments in an empty part of the nMOS band (x 34 to
  43 um), linked in Metal1 at alternate ends so that both terminals are at its top, 35 um or more
  from the clamps' lines. Cdamp (51.6 x 51.6 um) sits over the left half of the resistor array
  and c0, with its bottom plate on the vdd riser, and its top plate comes down through TopVia1
  to a Metal4 line up to Rdamp. Magic's cap_cmim generator stops at 30 um a side, though the
  deck allows 5625 um^2 (MIM.g), so the script raises its limits.

Each gain node's devices in one band sit straight over or under its devices in the other band.
n2u is two straight Metal2 lines from the upper pair's Mur units down through c1, one of them on
into Mub and the other onto the gate of the Mum:Muk column, joined by 7.6 um of track 7. p2l is
the same with the lower pair's Mlr units below and Mlb and the Mlp:Mlk column above (8.0 um of
track 7). Their tracks have empty tracks on both sides in the clamps' part of c1, and the well's
nets (ea_out, clamp_hi, clamp_lo) and the gain nodes' inputs (uw, ld) are at least two tracks
away. The diodes Mum and Mlp join their drains to their gates in Metal1 inside the column, so
that no line of the gain node runs beside the output lines (clamp_hi, clamp_lo) of the column.

Matched devices are drawn as equal units in one column, with their gate strips joined in Metal1,
and each device's units sit at the centres of equal shares of the column, so that every device
has its centroid in the middle, or as close as the unit counts allow. Parallel units merge in
LVS. The schematic gives every unitized device its drawn finger count, which the second round's
schematic already had.

.. list-table::
   :header-rows: 1

   * - group
     - unit W/L (um)
     - units
   * - Mrd, Mrc (lv)
     - 1 / 16
     - Mrd Mrd Mrc Mrd Mrd
   * - Mp1, Mp2 (hv)
     - 2 / 8
     - Mp1 Mp2 Mp2 Mp1, above Mrl (0.15 / 40)
   * - Mts (hv)
     - 4 / 0.45
     - two, in the ea_out well beside Mblk and Mtie
   * - Muw, Mur (hv pMOS)
     - 2 / 4
     - two a side in a common centroid of two columns in the ut well, all in one orientation
   * - Mut (hv)
     - 0.15 / 40
     - six, one above the other across the top of both clamps, with a vdd33 tap along them
   * - Mup, Mub (lv)
     - 0.5 / 8
     - Mup Mup Mub Mup, bottom to top
   * - Mum, Muk (hv)
     - 0.3 / 0.5
     - Muk Mum Muk Muk, bottom to top, under the pair's second column
   * - Mlw, Mlr (hv nMOS)
     - 4 / 4
     - two a side in a common centroid of two columns, all in one orientation
   * - Mlt (lv)
     - 0.6 / 8
     - one, at the bottom of the band beside the pair
   * - Mlm, Mlb (hv)
     - 0.5 / 8
     - Mlm Mlm Mlm Mlb Mlm Mlm Mlm, bottom to top
   * - Mlp, Mlk (hv)
     - 0.3 / 0.5
     - Mlk Mlk Mlp Mlk Mlk, bottom to top, Mlp in a vdd33 island of its own between the two
       parts of the sk well; Mlx (2 / 0.45) in the upper part beside it, which grows to the
       3.24 um that Mlx needs

Each clamp pair has a unit of each side at the bottom and at the top of two columns. The lower
gate of a column leaves at the bottom and its line runs over the column where it has to reach the
other channel, so no gate crosses another. In the upper three-to-one threshold mirror the single
unit sits one slot off the middle, 0.67 unit pitch from the centroid of the other three, and in
the lower six-to-one mirror Mlb sits in the middle. Mlp's body
is vdd33 and Mlk's is sk, so the island around Mlp has its own tap and keeps the 1.8 um between
wells of different nets from both parts of the sk well. The two parts are joined by a strap and
their units' gates by the column's Metal1, so the mirror pays 4.4 um of height for its
interleaving.

Wells
~~~~~

Every pMOS body net has its own n-well with its own tap in thick-oxide N+ diffusion, and every
nMOS body is the substrate. The wells are at least 1.8 um apart and enclose their taps by at least
0.62 um.

.. list-table::
   :header-rows: 1

   * - well net
     - devices
     - drawn size (um)
   * - vdd33
     - Mp1, Mp2, Mrl (left); Mip, Mrs; Mlm, Mlb; Mlp; Mut
     - five wells, each with taps beside its columns, and one under Mrl and one along Mut
   * - pd1, x1
     - Mp1c, Mp2c
     - 6.76 x 3.24 each
   * - ea_out (thick oxide)
     - Mblk, Mtie, Mts
     - 8.4 x 10.65
   * - ea_out (thin oxide)
     - Mtl
     - 3.6 x 3.24
   * - vdd
     - Mbp
     - 3.17 x 2.02
   * - ut
     - Muw, Mur
     - 14.23 x 7.24
   * - sk
     - Mlk, Mlx
     - 3.38 x 4.06 and 5.9 x 5.32, joined by a strap

Substrate ties run beside every nMOS column as well as in the ring, so that no N+ diffusion is
more than 13.19 um from a tie (``make layout-rules``).

The junctions of the two ea_out wells are in laota_core_wells (spice/laota_ota.spice and bench
core) as the kit's n-well diode at the drawn size, xea at 8.4 x 10.65 um and xtl at 3.6 x 3.24 um.
Neither well changed in this draw. The ut well follows the well through Muw's sources while the
upper clamp is off, but it is inside laota_ea, where laota_core_wells cannot reach it. Its
junction, about 27 fF with the diode's zero-bias figures, is therefore missing from the extracted
core (see Open), as was the lt well's of the first round.

Resistor array
~~~~~~~~~~~~~~

All five reference resistors are straight rhigh segments of 8.5 um by 0.5 um, the length of Rum,
at a pitch of 0.98 um, in three rows of 107 segments with a dummy on vss at each end of each row.
In every row each resistor's segments sit at the centres of equal shares of the row, and the top
and bottom rows hold the same counts, so both ratios (Rut/Rum/Rub and Rlt/Rlb) track across the
array in both directions. Rum is the single segment at the centre of the middle row.

.. list-table::
   :header-rows: 1

   * - resistor
     - segments, top / middle / bottom row
     - schematic l before (um)
     - drawn and now in the schematic (um)
   * - Rut
     - 42 / 41 / 42
     - 1064.5
     - 125 x 8.5 = 1062.5
   * - Rum
     - 0 / 1 / 0
     - 8.5
     - 8.5
   * - Rub
     - 11 / 11 / 11
     - 281.4
     - 33 x 8.5 = 280.5
   * - Rlt
     - 14 / 15 / 14
     - 341.0
     - 41 x 8.5 = 348.5, now 43 x 8.5 = 365.5
   * - Rlb
     - 40 / 39 / 40
     - 1009.0
     - 121 x 8.5 = 1028.5, now 119 x 8.5 = 1011.5

Each resistor is one series chain, left to right along the top row, back along the middle row
and on along the bottom row. Its links alternate between the ends of the segments on its own
Metal3 track above and below each row, and between rows it turns on a Metal2 line beside the
array, at the right end below the top row and at the left end below the middle row. The first
terminals rise to c0 on Metal2 from the top row, and the second terminals on Metal4 from the
bottom row. Rum's lower terminal steps one pitch aside on a fifth track below the middle row, so
that both of its terminals can rise on Metal4. LVS drops the dummies as shorted. Rum sets the segment length, because
a longer single segment would widen the 13 mV between vhc and vhi, and a single row of 8.5 um
segments would be 312 um wide.

The drawn totals are in the schematic. Rlt and Rlb move 2.2% and 1.9%, beyond LVS's 1%, but keep
their ratio, and the lower reference takes 2% less current. Hand runs of the two dividers alone
at tt (``ngspice -b`` with the kit's rhigh, schematic, and a chain of 8.5 um devices as drawn)
and bench clamps (``signoff sim signoff/laota.toml clamps --corner tt --schematic --samples 0``,
before and after the change) give:

.. list-table::
   :header-rows: 1

   * - figure at tt
     - schematic before
     - schematic now
     - chain of segments
   * - vhc - VDD (V)
     - 0.44970
     - 0.44926
     - 0.44906
   * - vhi - VDD (V)
     - 0.43637
     - 0.43591
     - 0.43585
   * - vlc (V)
     - 0.89685
     - 0.89625
     - 0.89630
   * - upper knee / full level (V), bench clamps
     - +0.36754 / +0.39919
     - +0.36715 / +0.39876
     -
   * - lower knee / full level (V), bench clamps
     - -0.25545 / -0.28355
     - -0.25611 / -0.28414
     -

Every reference moves by 0.6 mV or less, and the knees by 0.7 mV or less. The same dividers at
slow_cold and fast_hot move by 0.4 to 0.6 mV. Each segment brings its own two contact heads,
while the schematic device has one pair, so the extracted chains carry heads in proportion to
their counts and their ratios are exactly the count ratios.

Figures
~~~~~~~

Figures from ``signoff run signoff/laota_core.toml`` on the drawn cell, which ended SIGNOFF PASS.
The capacitance of a net is the sum of the wiring capacitors on it in build/extracted/laota_ea.spice,
written by ``signoff extract signoff/laota_core.toml laota_ea``.

.. list-table::
   :header-rows: 1

   * - figure
     - first draw
     - first round of the clamps
     - second round of the clamps
     - damped clamps
   * - KLayout DRC
     - no violation
     - no violation
     - no violation
     - no violation
   * - LVS
     - 35 devices and 7 ports match
     - 55 devices and 9 ports match
     - 43 devices and 9 ports match
     - 45 devices and 9 ports match
   * - laota_ea.area_um2 (bounding box, with the implant overhang)
     - 6134.5
     - 14132.8
     - 14712.8
     - 14712.8
   * - laota_ea.wiring_fF (all wiring capacitance)
     - 416.1 fF
     - 825.8 fF
     - 926.2 fF
     - 1025.3 fF
   * - ea_out
     - 26.45 fF
     - 39.3 fF, of which 17.1 fF to vss, 6.2 fF to vdd33 and 2.3 fF to lt
     - 41.6 fF, of which 18.5 fF to vss, 6.4 fF to vdd33 and 3.1 fF to ut
     - 42.3 fF
   * - n2u, p2l (the clamps' gain nodes)
     -
     - 10.7 fF, 12.7 fF
     - 5.34 fF, 6.96 fF
     - 4.71 fF, 6.59 fF
   * - their inputs (p1u, n1l in the first round; uw, ld now)
     -
     - 9.4 fF, 13.1 fF
     - 10.9 fF, 12.5 fF
     - 10.9 fF, 17.4 fF
   * - core.pm_well_deg at tt, slow_cold, fast_hot
     - 79.0, 106.6, 91.2 (referenced clamps)
     - 79.3, 79.5, 80.3
     - 79.7, 80.1, 80.7
     - 97.0, 69.9, 89.3, the worst of the error amplifier's and both clamps' loops

Of n2u's 5.34 fF, 2.79 fF is to vss, 1.16 fF to uw, 0.64 fF to vhc, 0.30 fF to ut, 0.23 fF to
clamp_hi and 0.22 fF to ea_out. Of p2l's 6.96 fF, 2.20 fF is to vss, 1.54 fF to ld, 1.20 fF to sk
(Mlk's sources beside its gates), 0.45 fF to clamp_lo, 0.40 fF to vlc and 0.33 fF to vdd33. The
couplings to uw and ld come from the lines of the input and of the gain node that run 1.2 um
apart through c1 and from the threshold mirrors' gate strips beside Mub's and Mlb's drains.

The array's three rows bring most of the extra 100 fF of wiring of the second round, on nets
that are held by a supply or a divider. In the damped draw Rdamp and Cdamp's lines add 12.8 fF on
dmp, the taller Mlm column 4.9 fF on ld, and the plate over the array couples vlc and vhc to vdd. The cell is 24% shorter and 21 um taller than the draw for the first round,
and 4% larger.

Bench core finds a well-loop crossing at all three points at tt, only at 0.47 VDD at slow_cold
and only at 0.53 VDD at fast_hot. At the other points the well sits on a clamp, where the well
loop's gain is far below 1, as in bench stb on the schematic.

Extracted core against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/laota.toml clamps startup enableoff cm stb opstart --corner
tt,slow_cold,fast_hot --samples 0 -j 2``, once with ``--schematic`` (folder build/runs/sch1) and
once on the extracted laota_pair and laota_ea (build/runs/ext2, the layout as committed). Wells
are given from VDD. The well-loop margin is the worst point that crosses unity. Every bench ran
to its figures at all three corners on both netlists, bench clamps included.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic / extracted
     - slow_cold, schematic / extracted
     - fast_hot, schematic / extracted
   * - clamps, upper knee / full level (V)
     - +0.367 / +0.399, the same
     - +0.354 / +0.387 and +0.353 / +0.387
     - +0.378 / +0.412, the same
   * - clamps, lower knee / full level (V)
     - -0.256 / -0.284, the same
     - -0.244 / -0.274, the same
     - -0.260 / -0.294, the same
   * - clamps, upper / lower level, rows clamp_upper_level and clamp_lower_level (V)
     - +0.451 / -0.284 and +0.450 / -0.284
     - +0.436 / -0.274, the same
     - +0.467 / -0.295, the same
   * - clamps, leakage upper / lower (nA)
     - 0.0001 / 0.0006 and 0.0001 / 0.0007
     - under 0.0001
     - 0.0173 / 0.0704 and 0.0171 / 0.0694
   * - clamps, upper wake-up at 1 / 0.2 V/us (ns)
     - 56.4 / 41.1 and 78.6 / 63.7
     - 63.3 / 48.7 and 87.6 / 74.2
     - 47.3 / 33.1 and 67.6 / 48.7
   * - clamps, lower wake-up at 1 / 0.2 V/us (ns)
     - 53.8 / 56.3 and 75.6 / 82.8
     - 61.2 / 69.6 and 87.4 / 101.0
     - 45.7 / 42.4 and 63.6 / 61.7
   * - startup, low / peak (V)
     - -0.002 / +0.008 and -0.003 / +0.010
     - -0.277 / +0.006 and -0.283 / +0.008
     - -0.002 / +0.399 and -0.003 / +0.404
   * - startup.settle_us
     - 1.08 / 1.08
     - 2.72 / 2.78
     - 3.40 / 3.47
   * - enableoff, low / peak (V)
     - -0.015 / +0.009 and -0.019 / +0.010
     - -0.277 / +0.006 and -0.284 / +0.007
     - -0.008 / +0.399 and -0.006 / +0.404
   * - stb.pm_well_deg
     - 81.3 / 81.9
     - 83.2 / 83.5
     - 80.7 / 81.6
   * - stb.pm_sig_deg, stb.pm_cm_deg
     - 81.9, 92.0 / 81.3, 91.5
     - 82.8, 80.2 / 82.3, 80.0
     - 80.5, 90.5 / 79.8, 90.1
   * - cm, lowest and highest well (V)
     - -0.184, +0.203 / the same
     - -0.257, -0.229 / the same
     - +0.267, +0.395 / the same
   * - cm.clamp_na
     - 0.00049 / 0.00050
     - 215.4 / 215.4
     - 212.7 / 212.9
   * - opstart, enabled from zero
     - yes / yes
     - yes / yes
     - yes / yes

The static levels, the loop margins and the common-mode sweep agree within 1 mV and 1 degree.
The rows on the start-up and falling-enable extremes hold on the extracted core at every corner:
the lowest well is -0.284 V at slow_cold (limit -0.30 V) and the highest +0.404 V at fast_hot
(limit +0.45 V). The extracted wiring takes the extremes 7 mV further at slow_cold and 5 mV at
fast_hot, less than with the first round's draw (16 and 6 mV).

The clamps still wake 16 to 31 ns later on the extracted core, against 22 to 78 ns with the first
round's draw. Hand runs of the deck that bench clamps writes at tt (extracted, build/runs/ext2),
with the wiring capacitors of chosen nets removed, place almost all of it on the gain nodes:

.. list-table::
   :header-rows: 1

   * - wiring removed
     - upper wake-up at 1 V/us (ns)
     - lower wake-up at 1 V/us (ns)
   * - none (extracted, layout as committed)
     - 78.5
     - 75.5
   * - n2u and p2l
     - 52.9
     - 49.4
   * - uw and ld
     - 72.2
     - 68.4
   * - ut and lt
     - 74.9
     - 74.5
   * - schematic (bench clamps)
     - 56.4
     - 53.8

Each femtofarad on n2u or p2l costs 4 to 5 ns at 1 V/us, because the node rests at a rail and
is charged by the excess of the reference side over a third of the well side alone. At the
0.3 V/us of a start-up that is 1 to 2 mV of the well per femtofarad. With the wiring of both
gain nodes removed too, the deck found no operating point, as other hand-cut decks of the clamps
have done before (Operating points at slow_cold).

With the first round's clamps, bench clamps found no operating point on the extracted core at tt
and slow_cold. With the second round it found every one, at every corner, on both netlists, so
there was nothing to mend.

Extracted core against the schematic, first round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The draw for the first round of the clamps, kept for reference.

``signoff sim signoff/laota.toml clamps startup enableoff cm stb --corner tt,slow_cold,fast_hot
--samples 0 -j 2``, once with ``--schematic`` (folder build/runs/sch) and once on the extracted
laota_pair and laota_ea (build/runs/ext4, the layout as committed). Wells are given from VDD. The
well-loop margin is the worst point that crosses unity.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic / extracted
     - slow_cold, schematic / extracted
     - fast_hot, schematic / extracted
   * - stb.pm_well_deg
     - 81.0 / 81.6
     - 82.7 / 83.1
     - 80.3 / 81.4
   * - stb.pm_sig_deg, stb.pm_cm_deg
     - 81.9, 92.0 / 81.3, 91.6
     - 82.8, 80.1 / 82.3, 79.9
     - 80.5, 90.5 / 79.8, 90.1
   * - cm, lowest and highest well (V)
     - -0.184, +0.203 / the same
     - -0.254, -0.229 / the same
     - +0.267, +0.367 / the same
   * - startup, low / peak (V)
     - -0.002 / +0.008 and -0.002 / +0.010
     - -0.262 / +0.006 and -0.278 / +0.007
     - -0.002 / +0.367 and -0.002 / +0.373
   * - startup.settle_us
     - 1.08 / 1.08
     - 2.70 / 2.75
     - 3.29 / 3.35
   * - enableoff, low / peak (V)
     - -0.015 / +0.009 and -0.018 / +0.010
     - -0.262 / +0.006 and -0.279 / +0.007
     - -0.007 / +0.366 and -0.006 / +0.373
   * - clamps, upper knee / full (V)
     - +0.342 / +0.364, the same
     - +0.329 / +0.351, the same
     - +0.352 / +0.376, the same
   * - clamps, lower knee / full (V)
     - -0.253 / -0.283, the same
     - -0.240 / -0.272, the same
     - -0.264 / -0.295, the same
   * - clamps, upper wake-up at 1 / 0.2 V/us (ns)
     - 26.0 / 13.4 and 51.4 / 47.0
     - 28.5 / 12.4 and 57.6 / 52.3
     - 23.7 / 14.4 and 45.8 / 40.4
   * - clamps, lower wake-up at 1 / 0.2 V/us (ns)
     - 30.6 / 8.5 and 72.3 / 72.9
     - 33.6 / 6.0 and 80.7 / 83.8
     - 27.9 / 12.1 and 65.0 / 59.7

Bench clamps finds no operating point for its amplifier at tt and slow_cold on the extracted core
("Transient op failed", then "Timestep too small" at the pair's well diode in the common-mode
sweep), also with ``rshunt=1e15``. Those columns come from hand runs of the decks that the
command writes, with the amplifier and its sweep removed and the error amplifier's instances
kept (``ngspice -b``, schematic and extracted alike). The schematic
figures of the hand runs agree with the bench's own within 0.1 mV and 0.1 ns.

The static levels, the loop margins and the common-mode sweep agree within 1 mV and 1.1 degrees.
The clamps wake up two to ten times slower on the extracted core, and the start-up and
falling-enable extremes pass their settled wells by 16 mV more at slow_cold (lower clamp) and
6 mV more at fast_hot (upper clamp). Every row still holds (well_startup_low is at least -0.30 V).

The cause is the wiring on the clamps' gain nodes, p2l and n2u. Each rests at a rail below its
knee and must slew from there on the small excess of the eight-fold mirror over the threshold
source, so every femtofarad delays the output. Hand runs of the startup deck at slow_cold and
fast_hot with the extracted netlist, with the wiring capacitors of chosen nets removed, gave
(against -0.262 and +0.367 V on the schematic):

.. list-table::
   :header-rows: 1

   * - wiring removed
     - startup low at slow_cold (V)
     - startup peak at fast_hot (V)
   * - none (extracted, layout as committed)
     - -0.278
     - +0.373
   * - p2l only
     - -0.261
     -
   * - n1l, lt or pg only
     - -0.272, -0.277, -0.277
     -
   * - n2u only (third draw)
     -
     - +0.365
   * - all of laota_ea (third draw)
     - -0.261
     - +0.364

Removing only p2l's and n2u's wiring in the clamps-alone hand run at tt restores the wake-up times
to 30.2 / 18.1 ns (lower) and 24.3 / 10.5 ns (upper), and removing the references' (vhc, vlc,
vhi) changes nothing. Attempts on the layout, each run by the startup deck (hand runs, extracted):

.. list-table::
   :header-rows: 1

   * - draw
     - p2l / n2u wiring (fF)
     - startup low, slow_cold / peak, fast_hot (V)
   * - first draw: nMOS columns at the band's bottom, p1u next to n2u and n1l next to p2l on c1
     - 19.4 / 21.9
     - -0.295 / +0.386
   * - c1 reordered so that each gain node has a short or empty track beside it, and its lines
       an empty pitch from its input's
     - 15.0 / 17.2
     - -0.283 / +0.378
   * - nMOS columns hung from c1
     - 14.9 / 14.0
     - -0.280 / +0.376
   * - each clamp's devices grouped (lower: pg column, Mlp and the sk well above the nMOS mirror;
       upper: pair and output mirror between Muq and the pb column), vdd33 rail
     - 12.7 / 10.7
     - -0.278 / +0.373
   * - second round of the clamps, each gain node's devices over and under each other, the
       clamps' pMOS on c1's top
     - 7.91 / 6.30
     - -0.285 / +0.405
   * - second round, the clamps' pMOS on their last c1 track (as committed)
     - 6.96 / 5.34
     - -0.283 / +0.404

The last two rows come from bench startup itself (``signoff sim signoff/laota.toml startup
--corner slow_cold,fast_hot --samples 0``, extracted, within the runs build/runs/ext1 and
build/runs/ext2 of Extracted core against the schematic), where the second round's schematic
gives -0.277 and +0.399 V.

The rest of p2l is mostly the two long lines that collect the drains of units spread over the
column on pg (22.7 um tall) and the cascode column (14 um), which the interleaving needs. Even
half the wiring would leave about 8 mV at slow_cold. A gain node that does not rest at a rail,
or a larger multiplication into it, would make the clamps insensitive to its wiring. That is a
change of the clamps' schematic, which is under rework at the same time, so it is left to that
work with the figures above.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

Mp3 beyond the latch-up distance
   The 40 um channel of Mp3 left P+ diffusion more than 20 um from the vdd33 well's only tap
   (LU.a). A second tap runs under Mp3 and is tied to vdd33 through the Mbp gate line that
   passes over it. In the redrawn cell the tap has its own line to vdd33.

Gaps in the rhigh marks
   nSD and EXTBlock copied segment by segment left 0.12 um gaps, below the 0.31 um EXTBlock space
   (EXTB.b). The fix-up now covers the array's merged pSD, which is what the kit's multi-stripe
   rhigh does.

Short gate strips below the Metal1 area
   Without gate vias the generator's unused gate strip on a 0.45 um gate has 0.066 um^2 of
   Metal1, below the 0.09 um^2 minimum (M1.d). The script widens the unused end strips of every
   gate shorter than 0.8 um.

Tap enclosure in thick oxide
   A well enclosure of 0.6 um around the vdd33 side tap failed NW.e1, which asks 0.62 um for an
   N+ tie inside ThickGateOx.

Muf drain left open
   The dn spine in the vhi well started at the lower Muf unit and ran down, so the upper unit's
   drain had no metal. LVS showed it as a twelfth pMOS. Every spine that leaves a column now
   starts at the unit farthest from its channel.

Magic's units command overridden
   A helper of the script named units replaced Magic's own command, which the kit's device
   generators call, and every generator stopped with "wrong # args". The helper is now unitlist.

Spines from the wrong end of the new pMOS columns
   The new pMOS columns took their drain lines from the lowest unit while their channel lies
   below, the same slip as the open Muf drain. It left isolated vias (M2.d, 25 places) and 25
   extra nets in LVS. The script now starts every spine at the highest or lowest unit of a device
   by the channel's side.

Lines of different nets too close
   The script's own check stopped on pairs of vertical lines 0.03 to 0.3 um apart where a line
   from the nMOS band and one from the pMOS band pass the same tracks: s1 and the vdd tap (Mbp's
   well moved 0.6 um), blk and Mtl's ea_out tap (Mbn moved 1 um), the pair's ea_out and a vss tie
   (the tabs of the pair's second column swapped), sg and Mlp's gate (Mlp's tab moved 0.3 um),
   the pair's tail and Mlx's gate (Mlx's gate line steps 0.6 um aside), and sg and the lower
   pair's gate (the lt well moved 3 um).

Enclosures at the new taps and the ring
   Three taps ended 0.4 to 0.5 um short of their well's edge (NW.e1), and the column on pg came
   within the ThickGateOx space of the top ring (TGO.b). The wells were extended and the cell made
   1 um taller.

Notches beside tap vias
   A tap's via pad reached 0.02 um past the tap beside the 0.16 um tail of a narrow unit (Mtie at
   0.3 um, Muq), a 0.12 um notch (M1.b). The vias moved onto the tails. On c0 the vdd33 riser's
   via sat 0.42 um from Rut's terminal via, a notch in the track (M3.b), and the riser now stands
   on the terminal.

TopVia1 at the edge of its TopMetal1
   The TopMetal1 tab to Cr's top plate started at the via's centre (TV1.d, TM1.a). It now
   reaches 0.85 um past it.

Isolated rail vias
   The stacked vias that join the clamps' vdd33 taps to their rail had 0.09 um^2 of Metal2
   (M2.d, 0.144 um^2). Each has a larger pad.

A previous GDS taken for a new one
   In the redraw for the second round, the resistor chains' loop variable last also named the
   array's last column, so the turn between rows took a net name as a coordinate and the script
   stopped. Magic still exited with 0, and make passed the previous run's GDS to the mark fix-up,
   which DRC and LVS then judged. The column is now lastcol, and make removes the old GDS before
   Magic runs.

vdd33 and vhi risers 0.02 um apart
   The vdd33 riser stands on Rut's first terminal, which the new array put at x = 4.98 um, beside
   the vhi riser at 5.0 um. The script's own check stopped on the pair, and vhi now rises at
   6.0 um.

Open
~~~~

- The clamps' gain nodes carry 5.34 fF (n2u) and 6.96 fF (p2l) of wiring, which still delays
  both clamps by 16 to 31 ns on the extracted core. About a fifth of each is coupling to its own
  input (uw, ld) in c1 and in the threshold mirror. A single column for each pair, with the two
  units of the gain node's side in the middle, would shorten the gain node by about a track's
  length, at the price of a gate line between the units. A gain node that does not rest at a
  rail would make the clamps insensitive to its wiring, which is a change of the schematic.
- The ut well's junction (about 27 fF) is not in the extracted core, because ut is inside
  laota_ea. A port for it, or the junction in the cell, would need a change of the cell's pins.
  Removing ut's and lt's wiring (9 and 4 fF) moves the wake-up times by 1 to 4 ns.
- The array sets the cell's height, and the nMOS band is mostly empty below the hanging columns.

Extracted core in the loop
--------------------------

signoff/laota.toml gives laota_pair and laota_ea their layout keys, so every bench of the
amplifier simulates the netlists that Magic extracts from the drawn GDS (capacitance only), and
every other cell its schematic. The cap_cpara wire loads are gone from both schematics. The core
has its own configuration, signoff/laota_core.toml, with DRC, LVS and bench core (the pair, the
replica and the error amplifier alone, fed by laota_bias and loaded by laota_load, with the gates
at the common mode through 10 kOhm).

Well junctions
~~~~~~~~~~~~~~

Magic's extraction on this kit has no n-well junction, so the extracted pair carries only 39 fF
of wiring on the well. The shared well is 55.1 um by 15.8 um, which the kit's n-well diode
(ddnwpsub) puts near 128 fF at 0 V. laota_ota therefore instantiates laota_core_wells, the kit's
diode at the drawn size of the pair's well and of the error amplifier's well under Mblk and Mtie,
and bench core does the same. The other wells of the error amplifier sit on supplies, on vhi, or
on the cascode nodes pd1 and x1, whose gate loads are about ten times their junctions.

Solver
~~~~~~

The extracted core brings about 1,000 coupling capacitors, which fill in Sparse 1.3's matrix. A
hand run of bench cm at tt took 120 s with them, 12 s with them left out and 9 s with KLU. Both
configurations now give ngspice ``klu``. Bench noise keeps Sparse because KLU breaks .noise, and
bench vddramp keeps it because its operating point at vdd = 0 V needs the transient fallback,
which stopped on a singular matrix under KLU. A whole ``signoff run signoff/laota.toml`` takes
about 2 minutes on 8 cores, and all of .ci/run about 3.

Probes by device name
~~~~~~~~~~~~~~~~~~~~~

Extracted devices are renamed, and ngspice reports an unknown device as an error even behind a
``length()`` test, which voids the run. Bench sequencing now reads the pair current through a
0 V source between vsw and vsp, as cm does. Bench noise no longer prints the pair's gm and gmb,
and bench startup names only the bias cell's vdd33 branches (17.7% of idd33 at tt).

Lower clamp moved by the drawn units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run on the extracted core put the lower clamp 35 to 39 mV lower at every corner, at
VDD - 0.365 V at slow_cold, outside the window (rows clamp_lower_level and well_clamped_low).
Mcl is drawn as four 2 um units and Mlo as one, where the schematic had one 8 um device. The
narrow units have a higher threshold, and a hand run of the error amplifier alone at slow_cold
showed Mcl's gate-source voltage 28 mV larger than the schematic's. The schematic now gives every
unitized device its drawn finger count (Mp1, Mp2, Mpd, Mud and Muf ng=2, Mcl ng=4, Muk ng=12),
and Rld is shortened from 146.7 to 129.6 um (eight 16.2 um segments). Hand runs with 18.34, 17.0,
16.6 and 16.2 um segments gave -0.365, -0.344, -0.337 and -0.331 V at slow_cold.

Start-up peak raised by the extracted wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run put the well's start-up peak at fast_hot at VDD + 0.506 V and the falling-enable
peak at + 0.504 V, above the window (rows well_startup_peak and well_enable_off_peak). The
schematic with the drawn finger counts gives + 0.469 V against a static upper clamp of + 0.443 V,
so the extracted wiring adds about 18 mV of overshoot. The upper clamp responds through dn, which
carries 14.8 fF of wiring beside Muk's gates. Rut and Rub are now 61 and 16 segments of 17.59 um
(60 and 17 before), which lowers vhi by about 1.3% of vdd33 - VDD. The static upper clamp at
fast_hot falls from + 0.468 to + 0.442 V, and the peaks to + 0.487 and + 0.485 V. The price is
the pair-current row at fast_hot, 39.6% against 36.2%, which is already out of reach.

Offset
~~~~~~

The offset sigma over the same 30 samples is 2.68 mV on the extracted core, against 1.82 mV on
the schematic. The kit's mismatch model draws a width and length error for every device, not
scaled by area, so four drawn 1.96 um units of each pair device carry more width error than one
7.84 um device of ng=4. The row holds (limit 3 mV).

Figures
~~~~~~~

From ``signoff run signoff/laota.toml`` (extracted core, other cells from their schematics) and
``signoff run signoff/laota_core.toml`` on 2026-12-25. The schematic column is the last run on
the schematic netlists, at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic, tt
     - tt
     - slow_cold
     - fast_hot
   * - bandwidth (kHz)
     - 450
     - 456
     - 381
     - 513
   * - pm_sig / pm_well / pm_cm (deg)
     - 81.9 / 78.2 / 91.2
     - 81.3 / 81.1 / 90.9
     - 82.3 / 110.4 / 82.0
     - 79.8 / 90.4 / 90.4
   * - cm_current (%)
     - 2.5
     - 1.8
     - 36.5
     - 39.6
   * - start-up peak, well minus VDD (V)
     - 
     - +0.200
     - +0.089
     - +0.487
   * - lower / upper clamp, well minus VDD (V)
     - -0.256 / +0.417
     - -0.266 / +0.400
     - -0.331 / +0.368
     - -0.207 / +0.442
   * - core.pm_well_deg
     - 
     - 78.6
     - 106.3
     - 90.6
   * - core.well_forward_v (V)
     - 
     - 0.154
     - 0.298
     - -0.277
   * - core.well_reverse_v (V)
     - 
     - 0.198
     - -0.220
     - 0.412

The forward and reverse figures are the largest source-to-well and well-to-source voltages of
the pair over a gate common-mode sweep from 0.47 to 0.53 VDD, measured to the pair's source
node. Forward bias peaks at 0.53 VDD, where the well is lowest, and reverse bias at 0.47 VDD. At
slow_cold the pair's source junctions are forward biased by 0.22 to 0.30 V over the whole range,
and at fast_hot reverse biased by 0.28 to 0.41 V.

Real-number model
-----------------

model/laota.sv is the amplifier for chip-level simulation in Icarus. Its pins are laota's, with
the supplies, iref and the signals as reals and en as logic. Every step it divides each summing
node between its input (behind the 10 kOhm source and rin) and its output (through rf), takes the
gate difference through a DC gain a0 with a first pole at gbw/a0 and a second pole p2, and
limits each output softly between vss + sat_lo and vdd - sat_hi around an output common mode of
VDD/2 + ocm + ocm_slope times the gate common mode. The well the pair needs follows
well_mid + well_slope times the gate common mode and is clamped to well_min and well_max. The
shortfall against the clamp moves the pair current by i_well_slope per volt, and the pair's gm,
and with it a0 and the GBW, follows the current to the power gm_exponent. en, iref and vdd33 gate
the pair current, which rises with t_on. With en low the outputs follow the inputs through the
resistors (pd_gain, pd_ocm).

Bench model (benches/model.py, one command bench in signoff/laota.toml) fits every parameter at
the corner from two ngspice runs of the cells, with the extracted core:

- model_amp: the gain network alone (rin, rf), the closed loop at the sources' VDD/2 (offset,
  output common mode, and the closed-loop response that the model is judged against), a
  differential sweep past the swing (sat_lo, sat_hi), a common-mode sweep, the input stage on a
  driven well (the well that holds 4 uA at 0.47, 0.50 and 0.53 VDD, and the current's slope
  against the well there), the error amplifier alone at full pull and push (the clamps), en low
  (pd_gain, pd_ocm) and a start-up transient (t_on).
- model_loop: the signal loop by double injection at the pair's gates, at the sources' VDD/2.
  a0 is the loop's DC gain over the feedback factor, and the two poles are those that give the
  loop's DC gain, unity crossing and phase margin.

The closed-loop bandwidth of the model is therefore a prediction from the loop, not a copy of
the closed-loop run. gm_exponent is not fitted and stays 0.5.

The first fit missed by 6.7% at slow_cold (model 355 kHz against 380.7 kHz) and 3.8% at fast_hot.
There the well sits on a clamp at VDD/2, so the loop was measured at a pair current below (above)
nominal, and the model scaled the gm by the clamp shortfall a second time. The fit now refers a0
and the GBW back to nominal current with the model's own gm scale at the bench's operating point
(0.940 at slow_cold, 1.037 at fast_hot).

``signoff sim signoff/laota.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out
build/model3`` (model against extracted core) then gives:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - transistors, closed-loop bandwidth (kHz)
     - 456.0
     - 380.7
     - 513.4
   * - model, closed-loop bandwidth (kHz)
     - 455.3
     - 380.7
     - 510.8
   * - model.bw_err_pct
     - 0.15
     - 0.003
     - 0.51
   * - a0 / gbw_mhz / p2_mhz
     - 235 / 1.86 / 2.12
     - 285 / 1.73 / 2.13
     - 170 / 1.89 / 1.89

The planted fault miller_capacitors_oversized (both Miller capacitors at four times their area)
moves gbw_mhz at tt from 1.86 to 0.479 and the transistors' bandwidth to 98.0 kHz. The model
follows (98.1 kHz, 0.17% off) and ``make model-test`` fails with ``FAIL bandwidth 98.1393 kHz,
limit at least 200 kHz``.

With the second round of the clamps, bench model lost every operating point at tt (CI, ``make
model-test``: "Transient op failed, timestep too small" in model_amp's start-up transient, after
gmin and source stepping had failed at every analysis before it). The cause was the input stage on
a driven well: its error amplifier's output and both clamp pins sat on a node of their own, held
only by 1 GOhm to vdd. The gate-sensed clamps sense that node and drive it, so the loose output
closed a loop of its own with the error amplifier's full gain, which Newton's method did not
solve. That error amplifier now sits on the driven well, as in the assembly, and the clamps' and
the error amplifier's currents flow into Vwell, which the fit does not read. Every analysis of
model_amp then converges without stepping, and ``signoff sim signoff/laota.toml model --corner tt
--samples 0`` gives model_bandwidth 0.15% at tt (model against extracted core).

The model's THD comes only from its soft output limit, whose knee is far softer than the output
stage's. At 0.8 Vpp it gives -71.4 dBc at tt where the transistors give -84.6 dBc (see Model
records), so the model's THD is a pessimistic bound, not a figure of the circuit. Outside the
common-mode window the model holds no limit on the pair's headroom, so its pair current rises
without bound below the window.

Lower clamp on a threshold mirror
---------------------------------

Two points of the lower clamp are open. Its level is one bias unit from iref through Rld, and iref
does not follow the rhigh corner, so at ss, 0 C and 1.14 V with bcs resistors the clamp sits at
VDD - 0.222 V (bench clamps, schematic) and holds the well at every common-mode point. And the
follower Mcl conducts about 0.1 V above its level, which leaves the well loop at slow_cold only
6.3 dB at 0.47 VDD on the schematic, and none in some mismatch samples. Three attempts were made at
a lower clamp that fixes both, each on the schematic only. None of them holds every figure, so
the cell, its layout and the extracted figures are unchanged.

All three share one structure, the mirror image of the upper clamp.

- Reference. An lv pMOS diode Mld from vdd, fed by a sink Mls on pb, sets vlo one pMOS
  threshold below VDD instead of a drop across Rld. The drop is largest at ss and cold, where the
  pair needs the well lowest, and it follows neither the resistor corner nor the supply. Mls sits
  on pb, because the clamp bias is present in power-down and Mls must always take more than Mlo
  and Mlf feed into vlo, or vlo would rise above vdd. Mlf stays on vhi with its drain on vlo, so
  that the divider carries the same load and the upper clamp keeps its level (without it the
  upper level rose by 13 to 22 mV).
- Knee. An hv nMOS follower Mcl from the well drains into dp. Its reference diode Mlo is fed from
  vdd33 by Mlp, and a threshold source Mlb equal to Mlp feeds dp. Only the excess of Mcl over Mlb
  reaches the diode Mlm, and Mlk pushes eight times that excess into x2 ahead of Mblk, so the
  push is blocked with vdd33 absent. Mcl and Mlo are thick oxide because dp sits near vdd33.
- vdd33 bias. Mlr, a clamp-bias unit on pb, sinks the current of the diode Mlg through the
  cascode Mlrc, whose gate is on vdd, and Mlp and Mlb mirror Mlg.

.. list-table:: Devices that differ between the attempts (W/L in um)
   :header-rows: 1

   * - device
     - attempt 1
     - attempt 2
     - attempt 3
   * - Mld
     - 12 / 1, ng=3
     - 12 / 1, ng=3
     - 12 / 1, ng=3
   * - Mls
     - 0.6 / 16
     - 0.6 / 16, ng=4
     - 0.6 / 16, ng=4
   * - Mlr
     - 0.15 / 16
     - 0.3 / 16
     - 0.3 / 16
   * - Mlg
     - 1 / 4, ng=2
     - 0.5 / 4
     - 0.5 / 4
   * - Mlp, Mlb
     - 0.5 / 4
     - 0.5 / 4
     - 0.5 / 4
   * - Mlo / Mcl
     - 2 / 4 and 8 / 4, ng=4
     - 1 / 2 and 2 / 2, ng=2
     - 1 / 2 and 2 / 2, ng=2
   * - Mlm / Mlk
     - 0.5 / 0.45 and 4 / 0.45, ng=8
     - the same
     - the same
   * - Mlq (dp to vdd33, gate on en33)
     - none
     - none
     - 0.3 / 2

Attempt 1 was drawn in the schematic. Attempts 2 and 3 were edits of its netlist, run in the same
way: ``signoff sim signoff/laota.toml BENCH --corner C --schematic --samples 0``, and ``signoff sim
signoff/sweeps/crossings.toml BENCH --corner slow_cold_bcs --schematic --samples 0`` for the
crossing. The present clamp was run the same way. Wells are from VDD.

.. list-table:: Figures from the schematic at slow_cold unless named
   :header-rows: 1

   * - figure
     - present clamp
     - attempt 1
     - attempt 2
     - attempt 3
   * - clamps.lower_v, slow_cold / slow_cold_bcs (V)
     - -0.329 / -0.222
     - -0.329 / not run
     - not run
     - -0.319 / -0.319
   * - clamps.lower_v, tt / fast_hot (V)
     - -0.265 / -0.206
     - -0.246 / -0.136
     - not run
     - -0.258 / -0.175
   * - stb, well loop gain at 0.47 VDD (dB)
     - 6.3
     - 18.2
     - 9.4
     - 9.4
   * - stb.pm_well_deg, slow_cold / slow_cold_bcs
     - 110.9 / no crossing
     - 88.6 / 87.2
     - 101.3 / not run
     - 101.3 / 101.0
   * - cm.i_dev_pct, slow_cold / tt (%)
     - 36.6 / 1.9
     - 33.9 / 0.8
     - 35.0 / not run
     - 35.0 / 0.9
   * - startup.well_low_v (V)
     - -0.320
     - -0.362
     - -0.334
     - -0.334
   * - sequencing.well_lo_v (V)
     - -0.318
     - -0.375
     - -0.296
     - -0.296
   * - vddramp.well_peak_v, slow_cold / tt (V)
     - +0.036 / +0.000
     - +0.275 / +0.083
     - no operating point / +0.076
     - +0.049 / +0.070
   * - startup.idd_ua / idd33_ua at tt (uA)
     - 31.68 / 2.01
     - 31.33 / 2.16
     - not run
     - 31.32 / 2.27

Attempt 1 gives the sharp knee and the crossing, but the start-up low and the well with vdd33
absent then ramped fall outside the window (rows well_startup_low and well_vdd33_absent). The
node dp rests at vdd33 and must fall about 0.6 V before Mlm conducts, while the well falls at
about 1.2 V/us after enable, so the well passes the knee by 44 mV. With vdd33 ramping, the vdd33 bias
has not yet charged the gates on vgn when the tie lets go. Attempt 2 raises the bias of Mlp and
Mlb from about 34 to 134 nA at slow_cold and cuts the gate area of Mcl and Mlo from 40 to
6 um^2. Both transients then hold,
but with vdd at 0 V the bias is off, dp floats, Mlk leaks into the floating well, and the
operating point of bench vddramp at slow_cold fails. Attempt 3 holds dp at vdd33 through Mlq
while en33 is low. Mlq is off while en33 is high, so it changes no static figure. Benches sine,
ac, stb, cm, startup, enableoff, vddramp, fastramp, sequencing, irefabsent, powerdown and clamps
then meet every row at tt, slow_cold and fast_hot on the schematic, apart from cm_current, which
is already open, and the crossing passes bench stb.
Two side effects remain. The well with vdd33 ramped falls to -0.088 V at fast_hot (-0.029 V
before), and bench fastramp, which has no row, reaches -0.435 V at slow_cold (-0.424 V before).
A first Mlq of 0.45 um length stopped bench sequencing at fast_hot with "timestep too small".

Over 30 mismatch samples at slow_cold (``--samples 30 -j 3``, schematic) attempt 3 fails.

- Bench clamps. The lower level spreads by 7.0 mV sigma, worst -0.329 V, but 4 of 30 samples
  (1, 9, 11, 12) find no operating point.
- Bench stb. Sample 14 still has no well-loop crossing (-2.2 dB at 0.47 VDD, well at -0.254 V),
  and samples 9 and 24 find no operating point. The other samples give at least 86.1 degrees.
- Bench startup. All 30 run, and the lowest well is -0.343 V (mean -0.333, sigma 6.6 mV).

The sharp knee is out of reach in this form. Between its knee and the well the follower still
conducts the threshold current times exp(-dV/(n Vt)), so the loading above the knee scales with the
bias, while the time dp needs to reach Mlm scales inversely with it. A trial at 268 nA (Mlo 2/4,
Mcl 4/4 in two fingers) gave a start-up low of -0.328 V, but a loop gain at 0.47 VDD of 5.7 dB,
below the present clamp. At 134 nA the start-up overshoot of about 15 mV forces the static level up
to -0.319 V, which leaves sample 14 only about 60 mV above the knee. In a trial at 134 nA an ideal
100 fF from the well to dp recovered only 12 mV of the overshoot. Fixing this needs dp to rest near
the conduction of Mlm without a standing current into the well, and the high-impedance nodes dp and
vgn have to be kept defined enough for every operating point to converge.

The reference alone works. The diode Mld puts the level at -0.319 V both at slow_cold and at
slow_cold_bcs, and -0.322 V at slow_cold_high, where Rld gives -0.329, -0.222 and -0.324 V. Mld
and Mls with the present follower were not tried, so it is not known whether that pair alone
closes the crossing while holding every other figure.

Well on a fast power-on
-----------------------

Bench fastramp brings vdd, vdd33 and iref up together in 1 us with en tied to vdd. With the earlier
cells the well fell below its window twice in that run. While vdd was below about 0.7 V, Mtie (an
hv pMOS) could not conduct, and the well lagged vdd through the pair's junctions and gate
capacitance. A tie that holds the well 0.3 V below vdd has to supply about 0.3 uA on this ramp.
Then the tie let go about 0.1 us after the ramp, when the lower clamp's gate (vgn) was still low.
vgn charges from 0 V at about 0.42 V/us after a power-on and is settled about 3 us after the ramp,
so the error amplifier pulled the well down to the rising vgn. On the schematic this gave VDD -
0.424 V on the ramp and VDD - 0.402 V after the release at slow_cold, and VDD - 0.365 V on the ramp
at tt.

Two changes now keep it inside:

- Low-voltage tie (laota_ea). Mtl, an lv pMOS of 2/0.13 um with its body on the well, ties the
  well to vdd from about 0.4 V of vdd. Its gate (tie_gate) is pulled to vss by Mgd while en33 is
  low and passed to vhi by Mgu once en33 is high. vhi sits above every well the upper clamp allows,
  so Mtl stays off even with the well at VDD + 0.5 V, where a gate on vdd would conduct from the
  well side. Mip and Min invert en33 on vdd33 to drive Mgd, so nothing draws a static current.
- Power-on hold (laota_bias). delay starts at vdd through Mdc (about 1 pF), is held there by Mdp
  until ok, and is then discharged by Mds, 75 nA from the iref diode. ready, its inverse, is the
  third input of the NAND that makes gob, so en33 and the tie release wait for it. The pair
  switches and the bias line do not wait, so the pair and the replica are settled when the tie
  lets go. In every DC operating point delay is already at 0 V, so an enable from power-down is
  not held.

.. list-table:: Bench fastramp after the change
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - lowest well, schematic (V)
     - -0.206
     - -0.283
     - -0.142
   * - lowest well, extracted core (V)
     - -0.205
     - -0.284
     - -0.151
   * - highest well, extracted core (V)
     - +0.098
     - +0.068
     - +0.390
   * - tie release, extracted core (us, ramp ends at 2 us)
     - 7.30
     - 6.34
     - 8.39
   * - fastramp.settle_us, extracted core
     - 1.23
     - 4.77
     - 6.80

The schematic figures are from ``signoff sim signoff/laota.toml fastramp --corner C --schematic
--samples 0 --out build/runs/s4_fastramp_C``, and the extracted ones from the same command without
``--schematic`` (folders x3_fastramp_C). The lowest well at slow_cold is now the lower clamp's
settled level after the release. On the ramp itself the well stays within 0.26 V of vdd. Over 30
mismatch samples at slow_cold (``signoff sim signoff/laota.toml fastramp --corner slow_cold
--samples 30 -j 3``, extracted core) the lowest well runs from -0.306 to -0.277 V with a sigma of
6.8 mV. Own row well_fast_power_on_low holds it.

The whole of ``signoff run signoff/laota.toml -j 3`` was rerun with the change and every row that
was met is still met. New mismatch draws moved the worst pair-current sample at tt to 8.67% and
the offset sigma to 2.14 mV. The start-up and falling-enable peaks at fast_hot are +0.488 and
+0.486 V, the start-up low at slow_cold -0.320 V, and idd at tt 31.695 uA. ``signoff run
signoff/laota_core.toml`` ends SIGNOFF PASS with laota_ea at 35 devices, 416.1 fF of wiring and
core.pm_well_deg 78.7 at tt.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - attempt
     - what was tried
     - lowest well, tt / slow_cold / fast_hot (V)
   * - 1
     - Mtie 4, 8 and 16 um wide with its gate held at 0 V
     - slow_cold on the ramp only: -0.331, -0.318, -0.306
   * - 2
     - Mtl and its gate drive alone
     - -0.365 / -0.406 / -0.292
   * - 2b
     - the same with the whole enable held by the timer (pair, bias line and tie)
     - -0.226 / -0.337 / -0.142
   * - 3
     - Mtl and a hold of the tie release alone
     - -0.206 / -0.283 / -0.142

Attempts 1, 2 and 2b were hand runs of the deck that ``signoff sim ... fastramp --schematic``
writes, with the cell netlist edited and run by ``ngspice -b`` (schematic). A wider Mtie acts
only about 0.1 V of vdd earlier, because the hv threshold is the limit, and its gate overlap
would couple more of the en33 edge into the well. Attempt 2 fixed the ramp (-0.269 V at
slow_cold) but not the release, and it lost the upward kick that the en33 edge gives the well
through Mtie, because Mtl lets go later. In attempt 2b the pair started from off at the release,
as in bench startup, and the outputs drifted while the amplifier was held in power-down. The
peak at fast_hot rose to +0.513 V with a hold of about 8 us. Attempt 3 is the design above.

Hazards of the change
~~~~~~~~~~~~~~~~~~~~~

- The hold was timed against the first lower clamp's gate vgn, which settled about 3 us after
  the ramp while the hold let go 4.3 to 6.4 us after it. The gate-sensed clamps that replaced
  that clamp (see Gate-sensed well clamps) have no such gate; their tails run on bn. Bench
  fastramp on the extracted core with them and with the enb change (build/runs/enb2, see Start-up
  of the well loop) gives the lowest well -0.284 V at slow_cold and settling in 9.87 us at
  fast_hot, both inside their rows. A change of the clamps' bias must rerun bench fastramp at
  slow_cold.
- ngspice's fallback transient operating point runs 10 us with the sources stepped at 0 s. The
  tie now lets go near 7.4 us of it at fast_hot, about 2 us before its end. The stb and cm runs
  of ``signoff run`` above gave every figure.
- Mds first had L = 32 um. Its gate on iref then stopped bench enableoff at tt (extracted core)
  with "timestep too small" at node iref at the first enable, a run that completes with the gate
  on vss or with L = 16 um. The node is as sensitive as at slow_cold_high in Crossings.
- Mtl sits in its own n-well on ea_out, 3.6 x 3.24 um, whose junction (about 7 fF at 0 V) the
  extraction leaves out. laota_core_wells now carries it (xtl). A hand run of bench stb at tt with
  that diode added gave pm_well 81.3 and pm_cm 90.9 degrees, against 81.2 and 90.9 without it.
- The hold does not re-arm on a partial dip of vdd, only when delay is pulled to vdd again, which
  takes a power-on or iref absent.

``make crossings`` with the change (extracted core, build/crossings) gives the figures of the
Crossings table to within 0.03 us and 0.1%: cm.i_dev_pct 6.0, 4.8, 48.4 and 44.3%, settling 2.06,
1.10, 0.77 and 1.02 us, and again no well-loop crossing at slow_cold_bcs.

Benches at the input pins and the bias start-up
-----------------------------------------------

Benches cm and stb now set their points at in_p and in_n, where the specification names the
input common-mode range, and no longer at the pair's gates. Once a shifter drives the summing
nodes, the gates stop being a function of the input. The figures in this section are from the
schematic, by ``signoff sim signoff/laota.toml BENCHES --corner tt,slow_cold,fast_hot
--schematic --samples 0 -j 2 --out build/runs/NAME``. The earlier benches ran as base_all at
commit bb69d3c, and the present ones as new_all, with the same list of benches (sine, ac, stb,
cm, startup, offset, psrr, noise, powerdown, sequencing, irefabsent, enableoff, vddramp,
fastramp, clamps and pairlength, and opstart in new_all).

Points at the input pins
~~~~~~~~~~~~~~~~~~~~~~~~

- Bench cm sweeps the sources from 0.455 to 0.545 VDD and judges the pin common mode from 0.4625
  to 0.5375 VDD, the landed gate window mapped back through 0.8. The pins sit a few millivolts
  nearer VDD/2 than the sources, because the input current flows through the 10 kOhm sources.
  At three points (in0463, in0500 and in0538) it prints the gate common mode, the pair current,
  the well and each clamp's current.
- Bench stb sets each source once, reads the pins, and sets the source again by the difference.
  The pins then land within 0.15 mV of each point (in_in0463 = 0.46258 VDD at slow_cold), and the
  post script fails a point more than 1e-3 VDD away.
- The well-needed block of bench cm runs at the gate common mode that the amplifier sets at each
  point, so it follows the gates once they move.

With the five blocks the gates sit at 0.8 of the input plus about 0.1 VDD, and the input range
reaches gates from 0.467 to 0.534 VDD. It is slightly wider than the old gate window, so the
figures move little and in the direction of a wider range.

.. list-table:: Bench cm before (gates 0.47 to 0.53 VDD) and after (pins 0.4625 to 0.5375 VDD), schematic
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - cm.i_dev_pct (%)
     - 1.89 / 2.69
     - 36.61 / 38.95
     - 39.55 / 42.47
   * - cm.well_lo_v (V)
     - -0.157 / -0.165
     - -0.300 / -0.301
     - +0.273 / +0.261
   * - cm.well_hi_v (V)
     - +0.194 / +0.201
     - -0.224 / -0.220
     - +0.408 / +0.408
   * - cm.out_cm_err_mv (mV)
     - 5.42 / 5.73
     - 15.50 / 16.29
     - 10.64 / 11.70
   * - gate common mode at in0463 / in0500 / in0538 (VDD)
     - 0.4688 / 0.5005 / 0.5323
     - 0.4690 / 0.5013 / 0.5338
     - 0.4670 / 0.4998 / 0.5321
   * - pair current per device at the three points (uA)
     - 4.028 / 4.020 / 3.892
     - 3.935 / 3.264 / 2.442
     - 5.699 / 4.565 / 4.074

The old deck gave no cm figure at slow_cold in base_all: its operating point fell back to a
transient, and its well sweep then stopped with "timestep too small" (see the failure below). The
slow_cold column before the change is the old deck with only that failure mended, run once as a
scratch bench (build/runs/cmold), schematic.

.. list-table:: Bench stb before (gates 0.47, 0.50, 0.53 VDD) and after (pins 0.4625, 0.50, 0.5375 VDD), schematic
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - stb.pm_sig_deg
     - 81.93 / 81.92
     - 82.85 / 82.84
     - 80.49 / 80.48
   * - stb.pm_well_deg
     - 80.84 / 80.84
     - 111.23 / 104.60
     - 89.89 / 87.37
   * - stb.pm_cm_deg
     - 91.29 / 91.16
     - 82.24 / 82.07
     - 90.79 / 90.74
   * - gate common mode at the three points (VDD)
     - 0.4705 / 0.5006 / 0.5309 before, 0.4689 / 0.5005 / 0.5323 after
     - 0.4706 / 0.5017 / 0.5329 before, 0.4690 / 0.5013 / 0.5338 after
     - 0.4684 / 0.4998 / 0.5305 before, 0.4670 / 0.4998 / 0.5320 after

The well margin at slow_cold falls because its only crossing is at the lowest point, where the
gates now sit 1.8 mV lower and the well loop has 8.3 dB where it had 6.3 dB. At fast_hot the
only crossing is at the highest point, and the well there is now 9 mV lower. The old source
formula mapped the gates through 0.8 with the output at VDD/2, so its gates sat up to 3.3 mV off
their nominal points.

The clamps' current
~~~~~~~~~~~~~~~~~~~

Bench cm joins clamp_hi and clamp_lo to the well through 0 V sources of their own. It prints the
upper clamp's current as a sink from the well and the lower clamp's as a source into it, so a
negative figure is a current in the other direction. cm.clamp_na is the largest sum of the two
magnitudes over the input range, held to 5 nA by the own row clamp_current (1% of pair current).

.. list-table:: Clamp currents from bench cm in new_all, schematic (nA)
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - upper clamp, sinking, at in0463 / in0500 / in0538
     - 0.0003 / 0.0003 / 0.0002
     - 0.0000 / 0.0000 / 0.0000
     - 117.1 / 0.67 / 0.04
   * - lower clamp, sourcing, at in0463 / in0500 / in0538
     - -0.04 / 0.001 / 15.5
     - 7.5 / 88.6 / 188.2
     - -1.21 / -1.18 / -1.03
   * - cm.clamp_na
     - 15.5
     - 188.2
     - 118.3

Row clamp_current misses at all three corners. At tt the lower clamp already sources 15.5 nA with
the well at VDD - 0.165 V (0.5375 VDD at the pins), so the pair reads 3.892 uA there, 2.7% low. At
slow_cold the well sits on the lower clamp at every point, and at fast_hot on the upper clamp at
the lowest point. At fast_hot the lower clamp also sinks about 1.2 nA at every point. The cause
is the clamps' form, a follower and a diode-referenced level that conduct well before the
window's edges (Design review, M1 and M2). The fix is the gate-sensed clamps of the plan's well
mid-ranging, and the row stays pending until they land.

The gate-sensed clamps have since landed (see Gate-sensed well clamps). Inside the band they draw
at most 0.07 nA, and cm.clamp_na is 0.0005 nA at tt, but at slow_cold and fast_hot the well still
sits on a clamp at two of the three points, because the pair needs its well beyond the knees
there, so row clamp_current stays pending until the common-mode shifter lands.

No device read by name
~~~~~~~~~~~~~~~~~~~~~~

An extracted netlist renames devices, so no bench of signoff/laota.toml reads a cell's device by
instance name any more.

- Bench stb printed M5's and M6's saturation voltages. It now prints stage 2's gate-source and
  drain-source voltages from the assembly's nets d1a, cmfb and drv_p (for example
  ``m5_vgs_in0463_v = 0.428`` and ``m5_vds_in0463_v = 0.618`` at fast_hot). The saturation
  voltages that row out_cm_error's comment cites are from the earlier bench.
- Bench startup named the bias cell's hv devices on vdd33. A second bias cell on supplies,
  reference and enable of its own now gives the bias cell's share of idd33, because its outputs
  drive only gates. The share is 0.356, 0.271 and 0.440 uA (17.7, 17.4 and 17.4%), the figure that
  the named branches gave at tt. The extra cell changes the time steps, and the start-up figures
  move by under 0.5 mV.
- Bench noise printed gm2 and gm5. It now prints each stage's gain at 10 kHz from the summing
  nodes, d1 and the outputs: 24.6 and 18.0 dB at tt.
- Bench pairlength still reads its devices by name. They are the deck's own devices, not a cell's.

The bias start-up
~~~~~~~~~~~~~~~~~

The design review found a disabled DC solution with en high and iref present. The runs below
looked for it on the present bias cell and found none.

- The only loop in the bias cell with en high is the level shifter's latch, lsb and en33. With
  Mpa's gate cut from en33 and driven from 0 V to vdd33, en33 stays at vdd33 and lsb below 0.11 V
  at every corner. Mla, in series with Mlq, sets the latch even against Mpa fully on, so the loop
  has one fixed point. The rest of the cell (the iref detector, the vdd level detector, the hold,
  the NAND gates and the switch drive) is feed-forward from en, iref and the supplies.
- A dc sweep of en from 0 V sets the latch at 0.56 to 0.62 V of en. Sweeps of iref from 0 to
  1 uA and of vdd33 from 0 V end enabled at every corner, and a sweep of vdd from 0 V with en on
  vdd at tt and fast_hot (at slow_cold its first point, vdd = 0 V, found no operating point).
- Operating points from zero with nodesets on the disabled side (okn high, delay high, qb low,
  vda high, vok low, en33 low and lsb high, and all of them at once) all come up enabled.
- Bench opstart comes up enabled, without the transient fallback, at the three corners, in 30
  mismatch samples at each of them, at the four crossings, and with the inputs from 0.40 to
  0.60 VDD at slow_cold and fast_hot.

The disabled operating points that bench stb once met at slow_cold (Operating points of bench stb
at slow_cold) had bn at 0 V, which the present cell allows only with en low, since the bias line
now follows en alone. The cell is therefore unchanged, and it adds no current. The transient
fallbacks that remained had other causes, each mended in its bench (below). No bench of
signoff/laota.toml, bench model included, now logs "Transient op" at tt, slow_cold or fast_hot
(new_all and build/runs/new_model). Bench model did again once the second round of the clamps
landed, until its lone error amplifier moved onto the driven well (see Real-number model).

Bench opstart takes an operating point from zero with en high, no .nodeset and no .ic, and
prints en33, en_i, bn, the reference diode's voltage, the pair current through vsw and vsp, the
well and both supply currents. Its figure opstart.enabled is 1 when en33 and en_i are within 10%
of their rails, bn within 10% of the reference diode and the pair above 2 uA. Own rows hold it at
every corner (op_start_enabled) and over 30 mismatch samples (op_start_enabled_mismatch, mean).

.. list-table:: Bench opstart, schematic (build/runs/opst1 and, over 30 samples, opst30)
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - opstart.enabled
     - 1
     - 1
     - 1
   * - pair current (uA)
     - 8.04
     - 6.51
     - 9.13
   * - en33 / bn (V)
     - 3.300 / 0.420
     - 3.135 / 0.469
     - 3.465 / 0.369
   * - idd / idd33 (uA)
     - 31.69 / 2.01
     - 26.32 / 1.56
     - 35.73 / 2.52
   * - samples enabled, of 30
     - 30
     - 30
     - 30

Failures met
~~~~~~~~~~~~

- Bench cm at slow_cold (schematic). The well-needed block carried a second error amplifier whose output sat
  on a 1 GOhm return, and the operating point of the whole deck failed Newton's method, gmin and
  source stepping, fell back to a transient, and the well sweep then stopped with "timestep too
  small". The block's error amplifier only loaded the replica, so a 200 kOhm resistor now stands in
  for its input diode. The block reads the main pair's current alone, which the replica does not
  carry. With its output tied to the driven well instead, the fallback remained.
- Bench vddramp at slow_cold (schematic). With vdd at 0 V the well and much of the vdd side have no DC path,
  and the operating point needed the transient fallback. Every node now has a 1 TOhm shunt
  (``.options rshunt=1e12``), 1 pA at 1 V. The figures agree with the earlier run to within 3 mV,
  apart from two that depend on where the fallback left the well at vdd = 0 V: the peak at
  slow_cold is +0.007 V (+0.035 V before) and the low at tt -0.237 V (-0.247 V before). A 10 GOhm
  shunt moved the peak at slow_cold to +0.250 V, so the shunt must stay far above the nodes' own
  resistance.

Start-up of the well loop
-------------------------

At enable the tie let go of the well before the error amplifier could hold it. The reference sink
comes up with the bias line within about 0.1 us, while the replica copy needs 0.2 to 0.3 us more,
because pd1 has to fall from vdd33 at the copy's own current. The sink therefore pulled the well
down first, at up to 3 V/us, and the copy then arrived with the pair's excess current and slewed
the well back past its settled value. At fast_hot the upper clamp answered the last part of that
slew late. The well's settled level at VDD/2 does not depend on any of this, so the fix is in how
the loop takes the well over from the tie.

- Soft tie release (laota_ea, section SOFT TIE RELEASE). Mts, an hv pMOS of 8/0.45 um with its
  body on the well, ties the well to vdd beside Mtie and Mtl. Its gate, tie_ramp, is held at vss
  by Mrn while en33 is low. Once en33 is high, Mrl charges Cr (0.54 pF) through Mrs with about
  0.15 uA from vdd33, so tie_ramp rises at about 0.3 V/us. Mts goes from 2 kOhm to open over about
  a microsecond, 2 to 3.5 us after the en33 edge, and the well moves from vdd to its settled level
  as fast as the loop allows and no faster. tie_ramp ends at vdd33, where Mts stays off with the
  well at +0.5 V and Mrl draws nothing.
- Fast re-engage. Mtie and Mtl still follow en33 directly, and en33b clears tie_ramp through Mrn
  within about 10 ns, so that an enable 30 ns after a falling edge starts a full ramp.
- Slow pair switch-on (laota_bias, section SWITCH TURN-ON SLOPE). The pair's sources rose within
  about 0.1 ns when the switches closed, and the pair's channels coupled the well up by 0.06 to
  0.12 V faster than any tie can hold it. Mel, an lv nMOS of 0.15/60 um in series with Men, limits
  the pull on enb to about 0.4 uA, so the sources rise over about 70 ns.
- Mtie is narrowed from 1 to 0.3 um. Its gate couples the falling en33 edge into the well before
  it conducts, and Mts now does its work while enabled.

The figures below are from the schematic, by ``signoff sim signoff/laota.toml startup enableoff
--corner tt,slow_cold,fast_hot --schematic --samples 0 -j 2``, before the change (folder
build/runs/base) and after it (build/runs/a3). Wells are given from VDD. The overshoot and
undershoot are the new figures well_overshoot_v and well_undershoot_v: how far the well passes
the span from its tied level to its settled level, upwards and downwards.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - settled well at VDD/2 (V)
     - -0.002
     - -0.282
     - +0.389
   * - startup, low / peak before (V)
     - -0.201 / +0.228
     - -0.317 / +0.063
     - -0.110 / +0.468
   * - startup, low / peak after (V)
     - -0.002 / +0.008
     - -0.282 / +0.006
     - -0.002 / +0.391
   * - startup, overshoot / undershoot after (mV)
     - 8.2 / 0.1
     - 6.0 / 0.7
     - 2.1 / 1.6
   * - startup.settle_us before / after
     - 1.62 / 1.08
     - 1.44 / 2.82
     - 0.76 / 3.42
   * - enableoff, low / peak before (V)
     - -0.182 / +0.203
     - -0.296 / +0.064
     - -0.108 / +0.468
   * - enableoff, low / peak after (V)
     - -0.015 / +0.009
     - -0.291 / +0.006
     - -0.007 / +0.391
   * - enableoff, overshoot / undershoot after (mV)
     - 8.7 / 13.0
     - 6.2 / 9.3
     - 2.1 / 7.2
   * - enableoff.resettle_us after
     - 0.82
     - 2.84
     - 3.42

Before the change the same figures were 228 / 200, 63 / 35 and 79 / 110 mV (startup) and 203 /
180, 64 / 15 and 79 / 108 mV (enableoff). The overshoots that remain at tt and slow_cold are the
pair switch-on, 6 to 9 mV above the tied well while Mts holds it. The undershoots of enableoff
come from the falling edge, before the ties conduct: the sink draws a pulse from the well as the
bias line falls, and the gates of Mtie, Mtl and Mts couple their falling edges into it. At
fast_hot the falling edge that comes 1 us into a start-up now finds the well still tied at vdd,
and the same coupling takes it 7 mV below. At tt the current from vdd is 31.700 uA (31.692 uA
before) and from vdd33 2.0125 uA (unchanged).

The rest of the configuration, by ``signoff sim signoff/laota.toml BENCHES --corner
tt,slow_cold,fast_hot --schematic --samples 0 -j 2`` with sine, ac, stb, cm, clamps and noise
(folder a3) and powerdown, sequencing, irefabsent, vddramp and fastramp (folder a2), meets every
row that it met before (schematic). The figures before are from the same commands on the
previous commit. The well loop's
margin (stb.pm_well_deg, the worst point that crosses unity) is 81.5, 111.9 and 90.6 degrees,
against 80.8, 111.2 and 89.9 degrees before. The well's lowest point on a vdd ramp improves from -0.247, -0.298 and -0.175 V to
-0.153, -0.282 and -0.064 V (bench vddramp), and with vdd33 absent then ramped from -0.315 to
-0.282 V at slow_cold (bench sequencing). Bench fastramp's settling grows from 5.31, 4.70 and
6.72 us to 1.16, 7.17 and 9.81 us, because the soft release follows the power-on hold. Bench cm
stops at slow_cold with "timestep too small" at its first operating point, before and after the
change alike (the same command on the previous commit), so its rows were not read there.

Mismatch and the input common-mode range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Over 30 mismatch samples (``signoff sim signoff/laota.toml startup --corner fast_hot,slow_cold
--schematic --samples 30 -j 2``, folder mc30, schematic), the highest start-up peak at fast_hot
is +0.404 V (sample 21, which settles at +0.402 V), and the lowest start-up low at slow_cold is
-0.303 V (sample 15, which settles at -0.302 V). No sample passes its own settled level by more
than 2.4 mV at fast_hot or 0.8 mV at slow_cold, and settling runs from 3.35 to 3.55 us and from
2.75 to 2.90 us. The low at slow_cold is set by the settled well, not by the start-up, so row
well_startup_low can miss its tightened limit in a sample whose well settles below -0.30 V.

Hand runs of bench startup's deck with in_p and in_n at the ends of the specified range (the deck
that the command above writes, the sources edited, run by ``ngspice -b``, schematic) give:

.. list-table::
   :header-rows: 1

   * - corner, input common mode
     - settled well (V)
     - low / peak before (V)
     - low / peak after (V)
     - settle_us after
   * - fast_hot, 0.4625 VDD
     - +0.408
     - -0.096 / +0.495
     - -0.002 / +0.421
     - 3.28
   * - fast_hot, 0.5375 VDD
     - +0.270
     - -0.128 / +0.368
     - -0.002 / +0.276
     - 3.29
   * - slow_cold, 0.4625 VDD
     - -0.226
     - -0.285 / +0.074
     - -0.226 / +0.007
     - 2.87
   * - slow_cold, 0.5375 VDD
     - -0.301
     - -0.335 / +0.051
     - -0.301 / +0.005
     - 2.78

At fast_hot and 0.4625 VDD the well ends on the upper clamp's knee and passes its end value by
12 mV while the clamp takes over, 22 mV short of the clamp's static level (+0.443 V, bench
clamps). At slow_cold and 0.5375 VDD the well settles at -0.301 V on the lower clamp's knee.

Attempts
~~~~~~~~

Hand runs of the decks that ``signoff sim ... startup`` and ``... enableoff`` write with
``--schematic``, the cell netlist edited and run by ``ngspice -b`` (schematic). Figures are the
worst of tt, slow_cold and fast_hot unless a corner is named.

.. list-table::
   :header-rows: 1

   * - what was tried
     - result
   * - a linear ramp from an ideal source on Mtie's gate, 0.25 and 0.5 V/us
     - peaks within 2 mV of the settled well at slow_cold and fast_hot, settling 4.47 and 2.26 us
       at fast_hot; a spike of +0.091 V at tt when the pair switches closed
   * - Mts of 4 um with the ramp, pair switches as before
     - the same spike, +0.084 V at tt, and a low of -0.016 V at tt where the well took over
       while the output common mode still settled
   * - Men of 0.15/20 um in place of the limiter
     - spike +0.043 V at tt with Mts of 4 um, +0.014 V with 16 um; Men's long gate coupled en_i
       into enb
   * - Mts of 16 um with Mrn of 0.3/4 um, a reset of about 60 ns
     - +0.127 V at tt after the 30 ns re-enable, because the ramp restarted part-way up
   * - Mts of 16 um with a fast reset
     - the reset coupled 33 fF of Mts's gate into the well, -0.024 V at tt on a falling edge
   * - an RC filter on the sink's gate (lv nMOS 0.15/30 um and a 2/2 um gate capacitor)
     - falling-edge low -0.018 against -0.021 V at tt, and the settled well moved by 6 mV at
       fast_hot; withdrawn
   * - Cr of 21 um with Mrn of 0.3/1.5 um
     - settling 4.62 us at fast_hot, and +0.060 V at tt after the 30 ns re-enable
   * - Mtie of 1 um (first schematic of the change, build/runs/a1)
     - enableoff low -0.021, -0.296 and -0.011 V; 0.3 um gives -0.015, -0.291 and -0.007 V

Hazards of the change
~~~~~~~~~~~~~~~~~~~~~

- The release follows the hv pMOS threshold: tie_ramp crosses it near 0.5 V at slow_cold and near
  0.9 V at fast_hot, so fast_hot settles last. Mrl's current (0.13 to 0.16 uA) and Cr set the
  ramp, and settling after enable must stay under about 6 us at every corner, because the
  common-mode shifter adds 1 to 4 us.
- enb rose to about 2.2 V, 0.94 V above vdd, for a few nanoseconds at each enable at fast_hot
  (1.5 V before the change), because Mep's channel charge and Mel's own, with its gate on vdd,
  dumped into enb while only Mel pulled it down. Mel is now one bias unit (0.3/8 um) with its gate
  on bn, and Cenb (cap_cmim, 8 by 8 um, 107 fF) holds enb while Mep lets go: enb peaks near
  1.42 V (+0.16 V) at fast_hot. With the extracted core at tt, slow_cold and fast_hot (``signoff
  sim signoff/laota.toml startup enableoff fastramp vddramp sequencing powerdown irefabsent opstart
  --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/runs/enb2``) every row of those
  benches holds: start-up peak +0.404 V at fast_hot and low -0.284 V at slow_cold, settling at
  most 3.47 us, fastramp settling 9.87 us at fast_hot. Bench vddramp's well peak is 0.094 V at tt
  and 0.223 V at slow_cold, the same as before the change (build/runs/vr_main, schematic).
- If vdd33 collapses while enabled, tie_ramp can only fall to about 0.5 V, through Mrs's drain
  junction into the dead rail, and the narrowed Mtie is the main tie then. No bench covers that
  sequence; bench sequencing starts with vdd33 at 0 V, where tie_ramp starts at 0 V.
- Mts is drawn in the error amplifier's ea_out well with Mblk and Mtie (see Drawn error
  amplifier), so the estimate of a well of its own (5.8 by 3.3 um) went; laota_core_wells carries
  the shared well's junction (xea, 8.4 by 10.65 um), which the extraction leaves out.

Gate-sensed well clamps
-----------------------

The error amplifier's output is the replica copy less a 0.5 uA sink, so every nanoampere that a
clamp takes from the well moves the pair current by 0.2%. The referenced clamps above drew that
current themselves (Design review, M1 and M2). Both clamps now see the well only at a MOS gate and
act on it only through their outputs, clamp_hi and clamp_lo. The first round of these clamps (see
First round below) spread by 17 to 36 mV sigma at its knees, rang in its own loop on a light well
and left bench clamps without an operating point at slow_cold. The second round keeps the ports
and the references' principle and redraws both clamps around one node each.

- Upper clamp. An hv pMOS pair on vdd33 compares the well (Muw) with vhc (Mur), on the tail Mut,
  three 0.15/40 um units with their gate on vdd (about 0.45 uA). The well side drains into the lv
  nMOS diode Mup, three 0.5/8 um units, and Mub, one unit, sinks a third of that current from n2u.
  Mur sources the reference side's current into n2u, so n2u receives Ir - Iw/3. The excess flows
  into Mum, and Muk takes six times that from the well. Below the knee Mub holds n2u at vss.
- Lower clamp. The mirror image on an hv nMOS pair (Mlw, Mlr) on vlc, with the tail Mlt, about
  0.3 uA from bn. The well side drains from the hv pMOS diode Mlm, Mlb sources a third of that into
  p2l, and Mlr sinks the reference side's current from p2l. The deficit flows from Mlp, and Mlk
  pushes seven times that into the well through Mlx, as before. Above the knee Mlb holds p2l at
  vdd33.
- References. vhc is now a tap above vhi, at VDD + 0.214 (vdd33 - VDD): Rut (1064.5 um) from
  vdd33 to vhc, Rum (8.5 um) from vhc to vhi and Rub (281.4 um) from vhi to vdd. Rut and Rum keep
  the former 1073 um of Rut and Rub the former 281.4 um of Rum and Rub, so vhi, which the tie
  needs, does not move. vlc is 0.747 VDD from Rlt (341.0 um) and Rlb (1009.0 um), 0.3 uA from vdd.
  Both are resistor ratios.

Each threshold is a copy of its own pair's current, so the tail's value and errors cancel, and the
pairs run in weak inversion at 16 and 32 um2 a device. A current error e of Mup against Mub (or Mlm
against Mlb) then moves the knee by about n Vt e, and the knee sits where the reference side
carries a third of the well side's current, about n Vt ln 3 (40 to 45 mV) inside the reference.
A third rather than a half was meant to keep the slope at the knee low, and it lets the output
grow faster past the knee, which the upper clamp needs to hold 1.5 uA inside the window. Each
clamp has one node in its loop, n2u or p2l, besides the well. The threshold branches (uw, ld)
carry the tail at rest and stay fast.

The bias lines pb and pg are gone. The upper tail needs no precision, and the lower tail on bn is
on whenever the reference sink is, which is the only current that the lower clamp has to answer.
Devices removed: Mp3, Mpd, Mgp, Mgc, Mgn, Muq, Muz, Muzc, Mlmc, Mln, Mlnc and Mlz. Devices kept by
name and resized or changed in type: Rut, Rum, Rub, Rlt, Rlb, Mut, Muw, Mur, Mup, Mub, Mum, Muk,
Mlt, Mlw, Mlr, Mlm, Mlb, Mlp and Mlk. Mlx is unchanged. No device was added.

Figures from bench clamps (``signoff sim signoff/laota.toml clamps stb cm startup --corner
tt,slow_cold,fast_hot --schematic --samples 0 -j 2``, and ``signoff sim signoff/sweeps/crossings.toml
clamps --corner slow_cold_high,fast_hot_low,slow_cold_bcs,fast_hot_wcs --schematic --samples 0 -j 2``
for the crossings), schematic. The knee is where the clamp carries 1 nA with the well forced by a
source, and the full level where it carries 0.5 uA. The leakage is the largest current of each
clamp from 50 mV inside its knee to the end of the sweep. The wake-up time runs from the ramp
passing the full level until the clamp carries 0.5 uA. The levels are rows clamp_upper_level and
clamp_lower_level (the error amplifier alone at four times the replica current and at full sink).

.. list-table::
   :header-rows: 1

   * - corner
     - upper knee / full / level (V)
     - lower knee / full / level (V)
     - leakage upper / lower (nA)
     - wake-up upper, 1 / 0.2 V/us (ns)
     - wake-up lower, 1 / 0.2 V/us (ns)
   * - tt
     - +0.368 / +0.399 / +0.451
     - -0.255 / -0.284 / -0.284
     - 0.0001 / 0.0006
     - 56.4 / 41.2
     - 53.8 / 56.0
   * - slow_cold
     - +0.354 / +0.388 / +0.437
     - -0.244 / -0.274 / -0.273
     - under 0.0001
     - 63.4 / 48.8
     - 61.2 / 69.2
   * - fast_hot
     - +0.379 / +0.413 / +0.467
     - -0.260 / -0.293 / -0.294
     - 0.017 / 0.070
     - 47.4 / 33.1
     - 45.7 / 42.0
   * - slow_cold_high
     - +0.391 / +0.417 / +0.462
     - -0.274 / -0.302 / -0.302
     - under 0.0001
     - 64.8 / 51.4
     - 60.4 / 69.1
   * - fast_hot_low
     - +0.341 / +0.383 / +0.445
     - -0.230 / -0.264 / -0.265
     - 0.014 / 0.067
     - 46.2 / 32.4
     - 45.5 / 41.7
   * - slow_cold_bcs
     - +0.354 / +0.388 / +0.437
     - -0.244 / -0.274 / -0.273
     - under 0.0001
     - 54.6 / 34.7
     - 58.7 / 56.5
   * - fast_hot_wcs
     - +0.379 / +0.413 / +0.467
     - -0.260 / -0.293 / -0.294
     - 0.017 / 0.070
     - 56.3 / 45.0
     - 48.1 / 51.4

Every row of bench clamps holds at tt, slow_cold and fast_hot, and every knee holds at the four
crossings. The upper knee is +0.379 V at fast_hot, 26 mV further out than in the first round, and
its full level +0.413 V keeps 37 mV inside +0.45 V. The lower knee is -0.244 V at slow_cold, below
the -0.238 V that the well loop needs there at 0.4625 VDD, and the lower full level is -0.293 V at
fast_hot. At slow_cold_high (1.26 V) the lower full level is -0.302 V, 2 mV past -0.30 V, because
vlc is a ratio of VDD (see Open points of the clamps). The clamps now wake 33 to 69 ns after the
ramp passes the full level, against 2.4 to 34 ns in the first round, because n2u and p2l rest at a
rail and are charged by the excess alone.

The full-level rows clamp_upper_full and clamp_lower_full first stood at +0.43 V and -0.285 V,
while the start-up overshoot still ended on a clamp and the full level had to leave room for it.
With the overshoot held at its source (see Start-up of the well loop) the rows well_startup_peak,
well_startup_low, well_enable_off_peak and well_enable_off_low hold the transients 50 mV inside
the window directly, and the full-level rows now stand at the same 50 mV inside it, +0.45 V and
-0.30 V, the levels that the knees were to move out towards. Against the first limit the lower
full level at fast_hot (-0.294 V in the CI run of Design review, M1) would miss by 9 mV.

With the well forced in the band (VDD - 0.15 to + 0.25 V) the two clamps draw at most 0.07 nA, the
lower clamp's off current at fast_hot. Bench cm prints 0.0005 nA at tt (cm.clamp_na). At slow_cold
and fast_hot the well still sits on a clamp at two of the three points, as before, so row
clamp_current misses there (215.7 and 212.4 nA) until the common-mode shifter of the plan lands.
The pair-current row at fast_hot improves from 47.7% to 44.2% (cm.i_dev_pct), because the well at
0.4625 VDD now stops at +0.396 V instead of +0.372 V. At slow_cold it is 44.6% (45.0% before).

Mismatch, schematic: ``signoff sim signoff/laota.toml clamps --corner fast_hot,slow_cold
--schematic --samples 30 -j 2``. All 60 samples found their operating points and gave every
figure.

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot, 30 samples: mean / sigma / worst
     - slow_cold, 30 samples: mean / sigma / worst
   * - upper knee (V)
     - +0.379 / 3.7 mV / +0.373
     - +0.354 / 3.6 mV / +0.349
   * - upper full level (V)
     - +0.416 / 12.2 mV / +0.449
     - +0.394 / 17.9 mV / +0.447
   * - upper level at 1.5 uA, row clamp_upper_level (V)
     - +0.476 / 29.0 mV / +0.545
     - +0.448 / 38.9 mV / +0.558
   * - lower knee (V)
     - -0.259 / 2.4 mV / -0.255
     - -0.243 / 2.3 mV / -0.239
   * - lower full level (V)
     - -0.293 / 6.6 mV / -0.304
     - -0.273 / 7.7 mV / -0.286
   * - leakage upper / lower, worst (nA)
     - 0.024 / 0.084
     - under 0.0001

Both knees now spread by 2.3 to 3.7 mV sigma, against 12.5 to 36.1 mV in the first round. Three
sigma keeps the upper knee at least 43 mV beyond +0.30 V at slow_cold and the lower knee at least
48 mV beyond -0.20 V. The full levels and the 1.5 uA level spread more, because Mum, Muk, Mlp and
Mlk are small to keep n2u and p2l fast: in 6 of 30 samples at fast_hot and 2 of 30 at slow_cold
the upper clamp holds the error amplifier's push at four times the replica current above +0.5 V
(see Open points of the clamps). Over 30 samples of bench startup (``signoff sim
signoff/laota.toml startup --corner fast_hot,slow_cold --schematic --samples 30 -j 2``) the highest
start-up peak at fast_hot is +0.408 V (sample 4) and the lowest start-up low at slow_cold is
-0.282 V (sample 7), with settling from 3.33 to 3.53 us and from 2.67 to 2.81 us. Sample 5 at
slow_cold found no operating point (see Operating points at slow_cold).

The clamp's own loop was checked by hand on a deck of laota_bias and laota_ea from the cell
netlists (``ngspice -b``, schematic): the error amplifier at its nominal replica current, its
output joined to both clamps and to 150 fF, and a current source that pushes or sinks 0.1, 0.5 or
1.5 uA, each held 2 us and then reversed, so that the well runs from one clamp to the other. The
loop gain was taken from an AC run with the well forced at each clamp's level for that current and
closed through 150 fF beside the node's own capacitance (about 75 fF).

.. list-table::
   :header-rows: 1

   * - corner
     - loop phase margin, upper at 0.1 / 0.5 / 1.5 uA (deg)
     - loop phase margin, lower at 0.1 / 0.5 / 1.5 uA (deg)
     - crossover (MHz)
     - overshoot past the held level, 0.1 / 0.5 / 1.5 uA (mV)
   * - tt
     - 26.0 / 45.2 / 55.6
     - 21.8 / 46.3 / 66.6
     - 6.3 to 8.4
     - 40 / 124 / 262
   * - slow_cold
     - 30.3 / 48.4 / 58.8
     - 23.7 / 48.5 / 71.4
     - 5.0 to 7.9
     - 46 / 144 / 298
   * - fast_hot
     - 21.0 / 42.3 / 53.5
     - 19.8 / 44.0 / 63.3
     - 6.0 to 8.4
     - 31 / 102 / 219

These margins miss the specification's 45 degrees, and no row held them to it: bench stb then
broke the well loop only at ea_out, with both clamp outputs on ea_out, so the clamps' own loops
never crossed its break. Damped well clamps below gives the fault and its repair.

At every corner and current the well settles on the clamp with no sustained oscillation: with 0.1 uA
held 6 us the well stays within 0.01 mV from 3 us on. The overshoot is the wake-up delay at the
slew that the push gives 150 fF (up to 6.7 V/us at 1.5 uA), not ringing. In the first round the
same deck rang for about 1.2 us at 0.1 uA (phase margins of 9.3 to 18.5 degrees at tt).

Supply currents, schematic: startup.idd33_ua is 2.606 uA at tt (2.740 uA with the first round), so
the clamps take 0.59 uA from vdd33, and startup.idd_ua is 31.383 uA (31.618 uA). In power-down the
upper tail stays on, and powerdown gives 1.279 uA from vdd33 (1.73 uA) and 0.747 uA from vdd.
The other benches keep their rows at tt, slow_cold and fast_hot (``signoff sim signoff/laota.toml
enableoff vddramp fastramp sequencing irefabsent powerdown opstart --corner tt,slow_cold,fast_hot
--schematic --samples 0 -j 2``): the lowest well is -0.276 V (vddramp, enableoff and fastramp at slow_cold)
and the highest +0.401 V (vddramp, fast_hot). Bench stb keeps a well-loop crossing at slow_cold
and 0.4625 VDD, with 58.6 dB of loop gain and 83.2 degrees, and the worst well-loop margin is 80.7
degrees (80.3 degrees before). The start-up peak at fast_hot is +0.399 V and the start-up low at
slow_cold -0.276 V.

Crossings and mismatch samples with the drawn second round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` (extracted core with the drawn second round, before the enb change of Start-up
of the well loop, build/crossings) holds the function, THD, every margin, settling, idd, idd33,
the output common mode and every well extreme at the four crossings. The well-loop margin is
80.7 degrees at worst (fast_hot_low), and slow_cold_bcs now has a well-loop crossing at 0.4625 VDD
with 81.9 degrees, where the referenced clamps left none: the lower clamp's level no longer
follows the resistor corner, and the well at 0.5375 VDD sits at -0.257 V at both slow_cold and
slow_cold_bcs. The start-up peak is +0.404 V (fast_hot_wcs) and the low -0.286 V (slow_cold_bcs).
The pair-current row misses at slow_cold_bcs (44.5%) and fast_hot_wcs (44.3%), as at slow_cold
and fast_hot, and row clamp_current misses at all four: 215.5 and 212.8 nA there, 19.7 nA at
slow_cold_high (the lower clamp at 0.5375 VDD) and 7.3 nA at fast_hot_low (the upper clamp at
0.4625 VDD). The pair current at slow_cold_high is 3.83% from nominal.

Bench stb over 30 mismatch samples at slow_cold (``signoff sim signoff/laota.toml stb --corner
slow_cold --schematic --samples 30 -j 2 --out build/runs/stb30_s``) fails. In samples 15, 23 and
25 the pair needs its well below the lower clamp's knee at every point, so the well sits on the
clamp at -0.245 V with a well-loop gain of -25 to -28 dB at 0.4625 VDD, and no point has a
crossing. Samples 9 and 24 find no operating point (see Operating points at slow_cold). The other
25 samples cross at 0.4625 VDD with at least 66.4 degrees. The lower knee, -0.244 V with 2.3 mV
sigma, lies only 6 mV below the -0.238 V that the nominal well loop needs there, so the row
stb_sample_slow_cold stays pending until the common-mode shifter moves the needed well inside the
band.

Bench cm over 30 mismatch samples at fast_hot (``signoff sim signoff/laota.toml cm --corner
fast_hot --samples 30 -j 4 --out build/runs/cm30_fh``, extracted core) gives every figure. At
0.5375 VDD, the one point where the well settles inside the band (+0.225 to +0.317 V), the upper
clamp sinks 0.007 to 0.016 nA and the lower clamp 0.026 to 0.035 nA; the follower of the
referenced clamps drew 21 to 28 nA there (Design review, M2). At the other two points the well
sits on the upper clamp (+0.376 to +0.401 V), which then sinks 41 to 243 nA, and the pair current
is 43.3 to 46.2% from nominal.

Operating points at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench clamps holds three circuits: the amplifier, the error amplifier alone (xea2) and the error
amplifier with its output forced (xeaf). With the first round at slow_cold, each of them found its
operating point alone, and so did the amplifier with xea2, but the amplifier with xeaf did not:
gmin and source stepping failed, and the transient fallback stopped at the pair's well junction.
A fixed gate voltage on the lower tail or a 1 GOhm resistor on n1l did not change that, nor, on the
second round with the pb line, a 1 TOhm shunt on every node or a forced well 0.1 V above or below
vdd. No node without a DC path was found, and no second state: the
failure is in Newton's method on the joined matrix, so the bench was left as it is. With the
second round every corner, every crossing and all 60 mismatch samples of bench clamps converge.

The second round first kept Mp3 and Mpd as a bias line pb for the lower tail, present in every
state. With it, bench clamps again found no operating point at slow_cold, slow_cold_high and
slow_cold_bcs, in the same way. With the tail on bn, the lower pair's nodes (lt, ld, p2l) are held
only by off currents while the bias is down, and one of 30 mismatch samples of bench startup at
slow_cold (sample 5) found no operating point from power-down, again stopping at the pair's well
junction. The same deck with the pb tail converged. The other 59 samples and every nominal corner
converge, so the bn tail was kept.

Second-round attempts
~~~~~~~~~~~~~~~~~~~~~

Hand runs of a deck of laota_bias and laota_ea from the cell netlists with the clamp sections
edited (``ngspice -b``, schematic). Sigma figures are from 16 samples with the kit's mismatch
sections, or from the sum of each device's threshold sensitivity times its own sigma, which agreed
with the samples within 2 mV.

.. list-table::
   :header-rows: 1

   * - what was tried
     - result
   * - the first round's form with wide weak-inversion pairs (8/4 um) and 2.4 um2 first mirrors
     - knee sigma 5.5 (upper) and 9.9 mV (lower) at fast_hot, but the loop oscillated by about
       200 mV peak to peak at 0.1 and 0.5 uA at tt and fast_hot (phase margins -16 to -19
       degrees): the first mirror node of eight units fell to about 2.5 MHz
   * - the same with 10 and 30 fF from the well to n2u and p2l, to bypass the slow node
     - 270 to 350 mV peak to peak; the capacitor's path cancels the mirror's near the crossover
   * - a threshold at a quarter of the tail behind a mirror of three (two nodes a clamp)
     - upper knee sigma 5.3 to 8.0 mV, phase margin 13 to 22 degrees at 0.1 uA, and a lower
       clamp that took 55 to 67 mV from 1 nA to 0.5 uA
   * - a lower clamp on vdd alone, its output an lv pMOS from vdd with its n-well on the well
     - the output conducted from the well into vdd once the well rose a threshold above its gate,
       12 uA at +0.55 V
   * - a lower tail from pb (Mp3 and Mpd kept)
     - no operating point in bench clamps at slow_cold and at the two slow crossings
   * - Mum and Muk at 0.5/1 um with a ratio of eight
     - upper level sigma at 1.5 uA 18 mV instead of 33 mV, but a phase margin of 14 degrees at
       0.1 uA; not taken

First round
~~~~~~~~~~~

The first round's circuit and figures, kept for reference.

- Upper clamp. An hv nMOS pair compares the well (Muw) with vhc (Mur) on a tail of three bias
  units. The diode Mup carries the well side's current and Muq copies it eight times into n2u,
  against a threshold sink Mub of eight times half the tail. Only the excess reaches the diode
  Mum, and Muk pulls three times that from the well. Below the knee n2u rests at vss and Muk
  draws nothing.
- Lower clamp. The mirror image: an hv pMOS pair (Mlw, Mlr) on vlc, the diode Mlm with its
  wide-swing cascode Mlmc, eight times that through Mln and Mlnc against the threshold source Mlb,
  and three times the excess from the diode Mlp into the well through Mlk. Mlx feeds Mlk's source
  and n-well (sk) from vdd33 and turns off while vdd33 is below vdd, so the well cannot reach a
  dead rail through Mlk's drain junction.
- References. vhc is a tap (Rum, Rub) of the divider that makes vhi, at VDD + 0.18 (vdd33 - VDD).
  Rum and Rub keep the former Rub's length, so vhi, which the low-voltage tie needs, does not move.
  vlc is 0.79 VDD from Rlt and Rlb, 0.3 uA from vdd. Both are resistor ratios, so neither follows
  the resistor corner.
- Bias. Mp3 and Mpd set 74 nA units from vdd33 in every state, as before, and Mgn, Mgc and Mgp
  copy them onto a pMOS line. Muz and Mlz keep a quarter unit in Mup and Mlm, so that neither
  first node floats while its pair side is off. Mub and Mlb carry those quarter units too.

The first mirror of each clamp is always live, and the threshold sits behind a gain of eight, so
the node that rests at a rail (n2u, p2l) is driven by eight times the excess. The pairs are narrow
and long, so they stay linear over about 0.2 V: a sharper pair made the clamp's own loop ring (see
below). Every hv gate sees at most about 2.2 V.

Figures from bench clamps (``signoff sim signoff/laota.toml clamps --corner C --schematic --samples
0``, and ``signoff sim signoff/sweeps/crossings.toml clamps --corner C --schematic --samples 0``
for the crossings), schematic. The knee is where the clamp carries 1 nA with the well forced by a
source, and the full level where it carries 0.5 uA. The leakage is the largest current of each
clamp from 50 mV inside its knee to the end of the sweep (VDD - 0.45 V and VDD + 0.55 V). The
wake-up time runs from the ramp passing the full level until the clamp carries 0.5 uA.

.. list-table::
   :header-rows: 1

   * - corner
     - upper knee / full (V)
     - lower knee / full (V)
     - leakage upper / lower (nA)
     - wake-up upper, 1 / 0.2 V/us (ns)
     - wake-up lower, 1 / 0.2 V/us (ns)
   * - tt
     - +0.343 / +0.370
     - -0.253 / -0.283
     - 0.0002 / 0.0002
     - 26.7 / 12.8
     - 30.5 / 8.5
   * - slow_cold (hand run)
     - +0.329 / +0.357
     - -0.240 / -0.272
     - under 0.0001
     - 29.1 / 11.6
     - 33.6 / 6.0
   * - fast_hot
     - +0.353 / +0.384
     - -0.263 / -0.294
     - 0.024 / 0.014
     - 24.3 / 14.5
     - 27.8 / 12.2
   * - slow_cold_high (hand run)
     - +0.361 / +0.385
     - -0.264 / -0.291
     - under 0.0001
     - 27.2 / 12.2
     - 32.8 / 8.6
   * - fast_hot_low
     - +0.322 / +0.357
     - -0.240 / -0.277
     - 0.018 / 0.011
     - 26.3 / 14.8
     - 28.0 / 10.8
   * - slow_cold_bcs (hand run)
     - +0.329 / +0.357
     - -0.240 / -0.272
     - under 0.0001
     - 28.7 / 10.9
     - 31.4 / 2.4
   * - fast_hot_wcs
     - +0.353 / +0.384
     - -0.263 / -0.294
     - 0.024 / 0.014
     - 24.8 / 15.2
     - 30.2 / 15.9

At every corner and crossing the upper knee lies at least 22 mV beyond +0.30 V and the lower knee
at least 40 mV beyond -0.20 V, and inside the band the clamps draw at most 0.024 nA. Both full levels stay inside their limits except the lower one at
1.26 V (fast_hot, fast_hot_wcs, slow_cold_high), which is up to 9 mV below -0.285 V (see Open
below). At 1 V/us the clamps reach 0.5 uA 24 to 34 mV past their full levels, and at 0.2 V/us
within 3.2 mV. The rows clamp_lower_level and clamp_upper_level (the error amplifier alone at full
sink and at four times the replica current) give -0.283 and +0.412 V at tt and -0.295 and
+0.428 V at fast_hot.

At slow_cold, slow_cold_high and slow_cold_bcs bench clamps finds no operating point (see below),
so that column comes from a hand run of the deck that signoff sim writes, with the amplifier and
its common-mode sweep removed (``ngspice -b``, schematic). The levels at slow_cold and
slow_cold_bcs agree within 1 mV, so the lower level no longer follows the resistor corner.

Mismatch, schematic: ``signoff sim signoff/laota.toml clamps --corner fast_hot,slow_cold
--schematic --samples 30 -j 2``. All 30 samples at fast_hot give every figure. At slow_cold the
first ten samples found no operating point (see Open), and the run was stopped there. Those ten
were rerun by hand with the amplifier and its sweep removed, as for the nominal column above.

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot, 30 samples: mean / sigma / worst
     - slow_cold, 10 samples (hand run): mean / sigma / worst
   * - upper knee (V)
     - +0.347 / 17.1 mV / +0.297
     - +0.326 / 12.5 mV / +0.306
   * - upper full level (V)
     - +0.378 / 17.8 mV / +0.412
     - +0.358 / 19.4 mV / +0.388
   * - lower knee (V)
     - -0.274 / 33.0 mV / -0.208
     - -0.245 / 36.1 mV / -0.190
   * - lower full level (V)
     - -0.307 / 37.3 mV / -0.399
     - -0.281 / 44.6 mV / -0.373
   * - leakage upper / lower, worst (nA)
     - 0.030 / 0.019
     - 0.0007 / under 0.0001

The spread is far beyond the margins. Three sigma of the lower knee is about 100 mV, where the
band and the full-level limit leave 85 mV for the knee, the reference's supply spread and the
whole transition. The pairs run in strong inversion, so a current error of the first mirrors or
of the threshold against the tail turns into a large offset, and Mlm, Mup and the short bias units
are small. Larger devices slow the first nodes and the bias lines, which is what the failures
below were about, so the next attempt has to cut the spread without those costs.

Supply currents, schematic (``signoff sim signoff/laota.toml startup powerdown --corner tt
--schematic --samples 0``): startup.idd33_ua 2.740 uA against 2.013 uA with the referenced clamps,
so the clamps add 0.73 uA from vdd33, and startup.idd_ua 31.61 uA against 31.69 uA. In power-down
the bias and the upper tail stay on, and powerdown gives 1.73 uA from vdd33 (1.00 uA before) and
0.98 uA from vdd (0.53 uA).

With the start-up overshoot still there, the start-up peak at fast_hot is +0.414 V (bench startup,
schematic), 30 mV over the upper clamp's full level, and the falling-enable peak +0.412 V (bench
enableoff). The start-up low at slow_cold is -0.307 V, 35 mV under the lower full level of the
hand run. Both stay inside the window. The other well rows hold at tt, slow_cold and fast_hot
(``signoff sim signoff/laota.toml enableoff vddramp fastramp sequencing irefabsent powerdown
--corner tt,slow_cold,fast_hot --schematic --samples 0``), with the lowest well at -0.297 V
(sequencing, slow_cold) and the highest at +0.414 V.

Failures met in the first round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures marked hand run come from a deck of the clamps and their bias alone, with the well forced
or pushed by a source (``ngspice -b``, schematic).

- Threshold at the first node. The first form put the threshold sink beside the first diode, as
  the referenced upper clamp did. That node rests at a rail and is charged only by the excess,
  which grows from zero with the ramp, so at 1 V/us the clamp reached 0.5 uA 91 to 133 ns after
  the ramp passed its full level, 100 mV beyond it (hand run). A second version with the threshold
  after the first mirror, as now, needed 40 to 55 ns.
- The clamp's own loop rang. With the pairs in weak inversion and a total gain of 40, the loop
  from the well through the clamp crossed near 47 MHz by estimate, above both internal poles, and with 150 fF
  on the well and 0.5 uA of push the upper clamp oscillated by 0.28 V peak to peak (hand run). The
  pairs are now narrow and long, and the output mirrors give three instead of ten. A lower pair
  twice as wide as now rang again by 0.15 V.
- A second DC state. Mlx first sat between Mlk and the well with its gate on blk, like Mblk. Below
  about VDD - 0.47 V its gate drive fell under the hv threshold at slow_cold, and an operating
  point of the error amplifier alone (bench clamps' second instance, hand run) settled there with
  the lower clamp cut off. Mlx now sits on the vdd33 side, where its gate sees vdd33 - VDD.
- Mirror offsets from drain voltage. With the first mirrors at L = 0.45 um, Muq's drain far from
  its diode's put the upper knee 69 mV below vhc, and the lower knee spread over 63 mV between
  corners (hand run). L = 1 um, the wide-swing cascode on Mlm and the cascode Mlnc hold each knee
  at a fixed distance from its reference, so that it moves only with the reference.
- Slow bias lines. With L = 8 to 16 um units, pb and pg each carried several hundred femtofarads
  of gates. When vdd33
  ramped up (bench sequencing), the tie let go before pg had moved, the lower clamp had no tail
  for 3 us, and the well fell to -0.388 V at slow_cold. The units are now a quarter of that area,
  and the well stays at -0.297 V.

Open points of the clamps
~~~~~~~~~~~~~~~~~~~~~~~~~

- Lower full level at 1.26 V. vlc is a ratio of VDD, so the lower knee moves out by 16 mV from
  slow_cold to fast_hot, where the well loop does not need it, and the full level is -0.302 V at
  slow_cold_high, 2 mV past -0.30 V (the crossings are outside CI). A reference that falls with
  the pMOS threshold as well as with VDD would leave more room, and the band's own shifter removes
  the conflict.
- Level spread at 1.5 uA. Mum, Muk, Mlp and Mlk are small to keep n2u and p2l fast, so the upper
  level at four times the replica current spreads by 29 to 39 mV sigma and passes +0.5 V in 6 of
  30 samples at fast_hot. Larger output devices halve the spread but lower the loop's margin at
  0.1 uA to 14 degrees (Second-round attempts).
- Wake-up. n2u and p2l rest at a rail, so the clamps answer 32 to 69 ns after the ramp passes the
  full level. At the 0.3 V/us of a start-up that is 10 to 20 mV past the full level.
- Operating points. One of 30 mismatch samples of bench startup at slow_cold finds no operating
  point from power-down (see Operating points at slow_cold).
- Row clamp_current misses at slow_cold and fast_hot, where the well sits on a clamp at two of
  the three points, until the common-mode shifter lands.
- The drawn laota_ea now holds the damped clamps (see Drawn error amplifier). laota_core_wells
  keeps its sizes, because the ea_out wells did not change. The clamps wake 16 to 31 ns later on
  the extracted core than on the schematic, from the wiring of n2u and p2l.

Earlier open points of the first round, for reference:

- Operating points at slow_cold. Benches stb, cm and clamps stop at slow_cold with "Transient op
  failed", each at its first operating point with the well on the lower clamp; cm did so already
  with the referenced clamps. Newton's method fails, and ngspice's fallback transient stops at the
  pair's well junction. The outcome turns on small details: a 1 GOhm resistor on almost any node
  of the clamps, or dropping one cascode, makes one of those operating points converge and another
  fail. Bench startup converged with the present schematic, but not with a netlist that differed
  only in Mlx's gate and in copies instead of fingers. The keepers on the first diodes made bench
  stb converge once. The bias
  cell's disabled DC state (Design review, G2) is the likely root, because Newton's method from
  zero has to find the enabled state first.
- Lower reference against the well loop at slow_cold. At slow_cold and 0.47 VDD the well loop
  needs the well at -0.238 V, so the lower knee must lie below that or bench stb finds no point
  with a crossing. With vlc at 0.79 VDD, bench stb at slow_cold on a netlist of this circuit
  (before Mlx moved to vdd) gave 58.2 dB of well-loop gain at 0.47 VDD with the well at -0.238 V.
  A ratio of VDD spreads by 24 mV between 1.14 and 1.26 V, and the clamp needs
  about 30 mV from 1 nA to 0.5 uA, so with the knee at -0.240 V at slow_cold the full level is
  -0.294 V at fast_hot, 9 mV below -0.285 V (row clamp_lower_full, pending). With vlc at 0.81 VDD
  the full level holds at every corner (-0.267 V at fast_hot), but the lower knee at slow_cold
  is -0.216 V and bench stb has no crossing there. A reference that falls with the pMOS threshold
  as well as with VDD would fit both, and the band's own shifter removes the conflict.

Damped well clamps
------------------

The well node carries three loops: the error amplifier's and each clamp's. Where the pair needs
its well beyond a knee, the clamp holds the well, and its own loop, closed on the well, is what
must be stable there. Both clamps keep their gate-sensed form and their references. Three
changes make their loops stable:

- Rdamp (about 250 kOhm, ten segments of the array's rhigh) and Cdamp (4.0 pF of cmim) run from
  the well to vdd. Below about 160 kHz Cdamp adds to the well, so the error amplifier's loop now
  crosses at 23 to 29 kHz. Near the clamps' crossovers (0.7 to 3 MHz) Rdamp gives the well a real
  part, which returns the phase that the mirror poles take.
- The output mirrors are three (Muk) and four (Mlk) instead of six and seven, on tails of twice
  the current (Mut six 0.15/40 um units, Mlt 0.6/8 um). For the same pull, n2u and p2l carry
  twice the current, so their poles sit twice as high.
- The lower threshold is a sixth of the well side's current (Mlm six units, Mlb one), which halves
  the lower clamp's slope past its knee. vlc moves to 0.735 VDD (Rlt 43 and Rlb 119 segments)
  to keep the lower full level inside its row at fast_hot.

Cause
~~~~~

Past its knee each clamp's output is its output mirror's ratio times the reference side's current
less its threshold, a share of the tail. Its slope there is set by that threshold current through
the pair, whatever current the clamp itself carries: 9.4 uS for the upper and 18.0 uS for the
lower clamp at 10 nA at tt in the second round (a hand run of the error amplifier alone with its
well forced, schematic). The pole of its gain node (n2u, p2l) follows the clamp's own current and
is lowest just past the knee. Against the error amplifier's transconductance on the well (about
0.8 uS) the clamp's loop had 20 to 28 dB of gain, so it was a loop of two low poles whose second pole swept through the
crossover as the clamp took over. Its margin was least where the clamp had just taken over.

The error amplifier's own margin stayed above 80 degrees, and bench stb saw only that loop. The
hand check of the second round (Gate-sensed well clamps) found 19.8 to 30.3 degrees at 0.1 uA and
was not held to the 45 degree row.

Before the repair
~~~~~~~~~~~~~~~~~

Bench stb now breaks the well loop at three places: at ea_out with both clamp outputs on ea_out,
as before, and between each clamp's output and ea_out, with ea_out joined to the well. Its seven
points run from 0.4625 to 0.5375 VDD at the input pins, and the well's margin is the worst of the
three loops where each crosses unity. On the second round's drawn core (commit 2e714fb, the new
bench on the old laota_ea; ``signoff sim signoff/laota.toml stb --corner C`` and ``signoff sim
signoff/sweeps/crossings.toml stb --corner C``, extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - well margin (deg)
     - loop
   * - tt
     - 81.9
     - error amplifier
   * - slow_cold
     - 17.5
     - lower clamp
   * - fast_hot
     - 21.5
     - upper clamp
   * - tt_low_cold (tt, 1.14 V, 0 C)
     - 14.0
     - lower clamp
   * - slow_cold_high
     - 14.7
     - lower clamp
   * - fast_hot_low
     - 32.0
     - upper clamp
   * - slow_cold_bcs
     - 15.8
     - lower clamp
   * - fast_hot_wcs
     - 22.8
     - upper clamp

Bench ring puts 10 fC into the well in 0.1 us at 1 us and takes it out at 10 us, at 0.4625, 0.50
and 0.5375 VDD, and takes the largest swing between the well's turns over the last 4 us of each
9 us watch, as a share of its peak. A 0.5 us pulse was tried first and found nothing, because it
has no content near 2 MHz, where the clamps cross. On the same old core over 30 samples at
fast_hot (``signoff sim signoff/laota.toml ring --corner fast_hot --samples 30``) sample 28
rings on at 0.50 VDD, 25 turns in 4 us (about 3 MHz) and a swing of 29.1% of its 14.7 mV peak,
and sample 20 by 4.3%. The other 28 samples and points show no turn.

Attempts
~~~~~~~~

Hand runs of the deck that signoff sim writes for bench stb, with laota_ea from its schematic
plus the 304 fF that the second round's extraction put between its named nets (this gave 16.6
degrees at tt_low_cold and 0.525 VDD, against 14.0 on the extracted core). To reach every
current, each clamp was held at its end of the range (0.5375 VDD for the lower, 0.4625 VDD for
the upper) and a DC current into the well set the clamp's own current to 0.3, 1, 2, 4, 8, 16, 30,
60, 120 and 250 nA in turn. The sweep covers tt, ss and ff at 1.14 and 1.26 V, 0 and 70 C, with
typical, wcs and bcs passives, 36 combinations a clamp. The damping network is an ideal resistor
and capacitor in the second and fourth attempts and the kit's rhigh and cmim in the others.

.. list-table::
   :header-rows: 1

   * - what was tried
     - result
   * - a smaller threshold alone: wide pairs in weak inversion, Mub and Mlb 0.15 um wide and 32 to
       36 um long
     - lower clamp 52 to 53 degrees at its onset, upper clamp 22 degrees at ff, 1.26 V, 0 C; the
       lower clamp's span from knee to full level grew to 87 mV at fast_hot, which leaves 13 mV
       of the two rows' 100 mV for the corners; the 0.15 um devices gave ratios from 1/23 to 1/28
       over the corners where 1/60 was drawn
   * - an ideal 100 to 300 kOhm and 1 to 6 pF from the well to vdd on the second round's clamps
     - onset improves with the product of the two, margins at 30 to 100 nA fall as the resistor
       grows; 150 kOhm and 6 pF gave 58 degrees at worst over five corners, but the pair current
       settled 17.5 us after a 1 us power-on at fast_hot, against a 20 us row
   * - the kit's 200 kOhm and 4 pF alone on the second round's clamps
     - 45.4 degrees at worst (upper clamp, ff, 1.26 V, 0 C, wcs, at 60 to 120 nA) and 46.8 for
       the lower clamp (ff, 1.14 V, 0 C, wcs); 175 kOhm and 5 pF gave 48.5
   * - a smaller threshold with wide pairs, 200 kOhm and 3 pF, and the upper tail from bn through
       a pMOS mirror, so that it does not follow process
     - 65 degrees at worst over five corners, but bench startup at slow_cold found no operating
       point
   * - 250 kOhm and 4 pF with output mirrors of three and four on tails of twice the current
     - 51.4 degrees at worst (lower clamp, ss, 1.26 V, 0 C, wcs, at 30 nA)
   * - the same with the lower threshold at a sixth (the design)
     - 60.7 degrees at worst (upper clamp, ff, 1.26 V, 0 C, wcs), schematic with the old wiring;
       56.4 degrees at the same point with laota_ea as now drawn and extracted, and 58.2 to 119
       over the other 71

Results
~~~~~~~

Figures from ``signoff sim signoff/laota.toml sine ac stb cm startup powerdown sequencing
irefabsent enableoff vddramp opstart fastramp clamps ring model --corner tt,slow_cold,fast_hot
--samples 0`` on commit f16fa4f (build/runs/ext_all, extracted core), and from ``signoff run
signoff/laota_core.toml`` on the same commit for the core alone. ``bash .ci/run`` in a fresh
clone of commit 4ee311c gave the same figures in both configurations.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - well margin, bench stb (deg)
     - 97.5 (error amplifier)
     - 65.7 (lower clamp, 0.475 VDD, 2.2 MHz)
     - 90.1 (upper clamp, 0.50 VDD, 2.6 MHz)
   * - well margin, core alone (deg)
     - 97.0
     - 69.9
     - 89.3
   * - error amplifier's crossover, 0.50 VDD (kHz)
     - 25.8
     - none, the lower clamp holds the well
     - none, the upper clamp holds the well
   * - upper knee / full level / level at four times the replica current (V)
     - +0.343 / +0.385 / +0.459
     - +0.332 / +0.377 / +0.448
     - +0.352 / +0.396 / +0.473
   * - lower knee / full level / level at full sink (V)
     - -0.234 / -0.276 / -0.277
     - -0.222 / -0.265 / -0.264
     - -0.240 / -0.287 / -0.289
   * - largest leakage from 50 mV inside the knees, upper / lower (nA)
     - 0.0001 / 0.0004
     - under 0.0001
     - 0.013 / 0.040
   * - pair current within 10% after enable (us)
     - 1.29
     - 5.42
     - 7.08
   * - start-up peak and low of the well (V)
     - +0.003 / -0.003
     - +0.002 / -0.234
     - +0.362 / -0.002
   * - current from vdd33 (uA)
     - 3.33
     - 2.80
     - 3.93

Every row of the run that held before still holds. Against the CI run on commit a80d79e:

- The tails take 0.73 uA more from vdd33 (3.33 against 2.60 uA at tt, limit 4 uA).
- The pair current settles in 5.4 and 7.1 us at slow_cold and fast_hot (2.8 and 3.5 us before),
  and 13.5 us after every supply ramps in 1 us at fast_hot (9.9 us before), because the error
  amplifier now drives Cdamp too. The rows allow 20 us.
- The start-up peak falls from +0.404 to +0.362 V and the low from -0.284 to -0.234 V, because
  Cdamp slows the well.
- The knees move in: the upper one by 20 to 27 mV and the lower one by 20 mV. At slow_cold and
  fast_hot the well then sits on a clamp a little nearer VDD, and the pair current misses by
  46.3% and 47.5% (44.5% and 44.4% before), with 224 and 229 nA in the clamp. Both rows stay
  pending until the common-mode shifter lands.
- The plan's shifter was to stay under a third of a 220 to 260 kHz well loop. That loop now
  crosses at 23 to 29 kHz, so the shifter's budget in the plan's well mid-ranging has to be
  worked again before it is built.

``make crossings`` (extracted core, build/crossings) gives the well's margin at 68.3 degrees at
tt_low_cold, 60.7 at slow_cold_high, 94.4 at fast_hot_low, 80.9 at slow_cold_bcs and 73.2 at
fast_hot_wcs, and every other row that held at the crossings still holds there. The pair current
at the crossings inside the window moves with the knees: 15.7% at tt_low_cold (12.9% on the second
round, which missed there too), 7.0% at slow_cold_high (3.8%) and 4.9% at fast_hot_low (2.4%).

Mismatch, extracted core. Bench ring over 30 samples at slow_cold and fast_hot (``signoff sim
signoff/laota.toml ring --corner slow_cold,fast_hot --samples 30``, build/runs/ring30) finds no
turn of the well in any sample or point, row well_ring_mismatch 0%. Sample 1 at slow_cold
reaches one of its operating points only through ngspice's transient fallback, and comes up
enabled with the well on the lower clamp. Bench stb over the same samples (``signoff sim
signoff/laota.toml stb --corner slow_cold,fast_hot --samples 30``, build/runs/stb30):

- fast_hot: every sample runs. The well's margin is 37.4 degrees at worst (sample 29, the upper
  clamp at 0.4875 VDD with 33 dB of loop gain, crossing at 5.4 MHz), and 12 of 210 points lie
  under 45 degrees, in samples 7, 23, 24 and 29, each where the upper clamp carries most current.
- slow_cold: samples 4, 12, 19 and 21 find no operating point (transient fallback stopped,
  timestep too small); the other 26 cross with 46.0 degrees at worst (sample 24, 0.475 VDD).

Open
----

- The pair-current row misses at slow_cold (46.3%) and fast_hot (47.5%) with the extracted core
  and the input range at the pins (build/runs/ext_all, see Damped well clamps), after three
  recorded attempts with the five blocks (best 38.4% at fast_hot and 36.3% at slow_cold,
  schematic, with the gates from 0.47 to 0.53 VDD). The pair needs its well from -0.54 to +0.78 V
  there and the clamps hold it from -0.242 to +0.374 V. The common-mode shifter of the plan's well
  mid-ranging is the next block; row clamp_current (224.1 and 228.7 nA at slow_cold and fast_hot)
  and the slow_cold stb samples wait on it too.
- The well loop now crosses at 23 to 29 kHz where the error amplifier holds the well, because it
  drives Cdamp too. The plan kept the shifter under a third of a 220 to 260 kHz crossover, so its
  budget has to be worked again before it is built.
- In mismatch the upper clamp's loop keeps 37.4 degrees at worst at fast_hot, where it carries
  most current (Damped well clamps). No sample rings on.
- Start-up. The start-up and falling-enable peaks at fast_hot are +0.362 V on the extracted core
  (build/runs/ext_all), 88 mV inside the +0.45 V row, and the lowest start-up well is -0.234 V at
  slow_cold. The falling-enable edge still takes the well about 17 mV below its settled level at
  tt before the ties conduct.
- With every supply ramping in 1 us the lowest well is -0.234 V at slow_cold and the pair current
  settles in 13.5 us at fast_hot (bench fastramp, extracted core, build/runs/ext_all), against a
  20 us row.
- Operating points. Samples 4, 12, 19 and 21 of bench stb at slow_cold find no operating point
  (extracted core, 30 samples), and sample 1 of bench ring at slow_cold reaches one through
  ngspice's transient fallback. Sample 5 of bench startup at slow_cold found none on the second
  round's schematic. Every nominal corner and crossing converges.
- The clamps' open points (level spread at 1.5 uA, the lower full level at slow_cold_high,
  wake-up on the extracted core) are listed in Open points of the clamps.
- The upper clamp's pair stands in an n-well on its tail node ut, whose junction (about 27 fF at
  0 V) the extraction leaves out and laota_core_wells does not carry, because ut is inside
  laota_ea; its effect on the clamp's wake-up has not been run.
- The stretch noise row is out of reach (see Input noise attempt).
- The error amplifier's nMOS band is mostly empty below its hanging columns, and its resistor
  array sets the cell's height.
