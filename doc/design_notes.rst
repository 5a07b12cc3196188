Design notes
============

These notes keep what the first cut taught us. Figures are from the schematic netlists and from
``signoff run signoff/laota.toml`` on 2026-12-25 unless a note names another run.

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
from a source and finds the well voltage that gives 4 uA per device at pair gate common modes of
0.47, 0.50 and 0.53 VDD. Wells are given from VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.47 VDD
     - 0.50 VDD
     - 0.53 VDD
     - held by the loop (0.47 / 0.50 / 0.53)
     - pair current deviation
   * - tt
     - +0.338 V
     - +0.130 V
     - -0.060 V
     - +0.313 / +0.125 / -0.064 V
     - 3.1%
   * - slow_cold
     - -0.138 V
     - -0.301 V
     - -0.447 V
     - -0.141 / -0.253 / -0.299 V
     - 26.1%
   * - fast_hot
     - +0.949 V
     - +0.691 V
     - +0.452 V
     - +0.419 / +0.374 / +0.315 V
     - 66.3%

At tt the loop holds the well within 25 mV of what is needed. At slow_cold the upper half of the
common-mode range needs the well below -0.35 V, and the lower clamp stops it near -0.30 V. At
fast_hot the whole range needs more than the window allows, up to 0.45 V beyond its top, and the
upper clamp holds it near +0.42 V. The row stays pending at those two corners. The common-mode
range alone spans 0.40 V of well at tt, 0.31 V at slow_cold and 0.50 V at fast_hot, so any fix has
to shift the nominal well per corner (for example from the replica's reference) rather than widen
the loop's range.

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
   output common-mode loop read a meaningless margin at VDD/2. Bench stb now measures all three
   loops with the well brought to mid-window.

Offset sigma above its limit
   The first cut gave 3.29 mV sigma at the inputs over 30 samples at tt with pair units of
   0.8 um by 2 um (6.4 um^2 a side) and loads of 2 um by 4 um. The load's gm is close to the
   pair's, so both count alike. Attempt 1 doubled the gate area of both at the same W/L (pair
   units 1.12 um by 2.8 um, 12.5 um^2 a side; loads 2.8 um by 5.6 um) and gave 2.01 mV.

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

Figures from the schematic, ``signoff sim signoff/laota.toml clamps --corner C --samples 0 -j 1``.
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

Operating point of bench stb at slow_cold
-----------------------------------------

Bench stb searches the input common mode with a fresh ``op`` at each step. With the new cell some
of those operating points at slow_cold settle with en_i, en33 and bn at 0 V and the outputs near
vss, so the search does not find the well at VDD + 0.075 V and the bench fails there. The same
deck with the input fixed at the first cut's shift (VDD/2 - 0.09 V, well at +0.073 V) gives
pm_well 61.9 degrees and pm_cm 56.8 degrees at slow_cold. The bench's search needs a start that
cannot land in the disabled state, for example a sweep from VDD/2 in place of separate operating
points.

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

Pair-current row, second attempt
--------------------------------

Bench cm, from the schematic, ``signoff sim signoff/laota.toml cm --corner C --samples 0 -j 1``,
before and after the referenced clamps.

.. list-table::
   :header-rows: 1

   * - corner
     - i_dev_pct
     - well_lo_v / well_hi_v
     - i_cm at 0.47 / 0.50 / 0.53 VDD
   * - tt, before
     - 3.1%
     - -0.064 / +0.313 V
     - 4.126 / 4.027 / 4.025 uA
   * - tt, after
     - 4.5%
     - -0.063 / +0.303 V
     - 4.182 / 4.027 / 4.021 uA
   * - slow_cold, before
     - 26.1%
     - -0.299 / -0.141 V
     - 4.018 / 3.667 / 2.954 uA
   * - slow_cold, after
     - 26.8%
     - -0.294 / -0.141 V
     - 4.020 / 3.722 / 2.926 uA
   * - fast_hot, before
     - 66.3%
     - +0.315 / +0.419 V
     - 6.650 / 5.589 / 4.694 uA
   * - fast_hot, after
     - 65.9%
     - +0.365 / +0.422 V
     - 6.634 / 5.350 / 4.429 uA

The row stays unmet at slow_cold and fast_hot, as expected. The clamps now hold at every corner and
in every bench, but the pair gains nothing, and at tt and slow_cold it loses a little. At fast_hot the start-up overshoot holds the
upper knee near VDD + 0.42 V. At slow_cold the lower clamp is a plain follower, and at 0.53 VDD the
error amplifier pulls only about 0.13 uA, against the 0.5 uA that sets the clamp's floor, so the
well stops 40 mV above the floor (-0.29 V against -0.33 V). A threshold mirror on the lower clamp
would remove most of that. It does not fit under vdd, because the well sits only 0.35 V below it,
so its mirror has to be on vdd33 with a blocking device for vdd33 absent. A faster upper clamp, or
a slew limit on the error amplifier's push that leaves the output common-mode loop alone, would
let the upper knee rise by the overshoot. Both clamps also need their mismatch cut: longer and
larger Mum/Muk and Mlf halve it, but in a first try the larger mirror raised the start-up
overshoot from 66 to 83 mV. The start-up bench has not been run over mismatch samples. With the
spread above, some samples at fast_hot will peak above +0.5 V.
