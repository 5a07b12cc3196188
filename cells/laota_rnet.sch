v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GAIN NETWORK} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=in_p}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=in_n}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=sum_p}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=sum_n}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=out_p}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=out_n}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rip w=0.5e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 kOhm} 20 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sum_n}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rfp w=0.5e-6 l=311.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {160 kOhm, gain 4 with the 10 kOhm source} 220 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=out_p}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=sum_n}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rin w=0.5e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 kOhm} 20 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=sum_p}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=Rfn w=0.5e-6 l=311.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {160 kOhm} 220 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 170 0 0 {name=l7 lab=out_n}
C {lab_pin.sym} 200 230 0 0 {name=l8 lab=sum_p}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=Csn model=cparasitic C=20f spiceprefix=X}
T {summing node wire} 520 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=sum_n}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=Csp model=cparasitic C=20f spiceprefix=X}
T {summing node wire} 520 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 170 0 0 {name=l11 lab=sum_p}
C {lab_pin.sym} 500 230 0 0 {name=l12 lab=vss}
