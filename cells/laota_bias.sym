v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=vdd33 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=bn dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=en_i dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=enb dir=out}
B 5 77.5 17.5 82.5 22.5 {name=en33 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=vsw dir=out}
T {@symname} -60 80 0 0 0.3 0.3 {}
T {@name} -60 -150 0 0 0.3 0.3 {}
