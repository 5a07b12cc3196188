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
T {REPLICA DIODE AND COPY} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mrd l=8u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four bias units, 2 uA} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=rd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mrc l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:4 copy, 0.5 uA} 240 40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mp1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode} 40 240 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=Mp2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, sources 0.5 uA into the well, long for matching} 240 240 0 0 0.2 0.2 {}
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
T {WELL TIE AND CLAMPS} 700 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 660 0 0 {name=Mtie l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on whenever en33 is low, vdd33 absent included} 740 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 630 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 680 660 0 0 {name=l50 lab=en33}
C {lab_pin.sym} 720 690 0 1 {name=l51 lab=ea_out}
C {lab_pin.sym} 720 660 0 1 {name=l52 lab=ea_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=Mcu l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Upper clamp. Kept weak so that it draws under 20 nA at VDD + 0.39 V at tt, where the loop still regulates.} 740 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 770 0 1 {name=l53 lab=ea_out}
C {lab_pin.sym} 680 800 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 720 830 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 720 800 0 1 {name=l56 lab=ea_out}
C {sg13g2_pr/rhigh.sym} 1100 660 0 0 {name=Rlt w=0.5e-6 l=259.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.77 MOhm} 1120 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 630 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1100 690 0 0 {name=l58 lab=vlo}
C {sg13g2_pr/rhigh.sym} 1100 800 0 0 {name=Rlb w=0.5e-6 l=551.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {1.63 MOhm, floor near VDD - 0.32 V} 1120 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 770 0 0 {name=l59 lab=vlo}
C {lab_pin.sym} 1100 830 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=Mp3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {75 nA, light on the divider} 1340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 630 0 1 {name=l61 lab=vdd33}
C {lab_pin.sym} 1280 660 0 0 {name=l62 lab=pd1}
C {lab_pin.sym} 1320 690 0 1 {name=l63 lab=vgn}
C {lab_pin.sym} 1320 660 0 1 {name=l64 lab=vdd33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=Mlo l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {level shift for the lower clamp} 1340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 770 0 1 {name=l65 lab=vgn}
C {lab_pin.sym} 1280 800 0 0 {name=l66 lab=vgn}
C {lab_pin.sym} 1320 830 0 1 {name=l67 lab=vlo}
C {lab_pin.sym} 1320 800 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=Mcl l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Lower clamp fed from vdd, not vdd33, to avoid a path into a dead vdd33.} 1640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l70 lab=vgn}
C {lab_pin.sym} 1620 830 0 1 {name=l71 lab=ea_out}
C {lab_pin.sym} 1620 800 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=Cww model=cparasitic C=30f spiceprefix=X}
T {well wire} 1920 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -30 0 0 {name=l73 lab=ea_out}
C {lab_pin.sym} 1900 30 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=Cwr model=cparasitic C=10f spiceprefix=X}
T {replica drain wire} 2120 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 0 {name=l75 lab=rd}
C {lab_pin.sym} 2100 30 0 0 {name=l76 lab=vss}
