v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 80 -60 100 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_p dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in_n dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=sum_p dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=sum_n dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=out_p dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out_n dir=in}
T {@symname} -60 40 0 0 0.3 0.3 {}
T {@name} -60 -110 0 0 0.3 0.3 {}
