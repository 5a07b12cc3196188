v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS, ENABLE AND LEVEL SHIFTER} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vdd33}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=en}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=iref}
C {opin.sym} -300 -50 0 0 {name=p6 lab=bn}
C {opin.sym} -300 -20 0 0 {name=p7 lab=en_i}
C {opin.sym} -300 10 0 0 {name=p8 lab=enb}
C {opin.sym} -300 40 0 0 {name=p9 lab=en33}
C {opin.sym} -300 70 0 0 {name=p10 lab=vsw}
T {REFERENCE DIODE AND BIAS LINE} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mdiode l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two bias units of 0.5 uA, L 8u for mirror matching, always on for the iref detector} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mpass l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate line only, no current} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=bon}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=bn}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Moff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias line to ground in power-down} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=bn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=boff}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {IREF DETECTOR} 700 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mok l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one bias unit, sinks up to 0.5 uA} 740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l49 lab=okn}
C {lab_pin.sym} 680 0 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 720 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mokp l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {About 0.2 uA. Weak pull-up, so okn rises and en is blocked when iref is absent. The well then stays on the tie.} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l55 lab=okn}
C {lab_pin.sym} 920 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mokc l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Gate capacitor, about 0.5 pF. Mokp needs microseconds to lift okn, so the dip of iref while
en_i shares its charge with bn does not read as iref absent and switch the amplifier off again.} 1340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l141 lab=okn}
C {lab_pin.sym} 1320 30 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mokip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter, ok is a logic level} 1140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l58 lab=okn}
C {lab_pin.sym} 1120 30 0 1 {name=l59 lab=ok}
C {lab_pin.sym} 1120 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 140 0 0 {name=Mokin l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, weak pull-down} 1140 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 110 0 1 {name=l61 lab=ok}
C {lab_pin.sym} 1080 140 0 0 {name=l62 lab=okn}
C {lab_pin.sym} 1120 170 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1120 140 0 1 {name=l64 lab=vss}
T {ENABLE GATE AND BUFFER} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mg1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND of en and ok, sized for a clean edge into the switch} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=enbf}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mg2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND, as Mg1p} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l66 lab=ok}
C {lab_pin.sym} 20 330 0 1 {name=l67 lab=enbf}
C {lab_pin.sym} 20 300 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mg1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, as wide as the pMOS} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=enbf}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l69 lab=gs}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mg2n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, as Mg1n} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l70 lab=gs}
C {lab_pin.sym} -20 500 0 0 {name=l71 lab=ok}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Mi2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer to en_i, pMOS twice the nMOS} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=enbf}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=en_i}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=Mi2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter pull-down} 240 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 310 0 1 {name=l25 lab=en_i}
C {lab_pin.sym} 180 340 0 0 {name=l26 lab=enbf}
C {lab_pin.sym} 220 370 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l28 lab=vss}
T {PAIR POWER SWITCH} 400 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Msw l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a few mV at 8 uA} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=vsw}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vdd}
T {LEVEL SHIFTER TO EN33} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=Mla l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {must overpower Mpb at 1.2 V drive, through Mlq} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l33 lab=lsb}
C {lab_pin.sym} -20 1100 0 0 {name=l34 lab=go}
C {lab_pin.sym} 20 1130 0 1 {name=l35 lab=lsq}
C {lab_pin.sym} 20 1100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=Mlb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears en33, as strong as Mla} 240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1070 0 1 {name=l37 lab=en33}
C {lab_pin.sym} 180 1100 0 0 {name=l38 lab=gob}
C {lab_pin.sym} 220 1130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=Mpa l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak cross-coupled loads} 40 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 1 {name=l41 lab=vdd33}
C {lab_pin.sym} -20 960 0 0 {name=l42 lab=en33}
C {lab_pin.sym} 20 990 0 1 {name=l43 lab=lsb}
C {lab_pin.sym} 20 960 0 1 {name=l44 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 960 0 0 {name=Mpb l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches Mpa, cross-coupled} 240 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 930 0 1 {name=l45 lab=vdd33}
C {lab_pin.sym} 180 960 0 0 {name=l46 lab=lsb}
C {lab_pin.sym} 220 990 0 1 {name=l47 lab=en33}
C {lab_pin.sym} 220 960 0 1 {name=l48 lab=vdd33}
T {VDD PRESENCE, HOLDS EN33 LOW WITHOUT VDD} 600 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 960 0 0 {name=Mva l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 0.2 uA from vdd33 while vdd is up} 640 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 930 0 1 {name=l73 lab=vdd33}
C {lab_pin.sym} 580 960 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 620 990 0 1 {name=l75 lab=vda}
C {lab_pin.sym} 620 960 0 1 {name=l76 lab=vdd33}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=Mvb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds vda low while vdd is up, far stronger than Mva} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 1 {name=l77 lab=vda}
C {lab_pin.sym} 580 1100 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 620 1130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 1100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=Mvc l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears the latch} 840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1070 0 1 {name=l81 lab=en33}
C {lab_pin.sym} 780 1100 0 0 {name=l82 lab=vda}
C {lab_pin.sym} 820 1130 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 1100 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1240 0 0 {name=Mlq l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {in series with Mla, twice its width so that it costs little drive} 40 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1210 0 1 {name=l150 lab=lsq}
C {lab_pin.sym} -20 1240 0 0 {name=l151 lab=qb}
C {lab_pin.sym} 20 1270 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 20 1240 0 1 {name=l153 lab=vss}
T {VDD33 HEADROOM, HOLDS EN33 LOW UNTIL VDD33 IS ABOUT 1.5 V ABOVE VDD} 1000 860 0 0 0.3 0.3 {}
T {Below that the hv copy cannot source into the well and the lower clamp has no bias, so the tie must hold it.} 1000 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 960 0 0 {name=Mqa l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l160 lab=vdd33}
C {lab_pin.sym} 980 960 0 0 {name=l161 lab=qa}
C {lab_pin.sym} 1020 990 0 1 {name=l162 lab=qa}
C {lab_pin.sym} 1020 960 0 1 {name=l163 lab=vdd33}
T {diode, one hv threshold of the detector margin} 1040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1100 0 0 {name=Mqb l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l170 lab=qa}
C {lab_pin.sym} 980 1100 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1020 1130 0 1 {name=l172 lab=qb}
C {lab_pin.sym} 1020 1100 0 1 {name=l173 lab=qa}
T {conducts once qa is a threshold above vdd} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1240 0 0 {name=Mqc l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1210 0 1 {name=l180 lab=qb}
C {lab_pin.sym} 980 1240 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1020 1270 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1020 1240 0 1 {name=l183 lab=vss}
T {weak sink, about 0.1 uA from vdd33 while both rails are up; en33 is released near 2.5 V at tt, 2.55 V at ss and 0 C} 1040 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1100 0 0 {name=Mqp l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l190 lab=vdd33}
C {lab_pin.sym} 1180 1100 0 0 {name=l191 lab=qb}
C {lab_pin.sym} 1220 1130 0 1 {name=l192 lab=qv}
C {lab_pin.sym} 1220 1100 0 1 {name=l193 lab=vdd33}
T {long, since qb stays a threshold below vdd33 when high} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1240 0 0 {name=Mqn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong pull-down, qv low once qb is high} 1240 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1210 0 1 {name=l200 lab=qv}
C {lab_pin.sym} 1180 1240 0 0 {name=l201 lab=qb}
C {lab_pin.sym} 1220 1270 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1220 1240 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1100 0 0 {name=Mvd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l210 lab=en33}
C {lab_pin.sym} 1380 1100 0 0 {name=l211 lab=qv}
C {lab_pin.sym} 1420 1130 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 1420 1100 0 1 {name=l213 lab=vss}
T {clears the latch while Mlq holds Mla off, so nothing fights} 1440 1140 0 0 0.2 0.2 {}
T {WIRE LOADS} 1600 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=Cwbn model=cparasitic C=20f spiceprefix=X}
T {bias line to the well loop and output common-mode cells} 1620 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l220 lab=bn}
C {lab_pin.sym} 1600 30 0 0 {name=l221 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=Cwen33 model=cparasitic C=10f spiceprefix=X}
T {en33 to the well tie} 1820 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=l222 lab=en33}
C {lab_pin.sym} 1800 30 0 0 {name=l223 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Cwenb model=cparasitic C=10f spiceprefix=X}
T {enb to the replica switch} 2020 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l224 lab=enb}
C {lab_pin.sym} 2000 30 0 0 {name=l225 lab=vss}
T {BIAS LINE SWITCH DRIVE} 2400 -60 0 0 0.3 0.3 {}
T {The bias line follows en alone. Gated by ok as well, it closed a loop through the charge-sharing dip at iref and the detector, which oscillated on a supply ramp.} 2400 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 60 0 0 {name=Mbip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, as the enable buffer} 2440 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 30 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 2380 60 0 0 {name=l301 lab=en}
C {lab_pin.sym} 2420 90 0 1 {name=l302 lab=boff}
C {lab_pin.sym} 2420 60 0 1 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=Mbin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter pull-down} 2440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 170 0 1 {name=l304 lab=boff}
C {lab_pin.sym} 2380 200 0 0 {name=l305 lab=en}
C {lab_pin.sym} 2420 230 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 60 0 0 {name=Mbop l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second inverter, drives Mpass} 2640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 30 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 2580 60 0 0 {name=l309 lab=boff}
C {lab_pin.sym} 2620 90 0 1 {name=l310 lab=bon}
C {lab_pin.sym} 2620 60 0 1 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=Mbon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter pull-down} 2640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 170 0 1 {name=l312 lab=bon}
C {lab_pin.sym} 2580 200 0 0 {name=l313 lab=boff}
C {lab_pin.sym} 2620 230 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l315 lab=vss}
T {VDD LEVEL DETECTOR} 2400 900 0 0 0.3 0.3 {}
T {vok rises once vdd is a pMOS threshold and some overdrive above the iref diode (the tie lets go at 0.99 V at tt, 1.09 V at ss and 0 C, 0.88 V at ff and 70 C on a 10 us ramp). Below that the replica is starved, so the copy and the lower clamp bias are too weak to hold the well.} 2400 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=Mus l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L sets the overdrive and with it the trip level} 2440 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1010 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 2380 1040 0 0 {name=l351 lab=iref}
C {lab_pin.sym} 2420 1070 0 1 {name=l352 lab=vok}
C {lab_pin.sym} 2420 1040 0 1 {name=l353 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1180 0 0 {name=Mun l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 0.1 uA from the iref diode, the detector static current} 2440 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1150 0 1 {name=l354 lab=vok}
C {lab_pin.sym} 2380 1180 0 0 {name=l355 lab=iref}
C {lab_pin.sym} 2420 1210 0 1 {name=l356 lab=vss}
C {lab_pin.sym} 2420 1180 0 1 {name=l357 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1040 0 0 {name=Mgo1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND of en_i and vok, clears the level shifter} 2740 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 1010 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} 2680 1040 0 0 {name=l359 lab=en_i}
C {lab_pin.sym} 2720 1070 0 1 {name=l360 lab=gob}
C {lab_pin.sym} 2720 1040 0 1 {name=l361 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1040 0 0 {name=Mgo2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND, as Mgo1p} 2940 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 1010 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 2880 1040 0 0 {name=l363 lab=vok}
C {lab_pin.sym} 2920 1070 0 1 {name=l364 lab=gob}
C {lab_pin.sym} 2920 1040 0 1 {name=l365 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1180 0 0 {name=Mgo1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, as wide as the pMOS} 2740 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 1150 0 1 {name=l366 lab=gob}
C {lab_pin.sym} 2680 1180 0 0 {name=l367 lab=en_i}
C {lab_pin.sym} 2720 1210 0 1 {name=l368 lab=gs2}
C {lab_pin.sym} 2720 1180 0 1 {name=l369 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1320 0 0 {name=Mgo2n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, as Mgo1n} 2740 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 1290 0 1 {name=l370 lab=gs2}
C {lab_pin.sym} 2680 1320 0 0 {name=l371 lab=vok}
C {lab_pin.sym} 2720 1350 0 1 {name=l372 lab=gs4}
C {lab_pin.sym} 2720 1320 0 1 {name=l373 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1460 0 0 {name=Mgo3n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, as Mgo1n; ready holds the tie after a power-on} 2740 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 1430 0 1 {name=l501 lab=gs4}
C {lab_pin.sym} 2680 1460 0 0 {name=l502 lab=ready}
C {lab_pin.sym} 2720 1490 0 1 {name=l503 lab=vss}
C {lab_pin.sym} 2720 1460 0 1 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1180 0 0 {name=Mgo3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND, as Mgo1p} 2940 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 1150 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 2880 1180 0 0 {name=l506 lab=ready}
C {lab_pin.sym} 2920 1210 0 1 {name=l507 lab=gob}
C {lab_pin.sym} 2920 1180 0 1 {name=l508 lab=vdd}
T {POWER-ON HOLD} 2400 1460 0 0 0.3 0.3 {}
T {After a power-on the lower clamp's gate needs about 3 us to charge, and a well released earlier fell to VDD - 0.40 V at slow_cold, so the tie is held 4 to 6 us after vdd and iref are up. delay sits at 0 V in every DC operating point, so an enable alone is not held.} 2400 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1740 0 0 {name=Mdc l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate capacitor, about 1 pF, starts at vdd} 2440 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1710 0 1 {name=l509 lab=vdd}
C {lab_pin.sym} 2380 1740 0 0 {name=l510 lab=delay}
C {lab_pin.sym} 2420 1770 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} 2420 1740 0 1 {name=l512 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1740 0 0 {name=Mds l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 75 nA from the iref diode, as Mun} 2740 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 1710 0 1 {name=l513 lab=delay}
C {lab_pin.sym} 2680 1740 0 0 {name=l514 lab=iref}
C {lab_pin.sym} 2720 1770 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 2720 1740 0 1 {name=l516 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=Mdp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds delay at vdd until ok, so that it is never left floating without iref} 2740 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 1570 0 1 {name=l525 lab=vdd}
C {lab_pin.sym} 2680 1600 0 0 {name=l526 lab=ok}
C {lab_pin.sym} 2720 1630 0 1 {name=l527 lab=delay}
C {lab_pin.sym} 2720 1600 0 1 {name=l528 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1740 0 0 {name=Mdip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter to ready} 3040 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 1710 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 2980 1740 0 0 {name=l518 lab=delay}
C {lab_pin.sym} 3020 1770 0 1 {name=l519 lab=ready}
C {lab_pin.sym} 3020 1740 0 1 {name=l520 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1880 0 0 {name=Mdin l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter pull-down} 3040 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 1850 0 1 {name=l521 lab=ready}
C {lab_pin.sym} 2980 1880 0 0 {name=l522 lab=delay}
C {lab_pin.sym} 3020 1910 0 1 {name=l523 lab=vss}
C {lab_pin.sym} 3020 1880 0 1 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1040 0 0 {name=Mgip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter to go, sets the level shifter} 3140 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 1010 0 1 {name=l374 lab=vdd}
C {lab_pin.sym} 3080 1040 0 0 {name=l375 lab=gob}
C {lab_pin.sym} 3120 1070 0 1 {name=l376 lab=go}
C {lab_pin.sym} 3120 1040 0 1 {name=l377 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1180 0 0 {name=Mgin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter pull-down} 3140 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 1150 0 1 {name=l378 lab=go}
C {lab_pin.sym} 3080 1180 0 0 {name=l379 lab=gob}
C {lab_pin.sym} 3120 1210 0 1 {name=l380 lab=vss}
C {lab_pin.sym} 3120 1180 0 1 {name=l381 lab=vss}
T {SWITCH TURN-OFF DELAY} 600 140 0 0 0.3 0.3 {}
T {enb rises about 100 ns after en_i falls, so that the tie has the well on vdd before the pair sources drop and couple it down.} 600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=Mep l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, about 0.2 uA into the switch gates} 640 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 230 0 1 {name=l382 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l383 lab=en_i}
C {lab_pin.sym} 620 290 0 1 {name=l384 lab=enb}
C {lab_pin.sym} 620 260 0 1 {name=l385 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Men l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch-on, through Mel} 640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 1 {name=l386 lab=enm}
C {lab_pin.sym} 580 400 0 0 {name=l387 lab=en_i}
C {lab_pin.sym} 620 430 0 1 {name=l388 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l389 lab=vss}
T {SWITCH TURN-ON SLOPE} 800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mel l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {One bias unit on bn, about 0.5 uA, limits the pull on enb, so the pair sources rise over a few hundred nanoseconds. Switched on within a nanosecond, the pair's channels coupled the well up by 0.06 to 0.12 V faster than any tie can hold it. A 0.15/60 um device with its gate on vdd did the same, but its channel charge lifted enb 0.9 V above VDD at each enable.} 840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=lt1 lab=enb}
C {lab_pin.sym} 780 400 0 0 {name=lt2 lab=bn}
C {lab_pin.sym} 820 430 0 1 {name=lt3 lab=enm}
C {lab_pin.sym} 820 400 0 1 {name=lt4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=Cenb model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {107 fF on the switch gates, which float for a moment at each enable while Mep lets go and bn rises. Without it, the charge that Mep's long channel returns lifts enb about 0.7 V above VDD at fast_hot; with it, about 0.16 V.} 1140 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 370 0 0 {name=le1 lab=enb}
C {lab_pin.sym} 1100 430 0 0 {name=le2 lab=vss}
