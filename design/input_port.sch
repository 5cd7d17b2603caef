v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -420 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -420 -270 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 -240 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -420 -180 0 0 {name=p5 lab=vb1}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
T {PORTS} -560 -360 0 0 0.4 0.4 {}
T {TERMINATION} -60 -160 0 0 0.4 0.4 {}
N 0 -30 0 -50 {lab=in_p}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l7 sig_type=std_logic lab=in_p}
N 0 30 0 50 {lab=in_n}
C {devices/lab_pin.sym} 0 50 0 0 {name=l8 sig_type=std_logic lab=in_n}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT
w=4u
l=1.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {about 100 ohm across the pins} -60 80 0 0 0.25 0.25 {}
T {COUPLING} 240 -160 0 0 0.4 0.4 {}
N 300 -30 300 -50 {lab=out_p}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l9 sig_type=std_logic lab=out_p}
N 300 30 300 50 {lab=in_p}
C {devices/lab_pin.sym} 300 50 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CP
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X}
T {3.75 pF, 17 ohm at 2.45 GHz
Metal5 bottom plate on the pin} 240 80 0 0 0.25 0.25 {}
N 560 -30 560 -50 {lab=out_n}
C {devices/lab_pin.sym} 560 -50 0 0 {name=l11 sig_type=std_logic lab=out_n}
N 560 30 560 50 {lab=in_n}
C {devices/lab_pin.sym} 560 50 0 0 {name=l12 sig_type=std_logic lab=in_n}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CN
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X}
T {matched to CP} 500 80 0 0 0.25 0.25 {}
T {GATE BIAS} 760 -160 0 0 0.4 0.4 {}
N 820 -30 820 -50 {lab=vb1}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l13 sig_type=std_logic lab=vb1}
N 820 30 820 50 {lab=out_p}
C {devices/lab_pin.sym} 820 50 0 0 {name=l14 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=RBP
w=0.5u
l=9.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {5 kohm, 10 ns with 2 pF} 760 80 0 0 0.25 0.25 {}
N 1080 -30 1080 -50 {lab=vb1}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l15 sig_type=std_logic lab=vb1}
N 1080 30 1080 50 {lab=out_n}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l16 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RBN
w=0.5u
l=9.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RBP} 1020 80 0 0 0.25 0.25 {}
