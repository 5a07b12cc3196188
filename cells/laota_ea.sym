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
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd33 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=rd dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=bn dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=en33 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ea_out dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=clamp_hi dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=clamp_lo dir=inout}
T {@symname} -60 40 0 0 0.3 0.3 {}
T {@name} -60 -110 0 0 0.3 0.3 {}
