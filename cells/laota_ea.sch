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
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=Rut w=0.5e-6 l=1062.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {3.14 MOhm, 125 segments of 8.5 um; with Rum and Rub sets vhc near VDD + 0.214 (vdd33 - VDD), the upper clamp's reference} 20 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 0 {name=lc119 lab=vdd33}
C {lab_pin.sym} 0 1030 0 0 {name=lc120 lab=vhc}
C {sg13g2_pr/rhigh.sym} 0 1140 0 0 {name=Rum w=0.5e-6 l=8.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {25 kOhm tap, one segment, which sets the array's segment length; vhi, which the tie needs, stays where it was} 20 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1110 0 0 {name=lc121 lab=vhc}
C {lab_pin.sym} 0 1170 0 0 {name=lc122 lab=vhi}
C {sg13g2_pr/rhigh.sym} 0 1280 0 0 {name=Rub w=0.5e-6 l=280.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.83 MOhm, 33 segments; vhi near VDD + 0.208 (vdd33 - VDD), 0.53 uA from vdd33 as before} 20 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1250 0 0 {name=lc123 lab=vhi}
C {lab_pin.sym} 0 1310 0 0 {name=lc124 lab=vdd}
T {LOWER REFERENCE} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1480 0 0 {name=Rlt w=0.5e-6 l=365.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {1.08 MOhm, 43 segments; with Rlb sets vlc at 0.735 VDD, a ratio that does not follow the resistor corner} 20 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1450 0 0 {name=lc125 lab=vdd}
C {lab_pin.sym} 0 1510 0 0 {name=lc126 lab=vlc}
C {sg13g2_pr/rhigh.sym} 0 1620 0 0 {name=Rlb w=0.5e-6 l=1011.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {2.99 MOhm, 119 segments, so the reference takes 0.3 uA from vdd} 20 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1590 0 0 {name=lc127 lab=vlc}
C {lab_pin.sym} 0 1650 0 0 {name=lc128 lab=vss}
T {UPPER CLAMP} 900 940 0 0 0.3 0.3 {}
T {The reference side's current, less a third of the well side's, drives the pull-down. The threshold is a copy of the pair's own current, so tail errors cancel, and the pair runs in weak inversion, so the knee sits about 1.1 n Vt below vhc and moves with little else. n2u is the only node in the loop.} 900 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=Mut l=40u w=0.9u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, six 0.15/40 um units, about 0.9 uA at Vsg = vdd33 - VDD; twice the current for a pull-down of three, so n2u runs at twice the current for the same pull} 940 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 970 0 1 {name=lc129 lab=vdd33}
C {lab_pin.sym} 880 1000 0 0 {name=lc130 lab=vdd}
C {lab_pin.sym} 920 1030 0 1 {name=lc131 lab=ut}
C {lab_pin.sym} 920 1000 0 1 {name=lc132 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1140 0 0 {name=Muw l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {senses the well at its gate only; 16 um2 in weak inversion for matching} 940 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1110 0 1 {name=lc133 lab=ut}
C {lab_pin.sym} 880 1140 0 0 {name=lc134 lab=ea_out}
C {lab_pin.sym} 920 1170 0 1 {name=lc135 lab=uw}
C {lab_pin.sym} 920 1140 0 1 {name=lc136 lab=ut}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1140 0 0 {name=Mur l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference side, as Muw; takes the tail as the well rises past vhc} 1240 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1110 0 1 {name=lc137 lab=ut}
C {lab_pin.sym} 1180 1140 0 0 {name=lc138 lab=vhc}
C {lab_pin.sym} 1220 1170 0 1 {name=lc139 lab=n2u}
C {lab_pin.sym} 1220 1140 0 1 {name=lc140 lab=ut}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1280 0 0 {name=Mup l=8u w=1.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode of the well side's current, three 0.5/8 um units} 940 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1250 0 1 {name=lc141 lab=uw}
C {lab_pin.sym} 880 1280 0 0 {name=lc142 lab=uw}
C {lab_pin.sym} 920 1310 0 1 {name=lc143 lab=vss}
C {lab_pin.sym} 920 1280 0 1 {name=lc144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=Mub l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold, one unit of Mup: a third of the well side's current} 1240 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1250 0 1 {name=lc145 lab=n2u}
C {lab_pin.sym} 1180 1280 0 0 {name=lc146 lab=uw}
C {lab_pin.sym} 1220 1310 0 1 {name=lc147 lab=vss}
C {lab_pin.sym} 1220 1280 0 1 {name=lc148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1280 0 0 {name=Mum l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode of the pull-down; small, so that n2u stays fast; rests at vss below the knee} 1540 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1250 0 1 {name=lc149 lab=n2u}
C {lab_pin.sym} 1480 1280 0 0 {name=lc150 lab=n2u}
C {lab_pin.sym} 1520 1310 0 1 {name=lc151 lab=vss}
C {lab_pin.sym} 1520 1280 0 1 {name=lc152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1280 0 0 {name=Muk l=0.5u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {three times Mum, pulls the well down, up to about 2.4 uA at VDD + 0.55 V; three, not six, keeps the pole at n2u above the loop's crossover} 1840 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1250 0 1 {name=lc153 lab=clamp_hi}
C {lab_pin.sym} 1780 1280 0 0 {name=lc154 lab=n2u}
C {lab_pin.sym} 1820 1310 0 1 {name=lc155 lab=vss}
C {lab_pin.sym} 1820 1280 0 1 {name=lc156 lab=vss}
T {LOWER CLAMP} 900 1560 0 0 0.3 0.3 {}
T {The mirror image on an nMOS pair: the reference side's current, less a sixth of the well side's, drives the pull-up through p2l.} 900 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=Mlt l=8u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, about 0.6 uA from bn, so the clamp is on whenever the reference sink is; twice the current for a pull-up of four, as the upper tail} 940 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1870 0 1 {name=lc157 lab=lt}
C {lab_pin.sym} 880 1900 0 0 {name=lc158 lab=bn}
C {lab_pin.sym} 920 1930 0 1 {name=lc159 lab=vss}
C {lab_pin.sym} 920 1900 0 1 {name=lc160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1760 0 0 {name=Mlw l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {senses the well at its gate only; 32 um2 in weak inversion for matching} 940 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1730 0 1 {name=lc161 lab=ld}
C {lab_pin.sym} 880 1760 0 0 {name=lc162 lab=ea_out}
C {lab_pin.sym} 920 1790 0 1 {name=lc163 lab=lt}
C {lab_pin.sym} 920 1760 0 1 {name=lc164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1760 0 0 {name=Mlr l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference side, as Mlw; takes the tail as the well falls past vlc} 1240 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1730 0 1 {name=lc165 lab=p2l}
C {lab_pin.sym} 1180 1760 0 0 {name=lc166 lab=vlc}
C {lab_pin.sym} 1220 1790 0 1 {name=lc167 lab=lt}
C {lab_pin.sym} 1220 1760 0 1 {name=lc168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1620 0 0 {name=Mlm l=8u w=3u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode of the well side's current, six 0.5/8 um units} 940 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1590 0 1 {name=lc169 lab=vdd33}
C {lab_pin.sym} 880 1620 0 0 {name=lc170 lab=ld}
C {lab_pin.sym} 920 1650 0 1 {name=lc171 lab=ld}
C {lab_pin.sym} 920 1620 0 1 {name=lc172 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1620 0 0 {name=Mlb l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {threshold, one unit of Mlm: a sixth of the well side's current, which halves the clamp's slope past its knee against a third; p2l rests at vdd33 above the knee} 1240 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1590 0 1 {name=lc173 lab=vdd33}
C {lab_pin.sym} 1180 1620 0 0 {name=lc174 lab=ld}
C {lab_pin.sym} 1220 1650 0 1 {name=lc175 lab=p2l}
C {lab_pin.sym} 1220 1620 0 1 {name=lc176 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1620 0 0 {name=Mlp l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode of the pull-up; small, so that p2l stays fast} 1540 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1590 0 1 {name=lc177 lab=vdd33}
C {lab_pin.sym} 1480 1620 0 0 {name=lc178 lab=p2l}
C {lab_pin.sym} 1520 1650 0 1 {name=lc179 lab=p2l}
C {lab_pin.sym} 1520 1620 0 1 {name=lc180 lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1480 0 0 {name=Mlx l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Off while vdd33 is below vdd, so that the well cannot reach a dead vdd33 through the drain junction of Mlk.} 1840 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1450 0 1 {name=lc181 lab=vdd33}
C {lab_pin.sym} 1780 1480 0 0 {name=lc182 lab=vdd}
C {lab_pin.sym} 1820 1510 0 1 {name=lc183 lab=sk}
C {lab_pin.sym} 1820 1480 0 1 {name=lc184 lab=sk}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1620 0 0 {name=Mlk l=0.5u w=1.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four times Mlp, pushes up to about 2.3 uA into the well at VDD - 0.45 V} 1840 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1590 0 1 {name=lc185 lab=sk}
C {lab_pin.sym} 1780 1620 0 0 {name=lc186 lab=p2l}
C {lab_pin.sym} 1820 1650 0 1 {name=lc187 lab=clamp_lo}
C {lab_pin.sym} 1820 1620 0 1 {name=lc188 lab=sk}
T {WELL DAMPING} 2300 940 0 0 0.3 0.3 {}
T {Each clamp closes a loop on the well whose mirror pole falls with the clamp's current. Below about 160 kHz Cdamp adds to the well, so the error amplifier's loop crosses lower; near the clamps' crossovers Rdamp gives the well a real part, which returns the phase that the mirror poles take.} 2300 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 1000 0 0 {name=Rdamp w=0.5e-6 l=85e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {about 250 kOhm, ten 8.5 um segments as in the reference array; larger lets the clamps cross where the mirror poles are} 2320 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 970 0 0 {name=lw1 lab=ea_out}
C {lab_pin.sym} 2300 1030 0 0 {name=lw2 lab=dmp}
C {sg13g2_pr/cap_cmim.sym} 2300 1140 0 0 {name=Cdamp model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
T {4.0 pF to vdd, so the well follows vdd; larger slows the pair current's settling after enable} 2320 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 1110 0 0 {name=lw3 lab=dmp}
C {lab_pin.sym} 2300 1170 0 0 {name=lw4 lab=vdd}
