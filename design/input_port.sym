v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=in_p dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=in_n dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=out_p dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=out_n dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vb1 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 -150 -40 -130 -40 {}
T {in_p} -125 -46 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
T {in_n} -125 -6 0 0 0.2 0.2 {}
L 7 130 -40 150 -40 {}
T {out_p} 125 -46 0 1 0.2 0.2 {}
L 7 130 0 150 0 {}
T {out_n} 125 -6 0 1 0.2 0.2 {}
L 7 0 -80 0 -60 {}
T {vb1} -10 -56 0 0 0.2 0.2 {}
L 7 0 60 0 80 {}
T {vss} -10 42 0 0 0.2 0.2 {}
T {@symname} -125 90 0 0 0.3 0.3 {}
T {@name} -125 -110 0 0 0.3 0.3 {}
