v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON-SOURCE STAGE 2 WITH MILLER COMPENSATION} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=d1a}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=d1b}
C {opin.sym} -300 -80 0 0 {name=p5 lab=out_p}
C {opin.sym} -300 -50 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=cmfb_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5a l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 times M2, 8 uA for loop gain against the 200 kOhm load} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d1a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M5b l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M5a} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=d1b}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6a l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 times the cmfb diode Mpb, 10.7 uA at the cmfb balance, so the stage-2 range of 6 to 15 uA stays inside its steering range} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=cmfb_in}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=out_n}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6b l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M6a} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=cmfb_in}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=out_p}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cca model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
T {2.2 pF, GBW 2.25 MHz with gm1 near 31 uS} 820 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=za}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=d1a}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rza w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {25 kOhm, a little over 1/gm5} 1020 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=out_n}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=za}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Ccb model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
T {matches Cca} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=zb}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=d1b}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rzb w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rza} 1440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 lab=out_p}
C {lab_pin.sym} 1400 30 0 0 {name=l24 lab=zb}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=Cwp model=cparasitic C=20f spiceprefix=X}
T {output wires} 1620 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 1600 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=Cwn model=cparasitic C=20f spiceprefix=X}
T {out_n wire} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=l27 lab=out_n}
C {lab_pin.sym} 1800 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Cwc model=cparasitic C=10f spiceprefix=X}
T {cmfb line} 2020 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l29 lab=cmfb_in}
C {lab_pin.sym} 2000 30 0 0 {name=l30 lab=vss}
