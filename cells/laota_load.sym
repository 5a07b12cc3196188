v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d1a dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=d1b dir=inout}
T {@symname} -50 20 0 0 0.3 0.3 {}
T {@name} -50 -90 0 0 0.3 0.3 {}
