v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -300 0 0 {name=p1 lab=nbias}
C {devices/opin.sym} -300 -270 0 0 {name=p2 lab=vb1}
C {devices/opin.sym} -300 -240 0 0 {name=p3 lab=vb2}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=pd}
T {PORTS} -560 -360 0 0 0.4 0.4 {}
T {BETA MULTIPLIER} -60 -160 0 0 0.4 0.4 {}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l10 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=pg}
C {devices/lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=pg}
N 20 30 20 50 {lab=n1}
C {devices/lab_pin.sym} 20 50 0 0 {name=l12 sig_type=std_logic lab=n1}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror, l=0.5u for rout} -60 80 0 0 0.25 0.25 {}
N 280 -30 280 -50 {lab=vdd}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 240 0 220 0 {lab=pg}
C {devices/lab_pin.sym} 220 0 0 0 {name=l15 sig_type=std_logic lab=pg}
N 280 30 280 50 {lab=pg}
C {devices/lab_pin.sym} 280 50 0 0 {name=l16 sig_type=std_logic lab=pg}
N 280 0 300 0 {lab=vdd}
C {devices/lab_pin.sym} 300 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MP1} 200 80 0 0 0.25 0.25 {}
N 20 270 20 250 {lab=n1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l18 sig_type=std_logic lab=n1}
N -20 300 -40 300 {lab=n1}
C {devices/lab_pin.sym} -40 300 0 0 {name=l19 sig_type=std_logic lab=n1}
N 20 330 20 350 {lab=vss}
C {devices/lab_pin.sym} 20 350 0 0 {name=l20 sig_type=std_logic lab=vss}
N 20 300 40 300 {lab=vss}
C {devices/lab_pin.sym} 40 300 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MREF
w=10u
l=0.35u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {reference, 50 uA at tt;
3.5 um2 against threshold mismatch, short enough
to keep the current's rise with temperature small} -60 380 0 0 0.25 0.25 {}
N 280 270 280 250 {lab=pg}
C {devices/lab_pin.sym} 280 250 0 0 {name=l22 sig_type=std_logic lab=pg}
N 240 300 220 300 {lab=n1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l23 sig_type=std_logic lab=n1}
N 280 330 280 350 {lab=nrb}
C {devices/lab_pin.sym} 280 350 0 0 {name=l24 sig_type=std_logic lab=nrb}
N 280 300 300 300 {lab=vss}
C {devices/lab_pin.sym} 300 300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MK
w=80u
l=0.35u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=16.7p ad=15.2p ps=96.68u pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {K = 8, fingers as in MREF;
K = 8 passes about half of the pMOS
mirror's mismatch into the current, K = 4 all of it} 200 380 0 0 0.25 0.25 {}
N 520 270 520 250 {lab=nrb}
C {devices/lab_pin.sym} 520 250 0 0 {name=l26 sig_type=std_logic lab=nrb}
N 520 330 520 350 {lab=nrs}
C {devices/lab_pin.sym} 520 350 0 0 {name=l27 sig_type=std_logic lab=nrs}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=RB
w=2u
l=5.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {Rb, 0.7 kohm of rppd in series
with 1.2 kohm of rsil; 50 uA at tt} 460 380 0 0 0.25 0.25 {}
N 640 270 640 250 {lab=nrs}
C {devices/lab_pin.sym} 640 250 0 0 {name=l112 sig_type=std_logic lab=nrs}
N 640 330 640 350 {lab=nrs1}
C {devices/lab_pin.sym} 640 350 0 0 {name=l113 sig_type=std_logic lab=nrs1}
C {sg13g2_pr/rsil.sym} 640 300 0 0 {name=RSA
w=0.5u
l=16.93u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
T {+3100 ppm/K of rsil takes back most of the
rise of the current from -40 C to 85 C, which
the follower sinks cannot take at 1.08 V} 580 420 0 0 0.25 0.25 {}
T {START-UP} 780 -160 0 0 0.4 0.4 {}
N 820 -30 820 -50 {lab=vdd}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l28 sig_type=std_logic lab=vdd}
N 780 0 760 0 {lab=pd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l29 sig_type=std_logic lab=pd}
N 820 30 820 50 {lab=su}
C {devices/lab_pin.sym} 820 50 0 0 {name=l30 sig_type=std_logic lab=su}
N 820 0 840 0 {lab=vdd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MS2
w=0.5u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak pull-up, about 1.7 uA at tt,
cut by pd} 740 80 0 0 0.25 0.25 {}
N 820 270 820 250 {lab=su}
C {devices/lab_pin.sym} 820 250 0 0 {name=l32 sig_type=std_logic lab=su}
N 780 300 760 300 {lab=n1}
C {devices/lab_pin.sym} 760 300 0 0 {name=l33 sig_type=std_logic lab=n1}
N 820 330 820 350 {lab=vss}
C {devices/lab_pin.sym} 820 350 0 0 {name=l34 sig_type=std_logic lab=vss}
N 820 300 840 300 {lab=vss}
C {devices/lab_pin.sym} 840 300 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS3
w=1.67u
l=0.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.568p ad=0.568p ps=4.02u pd=4.02u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls su low once MREF conducts;
MREF's length and one sixth of its width, so that
su falls at every corner. A shorter MS3 stays off
at ss_cold, and MS1 then runs backwards from n1 to pg
and holds the loop near 60 % of its current} 740 380 0 0 0.25 0.25 {}
N 1080 270 1080 250 {lab=pg}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l36 sig_type=std_logic lab=pg}
N 1040 300 1020 300 {lab=su}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l37 sig_type=std_logic lab=su}
N 1080 330 1080 350 {lab=n1}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l38 sig_type=std_logic lab=n1}
N 1080 300 1100 300 {lab=vss}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 300 0 0 {name=MS1
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {draws current from pg into n1
while the loop is dead} 1000 380 0 0 0.25 0.25 {}
T {TAIL BIAS} 1300 -160 0 0 0.4 0.4 {}
N 1340 -30 1340 -50 {lab=vdd}
C {devices/lab_pin.sym} 1340 -50 0 0 {name=l40 sig_type=std_logic lab=vdd}
N 1300 0 1280 0 {lab=pg}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l41 sig_type=std_logic lab=pg}
N 1340 30 1340 50 {lab=nbias}
C {devices/lab_pin.sym} 1340 50 0 0 {name=l42 sig_type=std_logic lab=nbias}
N 1340 0 1360 0 {lab=vdd}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MP3
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MP1} 1260 80 0 0 0.25 0.25 {}
N 1340 270 1340 250 {lab=nbias}
C {devices/lab_pin.sym} 1340 250 0 0 {name=l44 sig_type=std_logic lab=nbias}
N 1300 300 1280 300 {lab=nbias}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l45 sig_type=std_logic lab=nbias}
N 1340 330 1340 350 {lab=vss}
C {devices/lab_pin.sym} 1340 350 0 0 {name=l46 sig_type=std_logic lab=vss}
N 1340 300 1360 300 {lab=vss}
C {devices/lab_pin.sym} 1360 300 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=MN
w=6u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {unit of every tail and sink} 1260 380 0 0 0.25 0.25 {}
T {VB1 REPLICA} -60 490 0 0 0.4 0.4 {}
N 20 570 20 550 {lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l48 sig_type=std_logic lab=vdd}
N -20 600 -40 600 {lab=pg}
C {devices/lab_pin.sym} -40 600 0 0 {name=l49 sig_type=std_logic lab=pg}
N 20 630 20 650 {lab=vb1}
C {devices/lab_pin.sym} 20 650 0 0 {name=l50 sig_type=std_logic lab=vb1}
N 20 600 40 600 {lab=vdd}
C {devices/lab_pin.sym} 40 600 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP4
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {25 uA} -60 680 0 0 0.25 0.25 {}
N 20 870 20 850 {lab=vb1}
C {devices/lab_pin.sym} 20 850 0 0 {name=l52 sig_type=std_logic lab=vb1}
N -20 900 -40 900 {lab=vb1}
C {devices/lab_pin.sym} -40 900 0 0 {name=l53 sig_type=std_logic lab=vb1}
N 20 930 20 950 {lab=s1r}
C {devices/lab_pin.sym} 20 950 0 0 {name=l54 sig_type=std_logic lab=s1r}
N 20 900 40 900 {lab=vss}
C {devices/lab_pin.sym} 40 900 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M1R
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {M11 at one fourteenth} -60 980 0 0 0.25 0.25 {}
N 260 870 260 850 {lab=s1r}
C {devices/lab_pin.sym} 260 850 0 0 {name=l56 sig_type=std_logic lab=s1r}
N 260 930 260 950 {lab=s1r1}
C {devices/lab_pin.sym} 260 950 0 0 {name=l57 sig_type=std_logic lab=s1r1}
C {sg13g2_pr/rppd.sym} 260 900 0 0 {name=R1RA
w=1u
l=13.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {copies the stage-1 tail voltage, 0.24 V} 200 980 0 0 0.25 0.25 {}
N 520 870 520 850 {lab=vb1}
C {devices/lab_pin.sym} 520 850 0 0 {name=l58 sig_type=std_logic lab=vb1}
N 520 930 520 950 {lab=vss}
C {devices/lab_pin.sym} 520 950 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 900 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
T {0.6 pF, return for the gate resistors} 460 980 0 0 0.25 0.25 {}
T {VB2 REPLICA} 780 490 0 0 0.4 0.4 {}
N 820 570 820 550 {lab=vdd}
C {devices/lab_pin.sym} 820 550 0 0 {name=l60 sig_type=std_logic lab=vdd}
N 780 600 760 600 {lab=pg}
C {devices/lab_pin.sym} 760 600 0 0 {name=l61 sig_type=std_logic lab=pg}
N 820 630 820 650 {lab=vb2}
C {devices/lab_pin.sym} 820 650 0 0 {name=l62 sig_type=std_logic lab=vb2}
N 820 600 840 600 {lab=vdd}
C {devices/lab_pin.sym} 840 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP5
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {25 uA} 740 680 0 0 0.25 0.25 {}
N 820 870 820 850 {lab=vb2}
C {devices/lab_pin.sym} 820 850 0 0 {name=l64 sig_type=std_logic lab=vb2}
N 780 900 760 900 {lab=vb2}
C {devices/lab_pin.sym} 760 900 0 0 {name=l65 sig_type=std_logic lab=vb2}
N 820 930 820 950 {lab=s2r}
C {devices/lab_pin.sym} 820 950 0 0 {name=l66 sig_type=std_logic lab=s2r}
N 820 900 840 900 {lab=vss}
C {devices/lab_pin.sym} 840 900 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M2R
w=1.5u
l=0.26u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {M21 at one quarter} 740 980 0 0 0.25 0.25 {}
N 1060 870 1060 850 {lab=s2r}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l68 sig_type=std_logic lab=s2r}
N 1060 930 1060 950 {lab=s2r1}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l69 sig_type=std_logic lab=s2r1}
C {sg13g2_pr/rppd.sym} 1060 900 0 0 {name=R2RA
w=1u
l=14.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {copies the quad tail voltage, 0.28 V} 1000 980 0 0 0.25 0.25 {}
N 1320 870 1320 850 {lab=vb2}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l70 sig_type=std_logic lab=vb2}
N 1320 930 1320 950 {lab=vss}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 900 0 0 {name=C2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
T {0.6 pF, return for the quad gate resistors} 1260 980 0 0 0.25 0.25 {}
T {POWER-DOWN} -60 1090 0 0 0.4 0.4 {}
N 20 1170 20 1150 {lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l80 sig_type=std_logic lab=vdd}
N -20 1200 -40 1200 {lab=pd}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l81 sig_type=std_logic lab=pd}
N 20 1230 20 1250 {lab=pd_b}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l82 sig_type=std_logic lab=pd_b}
N 20 1200 40 1200 {lab=vdd}
C {devices/lab_pin.sym} 40 1200 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MI1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {inverter} -60 1280 0 0 0.25 0.25 {}
N 20 1470 20 1450 {lab=pd_b}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l84 sig_type=std_logic lab=pd_b}
N -20 1500 -40 1500 {lab=pd}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l85 sig_type=std_logic lab=pd}
N 20 1530 20 1550 {lab=vss}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l86 sig_type=std_logic lab=vss}
N 20 1500 40 1500 {lab=vss}
C {devices/lab_pin.sym} 40 1500 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MI2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 280 1170 280 1150 {lab=vdd}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l88 sig_type=std_logic lab=vdd}
N 240 1200 220 1200 {lab=pd_b}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l89 sig_type=std_logic lab=pd_b}
N 280 1230 280 1250 {lab=pg}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l90 sig_type=std_logic lab=pg}
N 280 1200 300 1200 {lab=vdd}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MU1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds the mirror off} 200 1280 0 0 0.25 0.25 {}
N 540 1470 540 1450 {lab=n1}
C {devices/lab_pin.sym} 540 1450 0 0 {name=l92 sig_type=std_logic lab=n1}
N 500 1500 480 1500 {lab=pd}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l93 sig_type=std_logic lab=pd}
N 540 1530 540 1550 {lab=vss}
C {devices/lab_pin.sym} 540 1550 0 0 {name=l94 sig_type=std_logic lab=vss}
N 540 1500 560 1500 {lab=vss}
C {devices/lab_pin.sym} 560 1500 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MD1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 800 1470 800 1450 {lab=nbias}
C {devices/lab_pin.sym} 800 1450 0 0 {name=l96 sig_type=std_logic lab=nbias}
N 760 1500 740 1500 {lab=pd}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l97 sig_type=std_logic lab=pd}
N 800 1530 800 1550 {lab=vss}
C {devices/lab_pin.sym} 800 1550 0 0 {name=l98 sig_type=std_logic lab=vss}
N 800 1500 820 1500 {lab=vss}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1500 0 0 {name=MD2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1060 1470 1060 1450 {lab=vb1}
C {devices/lab_pin.sym} 1060 1450 0 0 {name=l100 sig_type=std_logic lab=vb1}
N 1020 1500 1000 1500 {lab=pd}
C {devices/lab_pin.sym} 1000 1500 0 0 {name=l101 sig_type=std_logic lab=pd}
N 1060 1530 1060 1550 {lab=vss}
C {devices/lab_pin.sym} 1060 1550 0 0 {name=l102 sig_type=std_logic lab=vss}
N 1060 1500 1080 1500 {lab=vss}
C {devices/lab_pin.sym} 1080 1500 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=MD3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 1470 1320 1450 {lab=vb2}
C {devices/lab_pin.sym} 1320 1450 0 0 {name=l104 sig_type=std_logic lab=vb2}
N 1280 1500 1260 1500 {lab=pd}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l105 sig_type=std_logic lab=pd}
N 1320 1530 1320 1550 {lab=vss}
C {devices/lab_pin.sym} 1320 1550 0 0 {name=l106 sig_type=std_logic lab=vss}
N 1320 1500 1340 1500 {lab=vss}
C {devices/lab_pin.sym} 1340 1500 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1500 0 0 {name=MD4
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 1470 1580 1450 {lab=su}
C {devices/lab_pin.sym} 1580 1450 0 0 {name=l108 sig_type=std_logic lab=su}
N 1540 1500 1520 1500 {lab=pd}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l109 sig_type=std_logic lab=pd}
N 1580 1530 1580 1550 {lab=vss}
C {devices/lab_pin.sym} 1580 1550 0 0 {name=l110 sig_type=std_logic lab=vss}
N 1580 1500 1600 1500 {lab=vss}
C {devices/lab_pin.sym} 1600 1500 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=MD5
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pull n1, nbias, vb1, vb2 and su to vss;
off leakage is far below the 50 uA loop} 460 1580 0 0 0.25 0.25 {}
T {RESISTOR SEGMENTS} -60 1660 0 0 0.4 0.4 {}
T {RS, R1R and R2R are drawn as serial segments of one PCell, and each segment's heads count} -60 1700 0 0 0.25 0.25 {}
N 0 1770 0 1750 {lab=nrs1}
C {devices/lab_pin.sym} 0 1750 0 0 {name=l114 sig_type=std_logic lab=nrs1}
N 0 1830 0 1850 {lab=nrs2}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l115 sig_type=std_logic lab=nrs2}
C {sg13g2_pr/rsil.sym} 0 1800 0 0 {name=RSB
w=0.5u
l=16.93u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 120 1770 120 1750 {lab=nrs2}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l116 sig_type=std_logic lab=nrs2}
N 120 1830 120 1850 {lab=nrs3}
C {devices/lab_pin.sym} 120 1850 0 0 {name=l117 sig_type=std_logic lab=nrs3}
C {sg13g2_pr/rsil.sym} 120 1800 0 0 {name=RSC
w=0.5u
l=16.93u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 240 1770 240 1750 {lab=nrs3}
C {devices/lab_pin.sym} 240 1750 0 0 {name=l118 sig_type=std_logic lab=nrs3}
N 240 1830 240 1850 {lab=nrs4}
C {devices/lab_pin.sym} 240 1850 0 0 {name=l119 sig_type=std_logic lab=nrs4}
C {sg13g2_pr/rsil.sym} 240 1800 0 0 {name=RSD
w=0.5u
l=16.93u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 360 1770 360 1750 {lab=nrs4}
C {devices/lab_pin.sym} 360 1750 0 0 {name=l120 sig_type=std_logic lab=nrs4}
N 360 1830 360 1850 {lab=vss}
C {devices/lab_pin.sym} 360 1850 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 360 1800 0 0 {name=RSE
w=0.5u
l=16.93u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 540 1770 540 1750 {lab=s1r1}
C {devices/lab_pin.sym} 540 1750 0 0 {name=l122 sig_type=std_logic lab=s1r1}
N 540 1830 540 1850 {lab=s1r2}
C {devices/lab_pin.sym} 540 1850 0 0 {name=l123 sig_type=std_logic lab=s1r2}
C {sg13g2_pr/rppd.sym} 540 1800 0 0 {name=R1RB
w=1u
l=13.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 660 1770 660 1750 {lab=s1r2}
C {devices/lab_pin.sym} 660 1750 0 0 {name=l124 sig_type=std_logic lab=s1r2}
N 660 1830 660 1850 {lab=vss}
C {devices/lab_pin.sym} 660 1850 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 660 1800 0 0 {name=R1RC
w=1u
l=13.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 840 1770 840 1750 {lab=s2r1}
C {devices/lab_pin.sym} 840 1750 0 0 {name=l126 sig_type=std_logic lab=s2r1}
N 840 1830 840 1850 {lab=s2r2}
C {devices/lab_pin.sym} 840 1850 0 0 {name=l127 sig_type=std_logic lab=s2r2}
C {sg13g2_pr/rppd.sym} 840 1800 0 0 {name=R2RB
w=1u
l=14.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 960 1770 960 1750 {lab=s2r2}
C {devices/lab_pin.sym} 960 1750 0 0 {name=l128 sig_type=std_logic lab=s2r2}
N 960 1830 960 1850 {lab=vss}
C {devices/lab_pin.sym} 960 1850 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 1800 0 0 {name=R2RC
w=1u
l=14.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
