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
T {3.17 MOhm, with Rub sets vhi near VDD + 0.21 (vdd33 - VDD); 61 drawn segments} 20 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 0 {name=l101 lab=vdd33}
C {lab_pin.sym} 0 1030 0 0 {name=l102 lab=vhi}
C {sg13g2_pr/rhigh.sym} 0 1140 0 0 {name=Rub w=0.5e-6 l=281.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.83 MOhm, 16 segments interleaved with Rut; 0.53 uA from vdd33 keeps the reference load shift small} 20 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1110 0 0 {name=l103 lab=vhi}
C {lab_pin.sym} 0 1170 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=Mp3 l=40u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 0.15 uA from vdd33 at Vsg = vdd33 - VDD, present in power-down so the reference is settled before enable} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 970 0 1 {name=l105 lab=vdd33}
C {lab_pin.sym} 280 1000 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l107 lab=pb}
C {lab_pin.sym} 320 1000 0 1 {name=l108 lab=vdd33}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1140 0 0 {name=Mpd l=16u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode of the clamp bias} 340 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1110 0 1 {name=l109 lab=pb}
C {lab_pin.sym} 280 1140 0 0 {name=l110 lab=pb}
C {lab_pin.sym} 320 1170 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 320 1140 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=Mur l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of Mpd, reference current of Mud} 640 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1250 0 1 {name=l113 lab=su}
C {lab_pin.sym} 580 1280 0 0 {name=l114 lab=pb}
C {lab_pin.sym} 620 1310 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 620 1280 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1140 0 0 {name=Musc l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, keeps vgp off the lv sink} 640 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1110 0 1 {name=l117 lab=vgp}
C {lab_pin.sym} 580 1140 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 620 1170 0 1 {name=l119 lab=su}
C {lab_pin.sym} 620 1140 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=Mud l=4u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference diode, matched to Muf} 640 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 970 0 1 {name=l121 lab=vhi}
C {lab_pin.sym} 580 1000 0 0 {name=l122 lab=vgp}
C {lab_pin.sym} 620 1030 0 1 {name=l123 lab=vgp}
C {lab_pin.sym} 620 1000 0 1 {name=l124 lab=vhi}
T {UPPER CLAMP} 900 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=Muf l=4u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower from the well, same size and current as Mud; body on vhi so it leaks less below the knee} 940 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 970 0 1 {name=l125 lab=ea_out}
C {lab_pin.sym} 880 1000 0 0 {name=l126 lab=vgp}
C {lab_pin.sym} 920 1030 0 1 {name=l127 lab=dn}
C {lab_pin.sym} 920 1000 0 1 {name=l128 lab=vhi}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1280 0 0 {name=Mub l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold current, equal to the current of Mud} 940 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1250 0 1 {name=l129 lab=dn}
C {lab_pin.sym} 880 1280 0 0 {name=l130 lab=pb}
C {lab_pin.sym} 920 1310 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 920 1280 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1280 0 0 {name=Mum l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {short, so dn is fast} 1240 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1250 0 1 {name=l133 lab=dn}
C {lab_pin.sym} 1180 1280 0 0 {name=l134 lab=dn}
C {lab_pin.sym} 1220 1310 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1280 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1280 0 0 {name=Muk l=0.45u w=6u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {12 times the excess over the threshold, pulls the well down} 1540 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1250 0 1 {name=l137 lab=uk}
C {lab_pin.sym} 1480 1280 0 0 {name=l138 lab=dn}
C {lab_pin.sym} 1520 1310 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1520 1280 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1140 0 0 {name=Mue l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Conducts only once vdd33 is a threshold above the well. While vdd33 is low, vhi falls below the tied well and the clamp would fight the tie. Its source follows the well, so the gate sees at most vdd33 - VDD + 0.35 V.} 1540 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1110 0 1 {name=l141 lab=clamp_hi}
C {lab_pin.sym} 1480 1140 0 0 {name=l142 lab=vdd33}
C {lab_pin.sym} 1520 1170 0 1 {name=l143 lab=uk}
C {lab_pin.sym} 1520 1140 0 1 {name=l144 lab=vss}
T {LOWER CLAMP} 0 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1500 0 0 {name=Rld w=0.5e-6 l=129.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.39 MOhm, drop of one bias unit below VDD; eight drawn segments, so the clamp sits about 20 mV above -0.35 V at slow_cold with the drawn Mcl units} 20 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1470 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 0 1530 0 0 {name=l146 lab=vlo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=Mls l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one bias unit, 0.5 uA} 40 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1630 0 1 {name=l147 lab=vlo}
C {lab_pin.sym} -20 1660 0 0 {name=l148 lab=bn}
C {lab_pin.sym} 20 1690 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 20 1660 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1500 0 0 {name=Mlf l=4u w=0.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a quarter of Mud, feeds the lower reference diode} 340 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 1 {name=l151 lab=vhi}
C {lab_pin.sym} 280 1500 0 0 {name=l152 lab=vgp}
C {lab_pin.sym} 320 1530 0 1 {name=l153 lab=vgn}
C {lab_pin.sym} 320 1500 0 1 {name=l154 lab=vhi}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1660 0 0 {name=Mlo l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode, a quarter of Mcl, large for matching} 340 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1630 0 1 {name=l155 lab=vgn}
C {lab_pin.sym} 280 1660 0 0 {name=l156 lab=vgn}
C {lab_pin.sym} 320 1690 0 1 {name=l157 lab=vlo}
C {lab_pin.sym} 320 1660 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1660 0 0 {name=Mcl l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower from vdd into the well} 640 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1630 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 580 1660 0 0 {name=l160 lab=vgn}
C {lab_pin.sym} 620 1690 0 1 {name=l161 lab=clamp_lo}
C {lab_pin.sym} 620 1660 0 1 {name=l162 lab=vss}
