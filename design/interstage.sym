v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 -130 140 130 140 {}
L 4 -130 -140 -130 140 {}
L 4 130 -140 130 140 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=s1_p dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=s1_n dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=d1_p dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=d1_n dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=vb2 dir=in}
B 5 147.5 -122.5 152.5 -117.5 {name=sum_p dir=out}
B 5 147.5 -82.5 152.5 -77.5 {name=sum_n dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=dif_p dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=dif_n dir=out}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 7 -150 -120 -130 -120 {}
T {s1_p} -125 -126 0 0 0.2 0.2 {}
L 7 -150 -80 -130 -80 {}
T {s1_n} -125 -86 0 0 0.2 0.2 {}
L 7 -150 -40 -130 -40 {}
T {d1_p} -125 -46 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
T {d1_n} -125 -6 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
T {vb2} -125 34 0 0 0.2 0.2 {}
L 7 130 -120 150 -120 {}
T {sum_p} 125 -126 0 1 0.2 0.2 {}
L 7 130 -80 150 -80 {}
T {sum_n} 125 -86 0 1 0.2 0.2 {}
L 7 130 -40 150 -40 {}
T {dif_p} 125 -46 0 1 0.2 0.2 {}
L 7 130 0 150 0 {}
T {dif_n} 125 -6 0 1 0.2 0.2 {}
L 7 0 140 0 160 {}
T {vss} -10 122 0 0 0.2 0.2 {}
T {@symname} -125 170 0 0 0.3 0.3 {}
T {@name} -125 -190 0 0 0.3 0.3 {}
