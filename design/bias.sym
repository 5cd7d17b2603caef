v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
B 5 147.5 -62.5 152.5 -57.5 {name=nbias dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=vb1 dir=out}
B 5 147.5 17.5 152.5 22.5 {name=vb2 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=pd dir=in}
L 7 130 -60 150 -60 {}
T {nbias} 125 -66 0 1 0.2 0.2 {}
L 7 130 -20 150 -20 {}
T {vb1} 125 -26 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
T {vb2} 125 14 0 1 0.2 0.2 {}
L 7 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
T {vss} 5 62 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
T {pd} -125 -6 0 0 0.2 0.2 {}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -100 0 0 0.2 0.2 {}
