v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -420 -300 0 0 {name=p1 lab=s1_p}
C {devices/ipin.sym} -420 -270 0 0 {name=p2 lab=s1_n}
C {devices/ipin.sym} -420 -240 0 0 {name=p3 lab=d1_p}
C {devices/ipin.sym} -420 -210 0 0 {name=p4 lab=d1_n}
C {devices/opin.sym} -300 -180 0 0 {name=p5 lab=sum_p}
C {devices/opin.sym} -300 -150 0 0 {name=p6 lab=sum_n}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=dif_p}
C {devices/opin.sym} -300 -90 0 0 {name=p8 lab=dif_n}
C {devices/ipin.sym} -420 -60 0 0 {name=p9 lab=vb2}
C {devices/iopin.sym} -300 -30 0 0 {name=p10 lab=vss}
T {PORTS} -560 -360 0 0 0.4 0.4 {}
T {INTERSTAGE COUPLING} -60 790 0 0 0.4 0.4 {}
N 0 870 0 850 {lab=s1_p}
C {devices/lab_pin.sym} 0 850 0 0 {name=l69 sig_type=std_logic lab=s1_p}
N 0 930 0 950 {lab=sum_p}
C {devices/lab_pin.sym} 0 950 0 0 {name=l70 sig_type=std_logic lab=sum_p}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CSP
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
T {0.94 pF, 40:1 over
the quad gate} -60 980 0 0 0.25 0.25 {}
N 260 870 260 850 {lab=s1_n}
C {devices/lab_pin.sym} 260 850 0 0 {name=l71 sig_type=std_logic lab=s1_n}
N 260 930 260 950 {lab=sum_n}
C {devices/lab_pin.sym} 260 950 0 0 {name=l72 sig_type=std_logic lab=sum_n}
C {sg13g2_pr/cap_cmim.sym} 260 900 0 0 {name=CSN
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
T {matched to CSP} 200 980 0 0 0.25 0.25 {}
N 520 870 520 850 {lab=d1_p}
C {devices/lab_pin.sym} 520 850 0 0 {name=l73 sig_type=std_logic lab=d1_p}
N 520 930 520 950 {lab=dif_p}
C {devices/lab_pin.sym} 520 950 0 0 {name=l74 sig_type=std_logic lab=dif_p}
C {sg13g2_pr/cap_cmim.sym} 520 900 0 0 {name=CDP
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
T {matched to CSP} 460 980 0 0 0.25 0.25 {}
N 780 870 780 850 {lab=d1_n}
C {devices/lab_pin.sym} 780 850 0 0 {name=l75 sig_type=std_logic lab=d1_n}
N 780 930 780 950 {lab=dif_n}
C {devices/lab_pin.sym} 780 950 0 0 {name=l76 sig_type=std_logic lab=dif_n}
C {sg13g2_pr/cap_cmim.sym} 780 900 0 0 {name=CDN
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
T {matched to CSP} 720 980 0 0 0.25 0.25 {}
T {QUAD GATE BIAS} 1000 790 0 0 0.4 0.4 {}
N 1060 870 1060 850 {lab=vb2}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l77 sig_type=std_logic lab=vb2}
N 1060 930 1060 950 {lab=sum_p}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l78 sig_type=std_logic lab=sum_p}
C {sg13g2_pr/rppd.sym} 1060 900 0 0 {name=RSP
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {19.7 kohm, 19 ns
with 0.94 pF} 1000 980 0 0 0.25 0.25 {}
N 1320 870 1320 850 {lab=vb2}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l79 sig_type=std_logic lab=vb2}
N 1320 930 1320 950 {lab=sum_n}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l80 sig_type=std_logic lab=sum_n}
C {sg13g2_pr/rppd.sym} 1320 900 0 0 {name=RSN
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSP} 1260 980 0 0 0.25 0.25 {}
N 1580 870 1580 850 {lab=vb2}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l81 sig_type=std_logic lab=vb2}
N 1580 930 1580 950 {lab=dif_p}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l82 sig_type=std_logic lab=dif_p}
C {sg13g2_pr/rppd.sym} 1580 900 0 0 {name=RDP
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSP} 1520 980 0 0 0.25 0.25 {}
N 1840 870 1840 850 {lab=vb2}
C {devices/lab_pin.sym} 1840 850 0 0 {name=l83 sig_type=std_logic lab=vb2}
N 1840 930 1840 950 {lab=dif_n}
C {devices/lab_pin.sym} 1840 950 0 0 {name=l84 sig_type=std_logic lab=dif_n}
C {sg13g2_pr/rppd.sym} 1840 900 0 0 {name=RDN
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSP} 1780 980 0 0 0.25 0.25 {}
