* laota_ota: amplifier core without the gain network
* Probe pin pairs are joined by laota and broken by the benches:
*   drv_p - out_p        stage-2 outputs and everything they drive (output common-mode loop)
*   drv_n - out_n
*   vsw - vsp            power switch output and main pair sources (pair current)
*   ea_out - well        well loop
*   clamp_hi, clamp_lo   the upper and lower well clamps' outputs, each joined to the well

.subckt laota_ota vdd vss vdd33 en iref sum_p sum_n out_p out_n drv_p drv_n vsw vsp ea_out well
+ clamp_hi clamp_lo

* BIAS, ENABLE AND LEVEL SHIFTER
xbias vdd vss vdd33 en iref bn en_i enb en33 vsw laota_bias

* INPUT PAIR AND REPLICA
* The replica gates follow the main pair's gates.
xpair vdd vsp enb sum_p sum_n sum_p sum_n d1a d1b rd well vss laota_pair

* WELL LOOP
xea vdd vss vdd33 rd bn en33 ea_out clamp_hi clamp_lo laota_ea
xwells well ea_out vss laota_core_wells

* STAGE 1 LOAD
xload vss d1a d1b laota_load

* STAGE 2
xstage2 vdd vss d1a d1b drv_p drv_n cmfb laota_stage2

* OUTPUT COMMON MODE
xcmfb vdd vss out_p out_n bn en_i cmfb laota_cmfb

.ends laota_ota

* N-WELL JUNCTIONS
* Magic's extraction on this kit leaves out an n-well's junction to the substrate, so the drawn
* wells on the well loop's nodes carry it here, as the kit's n-well diode at the drawn size: the
* pair's shared well, the error amplifier's well under Mblk, Mtie and Mts, and the low-voltage tie
* Mtl's own well on ea_out. The amplifier's other wells sit on supplies or on nodes whose gate
* loads are ten times larger, except the lower clamp's pair well on lt, which is inside laota_ea.
.subckt laota_core_wells well ea_out vss
xpair well vss ddnwpsub w=55.1u l=15.8u
xea ea_out vss ddnwpsub w=8.4u l=10.65u
xtl ea_out vss ddnwpsub w=3.6u l=3.24u
.ends laota_core_wells
