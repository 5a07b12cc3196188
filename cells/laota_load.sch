v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STAGE 1 LOAD} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=d1a}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=d1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2a l=5.6u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 uA at gm/ID 8.5, long for output resistance; W*L 15.7 um2 since its gm is near the pair gm and its offset counts alike} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cmid}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2b l=5.6u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M2a} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=d1b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=cmid}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1a w=0.5e-6 l=1014.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {3 MOhm, well above the load nMOS output resistance} 420 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=d1a}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=cmid}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1b w=0.5e-6 l=1014.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matches R1a} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=d1b}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=cmid}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=Cwa model=cparasitic C=10f spiceprefix=X}
T {d1 wire} 820 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=d1a}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=Cwb model=cparasitic C=10f spiceprefix=X}
T {d1b wire} 1040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=d1b}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=vss}
