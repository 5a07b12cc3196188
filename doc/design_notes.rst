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
