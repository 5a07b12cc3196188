v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WELL ERROR AMPLIFIER} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vdd33}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=rd}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=bn}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=en33}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=ea_out}
C {iopin.sym} -300 10 0 0 {name=p8 lab=clamp_hi}
C {iopin.sym} -300 40 0 0 {name=p9 lab=clamp_lo}
T {REPLICA DIODE AND COPY} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mrd l=16u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA; 64 um2 so that the copy ratio holds the pair current within 10% over mismatch} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=rd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mrc l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:4 copy, 0.5 uA, same L as Mrd} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=rd}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mrcc l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps vdd33 off the lv copy} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=pd2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=c1}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {HV PMOS MIRROR ON VDD33} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mp1 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode, 32 um2 for the mirror's share of the pair-current mismatch} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=vdd33}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=pd1}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=pd1}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=Mp1c l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stacked diode biases the cascode, body on source for headroom} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 310 0 1 {name=l17 lab=pd1}
C {lab_pin.sym} -20 340 0 0 {name=l18 lab=pd2}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=pd2}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=pd1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=Mp2 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, sources 0.5 uA into the well, matches Mp1} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=vdd33}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=pd1}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=x1}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 340 0 0 {name=Mp2c l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode for DC gain at the well} 240 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 310 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 180 340 0 0 {name=l26 lab=pd2}
C {lab_pin.sym} 220 370 0 1 {name=l27 lab=x2}
C {lab_pin.sym} 220 340 0 1 {name=l28 lab=x1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 480 0 0 {name=Mblk l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Body on the well and gate at vdd while vdd33 is absent, so the well cannot discharge into a dead vdd33.} 240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 450 0 1 {name=l29 lab=x2}
C {lab_pin.sym} 180 480 0 0 {name=l30 lab=blk}
C {lab_pin.sym} 220 510 0 1 {name=l31 lab=ea_out}
C {lab_pin.sym} 220 480 0 1 {name=l32 lab=ea_out}
T {VDD33 PRESENCE} 700 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=Mbp l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pulls blk to vdd when vdd33 is down} 740 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l34 lab=vdd33}
C {lab_pin.sym} 720 230 0 1 {name=l35 lab=blk}
C {lab_pin.sym} 720 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 340 0 0 {name=Mbn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter pull-down with Mbp} 740 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 310 0 1 {name=l37 lab=blk}
C {lab_pin.sym} 680 340 0 0 {name=l38 lab=vdd33}
C {lab_pin.sym} 720 370 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 340 0 1 {name=l40 lab=vss}
T {REFERENCE SINK} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Ms l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one bias unit, 0.5 uA} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l41 lab=s1}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=Msc l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode} 40 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l45 lab=ea_out}
C {lab_pin.sym} -20 660 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l47 lab=s1}
C {lab_pin.sym} 20 660 0 1 {name=l48 lab=vss}
T {WELL TIE} 700 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 660 0 0 {name=Mtie l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {On whenever en33 is low, vdd33 absent included. Narrow, because its gate couples the falling en33 edge into the well before it conducts; Mts holds the well once enabled.} 740 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 630 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 680 660 0 0 {name=l50 lab=en33}
C {lab_pin.sym} 720 690 0 1 {name=l51 lab=ea_out}
C {lab_pin.sym} 720 660 0 1 {name=l52 lab=ea_out}
T {SOFT TIE RELEASE} 1900 560 0 0 0.3 0.3 {}
T {Mts holds the well while the error amplifier comes up and lets go over about a microsecond as tie_ramp rises, so the well walks to its settled level instead of slewing past it. Mtie and Mtl let go at the en33 edge, Mts takes over from them.} 1900 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 660 0 0 {name=Mts l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 kOhm when on, so the sink ahead of the copy and the pair's switch-on move the well by a few mV; body on the well, as Mtie} 1940 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 630 0 1 {name=lt1 lab=vdd}
C {lab_pin.sym} 1880 660 0 0 {name=lt2 lab=tie_ramp}
C {lab_pin.sym} 1920 690 0 1 {name=lt3 lab=ea_out}
C {lab_pin.sym} 1920 660 0 1 {name=lt4 lab=ea_out}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 660 0 0 {name=Mrl l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 0.15 uA at Vsg = vdd33 - VDD (0.13 to 0.16 uA over the corners), as Mp3} 2340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 630 0 1 {name=lt5 lab=vdd33}
C {lab_pin.sym} 2280 660 0 0 {name=lt6 lab=vdd}
C {lab_pin.sym} 2320 690 0 1 {name=lt7 lab=rl}
C {lab_pin.sym} 2320 660 0 1 {name=lt8 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 800 0 0 {name=Mrs l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {passes Mrl's current while en33 is high} 2340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 770 0 1 {name=lt9 lab=rl}
C {lab_pin.sym} 2280 800 0 0 {name=lt10 lab=en33b}
C {lab_pin.sym} 2320 830 0 1 {name=lt11 lab=tie_ramp}
C {lab_pin.sym} 2320 800 0 1 {name=lt12 lab=vdd33}
C {sg13g2_pr/cap_cmim.sym} 2700 660 0 0 {name=Cr model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {0.54 pF, so tie_ramp rises at about 0.3 V/us and crosses Mts's release (0.5 to 0.9 V over the corners) 2 to 3.5 us after enable} 2720 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 630 0 0 {name=lt13 lab=tie_ramp}
C {lab_pin.sym} 2700 690 0 0 {name=lt14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 800 0 0 {name=Mrn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Clears tie_ramp within about 10 ns of en33 falling, so that an enable 30 ns later starts a full ramp. Slower, the ramp restarted part-way and the well overshot.} 2740 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 770 0 1 {name=lt15 lab=tie_ramp}
C {lab_pin.sym} 2680 800 0 0 {name=lt16 lab=en33b}
C {lab_pin.sym} 2720 830 0 1 {name=lt17 lab=vss}
C {lab_pin.sym} 2720 800 0 1 {name=lt18 lab=vss}
T {LOW-VOLTAGE TIE} 1000 600 0 0 0.3 0.3 {}
T {Mtie needs about 0.7 V of vdd to conduct, and on a fast power-on the well lags vdd through the pair's junctions until then. Mtl acts from about 0.4 V. Its gate goes to vhi, not vdd, so that it stays off with the well up to +0.5 V.} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 660 0 0 {name=Mtl l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {body on the well, as Mtie} 1040 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 630 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 980 660 0 0 {name=l302 lab=tie_gate}
C {lab_pin.sym} 1020 690 0 1 {name=l303 lab=ea_out}
C {lab_pin.sym} 1020 660 0 1 {name=l304 lab=ea_out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=Mgu l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {passes vhi while en33 is high} 1340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 630 0 1 {name=l305 lab=vhi}
C {lab_pin.sym} 1280 660 0 0 {name=l306 lab=en33}
C {lab_pin.sym} 1320 690 0 1 {name=l307 lab=tie_gate}
C {lab_pin.sym} 1320 660 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=Mgd l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, so it draws little from vhi while en33 switches} 1340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 770 0 1 {name=l309 lab=tie_gate}
C {lab_pin.sym} 1280 800 0 0 {name=l310 lab=en33b}
C {lab_pin.sym} 1320 830 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 660 0 0 {name=Mip l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter on vdd33} 1640 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 630 0 1 {name=l313 lab=vdd33}
C {lab_pin.sym} 1580 660 0 0 {name=l314 lab=en33}
C {lab_pin.sym} 1620 690 0 1 {name=l315 lab=en33b}
C {lab_pin.sym} 1620 660 0 1 {name=l316 lab=vdd33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=Min l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter pull-down} 1640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 1 {name=l317 lab=en33b}
C {lab_pin.sym} 1580 800 0 0 {name=l318 lab=en33}
C {lab_pin.sym} 1620 830 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l320 lab=vss}
T {UPPER REFERENCE} 0 940 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=Rut w=0.5e-6 l=1073.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {3.17 MOhm; with Rum and Rub sets vhi near VDD + 0.21 (vdd33 - VDD) for the tie's gate; 61 drawn segments} 20 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 0 {name=lc1 lab=vdd33}
C {lab_pin.sym} 0 1030 0 0 {name=lc2 lab=vhi}
C {sg13g2_pr/rhigh.sym} 0 1140 0 0 {name=Rum w=0.5e-6 l=35.18e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.10 MOhm tap, so that vhc sits at VDD + 0.18 (vdd33 - VDD), the upper clamp's reference; 2 drawn segments} 20 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1110 0 0 {name=lc3 lab=vhi}
C {lab_pin.sym} 0 1170 0 0 {name=lc4 lab=vhc}
C {sg13g2_pr/rhigh.sym} 0 1280 0 0 {name=Rub w=0.5e-6 l=246.26e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.73 MOhm; Rum and Rub keep the former 281.4 um, so vhi and the 0.53 uA from vdd33 are unchanged; 14 drawn segments} 20 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1250 0 0 {name=lc5 lab=vhc}
C {lab_pin.sym} 0 1310 0 0 {name=lc6 lab=vdd}
T {LOWER REFERENCE} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1480 0 0 {name=Rlt w=0.5e-6 l=281.44e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.83 MOhm; with Rlb sets vlc at 0.79 VDD, a ratio that does not follow the resistor corner; 16 drawn segments} 20 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1450 0 0 {name=lc7 lab=vdd}
C {lab_pin.sym} 0 1510 0 0 {name=lc8 lab=vlc}
C {sg13g2_pr/rhigh.sym} 0 1620 0 0 {name=Rlb w=0.5e-6 l=1055.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {3.12 MOhm, so the reference takes 0.3 uA from vdd; 60 drawn segments} 20 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1590 0 0 {name=lc9 lab=vlc}
C {lab_pin.sym} 0 1650 0 0 {name=lc10 lab=vss}
T {CLAMP BIAS} 300 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=Mp3 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 0.15 uA from vdd33 at Vsg = vdd33 - VDD, present in power-down so the clamps are biased before enable} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 970 0 1 {name=lc11 lab=vdd33}
C {lab_pin.sym} 280 1000 0 0 {name=lc12 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=lc13 lab=pb}
C {lab_pin.sym} 320 1000 0 1 {name=lc14 lab=vdd33}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1140 0 0 {name=Mpd l=4u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, two units of 74 nA; L 4 um keeps the pb line light, so it settles soon after vdd33} 340 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1110 0 1 {name=lc15 lab=pb}
C {lab_pin.sym} 280 1140 0 0 {name=lc16 lab=pb}
C {lab_pin.sym} 320 1170 0 1 {name=lc17 lab=vss}
C {lab_pin.sym} 320 1140 0 1 {name=lc18 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=Mgp l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pMOS bias diode, one unit; short so that the pg line settles soon after vdd33} 640 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 970 0 1 {name=lc19 lab=vdd33}
C {lab_pin.sym} 580 1000 0 0 {name=lc20 lab=pg}
C {lab_pin.sym} 620 1030 0 1 {name=lc21 lab=pg}
C {lab_pin.sym} 620 1000 0 1 {name=lc22 lab=vdd33}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1140 0 0 {name=Mgc l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps vdd33 off the lv unit} 640 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1110 0 1 {name=lc23 lab=pg}
C {lab_pin.sym} 580 1140 0 0 {name=lc24 lab=vdd}
C {lab_pin.sym} 620 1170 0 1 {name=lc25 lab=sg}
C {lab_pin.sym} 620 1140 0 1 {name=lc26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=Mgn l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit into Mgp} 640 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1250 0 1 {name=lc27 lab=sg}
C {lab_pin.sym} 580 1280 0 0 {name=lc28 lab=pb}
C {lab_pin.sym} 620 1310 0 1 {name=lc29 lab=vss}
C {lab_pin.sym} 620 1280 0 1 {name=lc30 lab=vss}
T {UPPER CLAMP} 900 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1280 0 0 {name=Mut l=4u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, three units} 940 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1250 0 1 {name=lc31 lab=ut}
C {lab_pin.sym} 880 1280 0 0 {name=lc32 lab=pb}
C {lab_pin.sym} 920 1310 0 1 {name=lc33 lab=vss}
C {lab_pin.sym} 920 1280 0 1 {name=lc34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1140 0 0 {name=Muw l=4u w=0.3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {senses the well at its gate only; narrow and long, so the pair stays linear over about 0.2 V and the clamp loop does not ring; two units} 940 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1110 0 1 {name=lc35 lab=p1u}
C {lab_pin.sym} 880 1140 0 0 {name=lc36 lab=ea_out}
C {lab_pin.sym} 920 1170 0 1 {name=lc37 lab=ut}
C {lab_pin.sym} 920 1140 0 1 {name=lc38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1140 0 0 {name=Mur l=4u w=0.3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference side, as Muw} 1240 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1110 0 1 {name=lc39 lab=vdd}
C {lab_pin.sym} 1180 1140 0 0 {name=lc40 lab=vhc}
C {lab_pin.sym} 1220 1170 0 1 {name=lc41 lab=ut}
C {lab_pin.sym} 1220 1140 0 1 {name=lc42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=Mup l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode of the well side's current, small so that p1u stays fast} 1540 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 970 0 1 {name=lc43 lab=vdd33}
C {lab_pin.sym} 1480 1000 0 0 {name=lc44 lab=p1u}
C {lab_pin.sym} 1520 1030 0 1 {name=lc45 lab=p1u}
C {lab_pin.sym} 1520 1000 0 1 {name=lc46 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1000 0 0 {name=Muq l=1u w=4.8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {eight times Mup into the threshold node; L 1 um holds the ratio at its drain voltage} 1840 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 970 0 1 {name=lc47 lab=vdd33}
C {lab_pin.sym} 1780 1000 0 0 {name=lc48 lab=p1u}
C {lab_pin.sym} 1820 1030 0 1 {name=lc49 lab=n2u}
C {lab_pin.sym} 1820 1000 0 1 {name=lc50 lab=vdd33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1280 0 0 {name=Muzc l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps vdd33 off Muz} 1540 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1250 0 1 {name=lc51 lab=p1u}
C {lab_pin.sym} 1480 1280 0 0 {name=lc52 lab=vdd}
C {lab_pin.sym} 1520 1310 0 1 {name=lc53 lab=p1z}
C {lab_pin.sym} 1520 1280 0 1 {name=lc54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1420 0 0 {name=Muz l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper, a quarter unit, so that p1u is defined while the well is low} 1540 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1390 0 1 {name=lc55 lab=p1z}
C {lab_pin.sym} 1480 1420 0 0 {name=lc56 lab=pb}
C {lab_pin.sym} 1520 1450 0 1 {name=lc57 lab=vss}
C {lab_pin.sym} 1520 1420 0 1 {name=lc58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1280 0 0 {name=Mub l=4u w=2.1u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold, 14 units: eight times half the tail and eight times the keeper} 1840 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1250 0 1 {name=lc59 lab=n2u}
C {lab_pin.sym} 1780 1280 0 0 {name=lc60 lab=pb}
C {lab_pin.sym} 1820 1310 0 1 {name=lc61 lab=vss}
C {lab_pin.sym} 1820 1280 0 1 {name=lc62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1140 0 0 {name=Mum l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode of the pull-down; n2u rests at vss below the knee} 2140 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1110 0 1 {name=lc63 lab=n2u}
C {lab_pin.sym} 2080 1140 0 0 {name=lc64 lab=n2u}
C {lab_pin.sym} 2120 1170 0 1 {name=lc65 lab=vss}
C {lab_pin.sym} 2120 1140 0 1 {name=lc66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1140 0 0 {name=Muk l=0.5u w=1.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {three times Mum, pulls the well down, about 3.5 uA at most} 2440 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1110 0 1 {name=lc67 lab=clamp_hi}
C {lab_pin.sym} 2380 1140 0 0 {name=lc68 lab=n2u}
C {lab_pin.sym} 2420 1170 0 1 {name=lc69 lab=vss}
C {lab_pin.sym} 2420 1140 0 1 {name=lc70 lab=vss}
T {LOWER CLAMP} 900 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1620 0 0 {name=Mlt l=2u w=0.9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, three units} 940 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1590 0 1 {name=lc71 lab=vdd33}
C {lab_pin.sym} 880 1620 0 0 {name=lc72 lab=pg}
C {lab_pin.sym} 920 1650 0 1 {name=lc73 lab=lt}
C {lab_pin.sym} 920 1620 0 1 {name=lc74 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1760 0 0 {name=Mlw l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {senses the well at its gate only; wider would sharpen the knee but let the clamp loop ring; two units} 940 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1730 0 1 {name=lc75 lab=lt}
C {lab_pin.sym} 880 1760 0 0 {name=lc76 lab=ea_out}
C {lab_pin.sym} 920 1790 0 1 {name=lc77 lab=n1l}
C {lab_pin.sym} 920 1760 0 1 {name=lc78 lab=lt}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1760 0 0 {name=Mlr l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference side, as Mlw} 1240 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1730 0 1 {name=lc79 lab=lt}
C {lab_pin.sym} 1180 1760 0 0 {name=lc80 lab=vlc}
C {lab_pin.sym} 1220 1790 0 1 {name=lc81 lab=vss}
C {lab_pin.sym} 1220 1760 0 1 {name=lc82 lab=lt}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1900 0 0 {name=Mlmc l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide-swing cascode, so that Mlm sees the drain voltage of Mln} 940 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1870 0 1 {name=lc83 lab=n1l}
C {lab_pin.sym} 880 1900 0 0 {name=lc84 lab=vdd}
C {lab_pin.sym} 920 1930 0 1 {name=lc85 lab=m1l}
C {lab_pin.sym} 920 1900 0 1 {name=lc86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2040 0 0 {name=Mlm l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode of the well side's current} 940 2080 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2010 0 1 {name=lc87 lab=m1l}
C {lab_pin.sym} 880 2040 0 0 {name=lc88 lab=n1l}
C {lab_pin.sym} 920 2070 0 1 {name=lc89 lab=vss}
C {lab_pin.sym} 920 2040 0 1 {name=lc90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2040 0 0 {name=Mln l=1u w=4.8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {eight times Mlm} 1240 2080 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2010 0 1 {name=lc91 lab=l2c}
C {lab_pin.sym} 1180 2040 0 0 {name=lc92 lab=n1l}
C {lab_pin.sym} 1220 2070 0 1 {name=lc93 lab=vss}
C {lab_pin.sym} 1220 2040 0 1 {name=lc94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1900 0 0 {name=Mlnc l=1u w=4.8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, eight times Mlmc} 1240 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1870 0 1 {name=lc95 lab=p2l}
C {lab_pin.sym} 1180 1900 0 0 {name=lc96 lab=vdd}
C {lab_pin.sym} 1220 1930 0 1 {name=lc97 lab=l2c}
C {lab_pin.sym} 1220 1900 0 1 {name=lc98 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1620 0 0 {name=Mlz l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper, a quarter unit, so that n1l is defined while the well is high} 1540 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1590 0 1 {name=lc99 lab=vdd33}
C {lab_pin.sym} 1480 1620 0 0 {name=lc100 lab=pg}
C {lab_pin.sym} 1520 1650 0 1 {name=lc101 lab=n1l}
C {lab_pin.sym} 1520 1620 0 1 {name=lc102 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1620 0 0 {name=Mlb l=2u w=4.2u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
T {threshold, 14 units, as Mub} 1840 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1590 0 1 {name=lc103 lab=vdd33}
C {lab_pin.sym} 1780 1620 0 0 {name=lc104 lab=pg}
C {lab_pin.sym} 1820 1650 0 1 {name=lc105 lab=p2l}
C {lab_pin.sym} 1820 1620 0 1 {name=lc106 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1620 0 0 {name=Mlp l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode of the pull-up; p2l rests at vdd33 above the knee} 2140 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1590 0 1 {name=lc107 lab=vdd33}
C {lab_pin.sym} 2080 1620 0 0 {name=lc108 lab=p2l}
C {lab_pin.sym} 2120 1650 0 1 {name=lc109 lab=p2l}
C {lab_pin.sym} 2120 1620 0 1 {name=lc110 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1480 0 0 {name=Mlx l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Off while vdd33 is below vdd, so that the well cannot reach a dead vdd33 through the drain junction of Mlk.} 2440 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1450 0 1 {name=lc111 lab=vdd33}
C {lab_pin.sym} 2380 1480 0 0 {name=lc112 lab=vdd}
C {lab_pin.sym} 2420 1510 0 1 {name=lc113 lab=sk}
C {lab_pin.sym} 2420 1480 0 1 {name=lc114 lab=sk}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1620 0 0 {name=Mlk l=1u w=1.5u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {three times Mlp, pushes up to about 2.5 uA into the well} 2440 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1590 0 1 {name=lc115 lab=sk}
C {lab_pin.sym} 2380 1620 0 0 {name=lc116 lab=p2l}
C {lab_pin.sym} 2420 1650 0 1 {name=lc117 lab=clamp_lo}
C {lab_pin.sym} 2420 1620 0 1 {name=lc118 lab=sk}
