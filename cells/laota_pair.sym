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
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vsp dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=enb dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sum_p dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sum_n dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=gr_p dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=gr_n dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=d1a dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=d1b dir=out}
B 5 77.5 17.5 82.5 22.5 {name=rd dir=out}
B 5 -2.5 117.5 2.5 122.5 {name=well dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
T {@symname} -60 60 0 0 0.3 0.3 {}
T {@name} -60 -150 0 0 0.3 0.3 {}
