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
B 5 -152.5 -62.5 -147.5 -57.5 {name=in_p dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=in_n dir=in}
B 5 147.5 -62.5 152.5 -57.5 {name=if_p dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=if_n dir=out}
B 5 -152.5 17.5 -147.5 22.5 {name=nbias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 -150 -60 -130 -60 {}
T {in_p} -125 -66 0 0 0.2 0.2 {}
L 7 -150 -20 -130 -20 {}
T {in_n} -125 -26 0 0 0.2 0.2 {}
L 7 130 -60 150 -60 {}
T {if_p} 125 -66 0 1 0.2 0.2 {}
L 7 130 -20 150 -20 {}
T {if_n} 125 -26 0 1 0.2 0.2 {}
L 7 -150 20 -130 20 {}
T {nbias} -125 14 0 0 0.2 0.2 {}
L 7 0 -100 0 -80 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
T {vss} -10 62 0 0 0.2 0.2 {}
T {@symname} -125 110 0 0 0.3 0.3 {}
T {@name} -125 -130 0 0 0.3 0.3 {}
