v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 -130 120 130 120 {}
L 4 -130 -120 -130 120 {}
L 4 130 -120 130 120 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=sum_p dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=sum_n dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=dif_p dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=dif_n dir=in}
B 5 147.5 -102.5 152.5 -97.5 {name=out_p dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=out_n dir=out}
B 5 -152.5 57.5 -147.5 62.5 {name=nbias dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 7 -150 -100 -130 -100 {}
T {sum_p} -125 -106 0 0 0.2 0.2 {}
L 7 -150 -60 -130 -60 {}
T {sum_n} -125 -66 0 0 0.2 0.2 {}
L 7 -150 -20 -130 -20 {}
T {dif_p} -125 -26 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
T {dif_n} -125 14 0 0 0.2 0.2 {}
L 7 130 -100 150 -100 {}
T {out_p} 125 -106 0 1 0.2 0.2 {}
L 7 130 -60 150 -60 {}
T {out_n} 125 -66 0 1 0.2 0.2 {}
L 7 -150 60 -130 60 {}
T {nbias} -125 54 0 0 0.2 0.2 {}
L 7 0 -140 0 -120 {}
T {vdd} -10 -116 0 0 0.2 0.2 {}
L 7 0 120 0 140 {}
T {vss} -10 102 0 0 0.2 0.2 {}
T {@symname} -125 150 0 0 0.3 0.3 {}
T {@name} -125 -170 0 0 0.3 0.3 {}
