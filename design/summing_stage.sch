v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -420 -300 0 0 {name=p1 lab=x_p}
C {devices/ipin.sym} -420 -270 0 0 {name=p2 lab=x_n}
C {devices/ipin.sym} -420 -240 0 0 {name=p3 lab=y_p}
C {devices/ipin.sym} -420 -210 0 0 {name=p4 lab=y_n}
C {devices/opin.sym} -300 -180 0 0 {name=p5 lab=s1_p}
C {devices/opin.sym} -300 -150 0 0 {name=p6 lab=s1_n}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=d1_p}
C {devices/opin.sym} -300 -90 0 0 {name=p8 lab=d1_n}
C {devices/ipin.sym} -420 -30 0 0 {name=p10 lab=nbias}
C {devices/iopin.sym} -300 0 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p12 lab=vss}
T {PORTS} -560 -360 0 0 0.4 0.4 {}
T {LOADS} -60 -160 0 0 0.4 0.4 {}
N 0 -30 0 -50 {lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 0 30 0 50 {lab=s1_p}
C {devices/lab_pin.sym} 0 50 0 0 {name=l14 sig_type=std_logic lab=s1_p}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1A
w=2u
l=4.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {650 ohm, 0.42 V drop, sets A1 with ro1} -60 80 0 0 0.25 0.25 {}
N 520 -30 520 -50 {lab=vdd}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 520 30 520 50 {lab=s1_n}
C {devices/lab_pin.sym} 520 50 0 0 {name=l16 sig_type=std_logic lab=s1_n}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1B
w=2u
l=4.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to R1A} 460 80 0 0 0.25 0.25 {}
N 1040 -30 1040 -50 {lab=vdd}
C {devices/lab_pin.sym} 1040 -50 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1040 30 1040 50 {lab=d1_p}
C {devices/lab_pin.sym} 1040 50 0 0 {name=l18 sig_type=std_logic lab=d1_p}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1C
w=2u
l=4.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to R1A} 980 80 0 0 0.25 0.25 {}
N 1560 -30 1560 -50 {lab=vdd}
C {devices/lab_pin.sym} 1560 -50 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1560 30 1560 50 {lab=d1_n}
C {devices/lab_pin.sym} 1560 50 0 0 {name=l20 sig_type=std_logic lab=d1_n}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R1D
w=2u
l=4.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {matched to R1A} 1500 80 0 0 0.25 0.25 {}
T {PAIRS A (RF) AND B (LO), SUM LOADS} -60 190 0 0 0.4 0.4 {}
N 20 270 20 250 {lab=s1_n}
C {devices/lab_pin.sym} 20 250 0 0 {name=l21 sig_type=std_logic lab=s1_n}
N -20 300 -40 300 {lab=x_p}
C {devices/lab_pin.sym} -40 300 0 0 {name=l22 sig_type=std_logic lab=x_p}
N 20 330 20 350 {lab=ta}
C {devices/lab_pin.sym} 20 350 0 0 {name=l23 sig_type=std_logic lab=ta}
N 20 300 40 300 {lab=vss}
C {devices/lab_pin.sym} 40 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M11
w=42u
l=0.13u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.08p ad=7.98p ps=61.76u pd=46.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gm/Id near 14 at 320 uA, two slots of six} -60 380 0 0 0.25 0.25 {}
N 280 270 280 250 {lab=s1_p}
C {devices/lab_pin.sym} 280 250 0 0 {name=l25 sig_type=std_logic lab=s1_p}
N 240 300 220 300 {lab=x_n}
C {devices/lab_pin.sym} 220 300 0 0 {name=l26 sig_type=std_logic lab=x_n}
N 280 330 280 350 {lab=ta}
C {devices/lab_pin.sym} 280 350 0 0 {name=l27 sig_type=std_logic lab=ta}
N 280 300 300 300 {lab=vss}
C {devices/lab_pin.sym} 300 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=M12
w=42u
l=0.13u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.08p ad=7.98p ps=61.76u pd=46.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M11} 200 380 0 0 0.25 0.25 {}
N 540 270 540 250 {lab=s1_n}
C {devices/lab_pin.sym} 540 250 0 0 {name=l29 sig_type=std_logic lab=s1_n}
N 500 300 480 300 {lab=y_p}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 sig_type=std_logic lab=y_p}
N 540 330 540 350 {lab=tb}
C {devices/lab_pin.sym} 540 350 0 0 {name=l31 sig_type=std_logic lab=tb}
N 540 300 560 300 {lab=vss}
C {devices/lab_pin.sym} 560 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M13
w=42u
l=0.13u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.08p ad=7.98p ps=61.76u pd=46.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M11} 460 380 0 0 0.25 0.25 {}
N 800 270 800 250 {lab=s1_p}
C {devices/lab_pin.sym} 800 250 0 0 {name=l33 sig_type=std_logic lab=s1_p}
N 760 300 740 300 {lab=y_n}
C {devices/lab_pin.sym} 740 300 0 0 {name=l34 sig_type=std_logic lab=y_n}
N 800 330 800 350 {lab=tb}
C {devices/lab_pin.sym} 800 350 0 0 {name=l35 sig_type=std_logic lab=tb}
N 800 300 820 300 {lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=M14
w=42u
l=0.13u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.08p ad=7.98p ps=61.76u pd=46.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M11} 720 380 0 0 0.25 0.25 {}
T {PAIRS C (RF) AND D (LO, CROSSED), DIFFERENCE LOADS} 980 190 0 0 0.4 0.4 {}
N 1060 270 1060 250 {lab=d1_n}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l37 sig_type=std_logic lab=d1_n}
N 1020 300 1000 300 {lab=x_p}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l38 sig_type=std_logic lab=x_p}
N 1060 330 1060 350 {lab=tc}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l39 sig_type=std_logic lab=tc}
N 1060 300 1080 300 {lab=vss}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M15
w=42u
l=0.13u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.08p ad=7.98p ps=61.76u pd=46.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M11} 980 380 0 0 0.25 0.25 {}
N 1320 270 1320 250 {lab=d1_p}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l41 sig_type=std_logic lab=d1_p}
N 1280 300 1260 300 {lab=x_n}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l42 sig_type=std_logic lab=x_n}
N 1320 330 1320 350 {lab=tc}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l43 sig_type=std_logic lab=tc}
N 1320 300 1340 300 {lab=vss}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M16
w=42u
l=0.13u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.08p ad=7.98p ps=61.76u pd=46.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M11} 1240 380 0 0 0.25 0.25 {}
N 1580 270 1580 250 {lab=d1_p}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l45 sig_type=std_logic lab=d1_p}
N 1540 300 1520 300 {lab=y_p}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l46 sig_type=std_logic lab=y_p}
N 1580 330 1580 350 {lab=td}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l47 sig_type=std_logic lab=td}
N 1580 300 1600 300 {lab=vss}
C {devices/lab_pin.sym} 1600 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=M17
w=42u
l=0.13u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.08p ad=7.98p ps=61.76u pd=46.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M11} 1500 380 0 0 0.25 0.25 {}
N 1840 270 1840 250 {lab=d1_n}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l49 sig_type=std_logic lab=d1_n}
N 1800 300 1780 300 {lab=y_n}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l50 sig_type=std_logic lab=y_n}
N 1840 330 1840 350 {lab=td}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l51 sig_type=std_logic lab=td}
N 1840 300 1860 300 {lab=vss}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 300 0 0 {name=M18
w=42u
l=0.13u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.08p ad=7.98p ps=61.76u pd=46.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M11} 1760 380 0 0 0.25 0.25 {}
T {TAILS} -60 490 0 0 0.4 0.4 {}
N 150 570 150 550 {lab=ta}
C {devices/lab_pin.sym} 150 550 0 0 {name=l53 sig_type=std_logic lab=ta}
N 110 600 90 600 {lab=nbias}
C {devices/lab_pin.sym} 90 600 0 0 {name=l54 sig_type=std_logic lab=nbias}
N 150 630 150 650 {lab=vss}
C {devices/lab_pin.sym} 150 650 0 0 {name=l55 sig_type=std_logic lab=vss}
N 150 600 170 600 {lab=vss}
C {devices/lab_pin.sym} 170 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 600 0 0 {name=MTA
w=84u
l=0.5u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
as=17.76p ad=15.96p ps=107.84u pd=94.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {640 uA, 14:1 off nbias
l=0.5u for rout, low vdsat} 70 680 0 0 0.25 0.25 {}
N 670 570 670 550 {lab=tb}
C {devices/lab_pin.sym} 670 550 0 0 {name=l57 sig_type=std_logic lab=tb}
N 630 600 610 600 {lab=nbias}
C {devices/lab_pin.sym} 610 600 0 0 {name=l58 sig_type=std_logic lab=nbias}
N 670 630 670 650 {lab=vss}
C {devices/lab_pin.sym} 670 650 0 0 {name=l59 sig_type=std_logic lab=vss}
N 670 600 690 600 {lab=vss}
C {devices/lab_pin.sym} 690 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 600 0 0 {name=MTB
w=84u
l=0.5u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
as=17.76p ad=15.96p ps=107.84u pd=94.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MTA} 590 680 0 0 0.25 0.25 {}
N 1190 570 1190 550 {lab=tc}
C {devices/lab_pin.sym} 1190 550 0 0 {name=l61 sig_type=std_logic lab=tc}
N 1150 600 1130 600 {lab=nbias}
C {devices/lab_pin.sym} 1130 600 0 0 {name=l62 sig_type=std_logic lab=nbias}
N 1190 630 1190 650 {lab=vss}
C {devices/lab_pin.sym} 1190 650 0 0 {name=l63 sig_type=std_logic lab=vss}
N 1190 600 1210 600 {lab=vss}
C {devices/lab_pin.sym} 1210 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 600 0 0 {name=MTC
w=84u
l=0.5u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
as=17.76p ad=15.96p ps=107.84u pd=94.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MTA} 1110 680 0 0 0.25 0.25 {}
N 1710 570 1710 550 {lab=td}
C {devices/lab_pin.sym} 1710 550 0 0 {name=l65 sig_type=std_logic lab=td}
N 1670 600 1650 600 {lab=nbias}
C {devices/lab_pin.sym} 1650 600 0 0 {name=l66 sig_type=std_logic lab=nbias}
N 1710 630 1710 650 {lab=vss}
C {devices/lab_pin.sym} 1710 650 0 0 {name=l67 sig_type=std_logic lab=vss}
N 1710 600 1730 600 {lab=vss}
C {devices/lab_pin.sym} 1730 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 600 0 0 {name=MTD
w=84u
l=0.5u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
as=17.76p ad=15.96p ps=107.84u pd=94.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MTA} 1630 680 0 0 0.25 0.25 {}
