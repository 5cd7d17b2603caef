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
T {Each sum gate is bridged to both dif gates, and the IF takes the sum gates
against the dif gates. Its noise therefore sees 2.1 kohm at each gate, while the
RF and the LO each see 4.2 kohm. Every bridge has its own tap, so the RF and LO
sides keep the same DC resistance, as the frozen-LO noise bench assumes.} 1000 660 0 0 0.25 0.25 {}
N 1060 870 1060 850 {lab=vb2}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l77 sig_type=std_logic lab=vb2}
N 1060 930 1060 950 {lab=mid_pn}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l78 sig_type=std_logic lab=mid_pn}
C {sg13g2_pr/rppd.sym} 1060 900 0 0 {name=RTPN
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {19.4 kohm, common
mode only} 1000 980 0 0 0.25 0.25 {}
N 1320 870 1320 850 {lab=sum_p}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l79 sig_type=std_logic lab=sum_p}
N 1320 930 1320 950 {lab=mid_pn}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l80 sig_type=std_logic lab=mid_pn}
C {sg13g2_pr/rppd.sym} 1320 900 0 0 {name=RSPN
w=0.5u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {4.2 kohm, IF noise
against RF and LO loss} 1260 980 0 0 0.25 0.25 {}
N 1580 870 1580 850 {lab=mid_pn}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l81 sig_type=std_logic lab=mid_pn}
N 1580 930 1580 950 {lab=dif_n}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l82 sig_type=std_logic lab=dif_n}
C {sg13g2_pr/rppd.sym} 1580 900 0 0 {name=RDPN
w=0.5u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSPN} 1520 980 0 0 0.25 0.25 {}
N 1840 870 1840 850 {lab=vb2}
C {devices/lab_pin.sym} 1840 850 0 0 {name=l83 sig_type=std_logic lab=vb2}
N 1840 930 1840 950 {lab=mid_np}
C {devices/lab_pin.sym} 1840 950 0 0 {name=l84 sig_type=std_logic lab=mid_np}
C {sg13g2_pr/rppd.sym} 1840 900 0 0 {name=RTNP
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RTPN} 1780 980 0 0 0.25 0.25 {}
N 2100 870 2100 850 {lab=sum_n}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l85 sig_type=std_logic lab=sum_n}
N 2100 930 2100 950 {lab=mid_np}
C {devices/lab_pin.sym} 2100 950 0 0 {name=l86 sig_type=std_logic lab=mid_np}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=RSNP
w=0.5u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSPN} 2040 980 0 0 0.25 0.25 {}
N 2360 870 2360 850 {lab=mid_np}
C {devices/lab_pin.sym} 2360 850 0 0 {name=l87 sig_type=std_logic lab=mid_np}
N 2360 930 2360 950 {lab=dif_p}
C {devices/lab_pin.sym} 2360 950 0 0 {name=l88 sig_type=std_logic lab=dif_p}
C {sg13g2_pr/rppd.sym} 2360 900 0 0 {name=RDNP
w=0.5u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSPN} 2300 980 0 0 0.25 0.25 {}
N 2620 870 2620 850 {lab=vb2}
C {devices/lab_pin.sym} 2620 850 0 0 {name=l89 sig_type=std_logic lab=vb2}
N 2620 930 2620 950 {lab=mid_pp}
C {devices/lab_pin.sym} 2620 950 0 0 {name=l90 sig_type=std_logic lab=mid_pp}
C {sg13g2_pr/rppd.sym} 2620 900 0 0 {name=RTPP
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RTPN} 2560 980 0 0 0.25 0.25 {}
N 2880 870 2880 850 {lab=sum_p}
C {devices/lab_pin.sym} 2880 850 0 0 {name=l91 sig_type=std_logic lab=sum_p}
N 2880 930 2880 950 {lab=mid_pp}
C {devices/lab_pin.sym} 2880 950 0 0 {name=l92 sig_type=std_logic lab=mid_pp}
C {sg13g2_pr/rppd.sym} 2880 900 0 0 {name=RSPP
w=0.5u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSPN} 2820 980 0 0 0.25 0.25 {}
N 3140 870 3140 850 {lab=mid_pp}
C {devices/lab_pin.sym} 3140 850 0 0 {name=l93 sig_type=std_logic lab=mid_pp}
N 3140 930 3140 950 {lab=dif_p}
C {devices/lab_pin.sym} 3140 950 0 0 {name=l94 sig_type=std_logic lab=dif_p}
C {sg13g2_pr/rppd.sym} 3140 900 0 0 {name=RDPP
w=0.5u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSPN} 3080 980 0 0 0.25 0.25 {}
N 3400 870 3400 850 {lab=vb2}
C {devices/lab_pin.sym} 3400 850 0 0 {name=l95 sig_type=std_logic lab=vb2}
N 3400 930 3400 950 {lab=mid_nn}
C {devices/lab_pin.sym} 3400 950 0 0 {name=l96 sig_type=std_logic lab=mid_nn}
C {sg13g2_pr/rppd.sym} 3400 900 0 0 {name=RTNN
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RTPN} 3340 980 0 0 0.25 0.25 {}
N 3660 870 3660 850 {lab=sum_n}
C {devices/lab_pin.sym} 3660 850 0 0 {name=l97 sig_type=std_logic lab=sum_n}
N 3660 930 3660 950 {lab=mid_nn}
C {devices/lab_pin.sym} 3660 950 0 0 {name=l98 sig_type=std_logic lab=mid_nn}
C {sg13g2_pr/rppd.sym} 3660 900 0 0 {name=RSNN
w=0.5u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSPN} 3600 980 0 0 0.25 0.25 {}
N 3920 870 3920 850 {lab=mid_nn}
C {devices/lab_pin.sym} 3920 850 0 0 {name=l99 sig_type=std_logic lab=mid_nn}
N 3920 930 3920 950 {lab=dif_n}
C {devices/lab_pin.sym} 3920 950 0 0 {name=l100 sig_type=std_logic lab=dif_n}
C {sg13g2_pr/rppd.sym} 3920 900 0 0 {name=RDNN
w=0.5u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to RSPN} 3860 980 0 0 0.25 0.25 {}
