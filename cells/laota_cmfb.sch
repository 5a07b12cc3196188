v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OUTPUT COMMON-MODE FEEDBACK} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=out_p}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=out_n}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=bn}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=en_i}
C {opin.sym} -300 -20 0 0 {name=p7 lab=cmfb_out}
T {SENSE AND REFERENCE} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rsp w=0.5e-6 l=676.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {2 MOhm, light against rf} 20 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=cms}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=Rsn w=0.5e-6 l=676.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matches Rsp} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=out_n}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Csp model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {0.1 pF, cancels the sense pole} 420 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Csn model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {matches Csp} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=out_n}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=cms}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=Rvt w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {VDD/2 divider, 0.6 uA} 820 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vref}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=Rvb w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matches Rvt, VDD/2} 1020 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=vss}
T {ERROR AMPLIFIER} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mc1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, low VGS for a VDD/2 input} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=pa}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=cms}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=cs}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mc2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches Mc1} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=cmfb_out}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=cs}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mct l=8u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {eight bias units, 4 uA} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=cs}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mpa l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode load, 1.33 uA at balance} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=pa}
C {lab_pin.sym} 620 330 0 1 {name=l27 lab=pa}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Mpb l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches Mpa; M6 is 8 times it, so that balance sits at 10.7 uA, mid-way in the stage-2 current range} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=cmfb_out}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=cmfb_out}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=Mxa l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Half of Mpa, cross-coupled. It triples the gain of the diode loads and stays well short of latching with mismatch.} 640 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 580 460 0 0 {name=l40 lab=cmfb_out}
C {lab_pin.sym} 620 490 0 1 {name=l41 lab=pa}
C {lab_pin.sym} 620 460 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 460 0 0 {name=Mxb l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches Mxa} 840 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 780 460 0 0 {name=l44 lab=pa}
C {lab_pin.sym} 820 490 0 1 {name=l45 lab=cmfb_out}
C {lab_pin.sym} 820 460 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=Mpu l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds M6 off in power-down} 1040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=en_i}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=cmfb_out}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=Cwo model=cparasitic C=10f spiceprefix=X}
T {cmfb_out wire on this side of the M6 gate line} 1420 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=l37 lab=cmfb_out}
C {lab_pin.sym} 1400 30 0 0 {name=l38 lab=vss}
