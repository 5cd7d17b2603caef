v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -420 -300 0 0 {name=p1 lab=sum_p}
C {devices/ipin.sym} -420 -270 0 0 {name=p2 lab=sum_n}
C {devices/ipin.sym} -420 -240 0 0 {name=p3 lab=dif_p}
C {devices/ipin.sym} -420 -210 0 0 {name=p4 lab=dif_n}
C {devices/opin.sym} -300 -180 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -300 -150 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -420 -120 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -300 -90 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p9 lab=vss}
T {PORTS} -560 -360 0 0 0.4 0.4 {}
T {LOADS} -60 -160 0 0 0.4 0.4 {}
N 130 -30 130 -50 {lab=vdd}
C {devices/lab_pin.sym} 130 -50 0 0 {name=l100 sig_type=std_logic lab=vdd}
N 130 30 130 50 {lab=out_p_1}
C {devices/lab_pin.sym} 130 50 0 0 {name=l101 sig_type=std_logic lab=out_p_1}
C {sg13g2_pr/rsil.sym} 130 0 0 0 {name=R2PA
w=0.5u
l=45.33u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 230 -30 230 -50 {lab=out_p_1}
C {devices/lab_pin.sym} 230 -50 0 0 {name=l102 sig_type=std_logic lab=out_p_1}
N 230 30 230 50 {lab=out_p_2}
C {devices/lab_pin.sym} 230 50 0 0 {name=l103 sig_type=std_logic lab=out_p_2}
C {sg13g2_pr/rsil.sym} 230 0 0 0 {name=R2PB
w=0.5u
l=45.33u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 330 -30 330 -50 {lab=out_p_2}
C {devices/lab_pin.sym} 330 -50 0 0 {name=l104 sig_type=std_logic lab=out_p_2}
N 330 30 330 50 {lab=out_p}
C {devices/lab_pin.sym} 330 50 0 0 {name=l105 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rsil.sym} 330 0 0 0 {name=R2PC
w=0.5u
l=45.33u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
T {1.8 kohm in three segments, sink margin
at ss_hot; silicided poly, +3100 ppm/K,
tracks the quad's mobility over temperature} 70 80 0 0 0.25 0.25 {}
N 650 -30 650 -50 {lab=vdd}
C {devices/lab_pin.sym} 650 -50 0 0 {name=l106 sig_type=std_logic lab=vdd}
N 650 30 650 50 {lab=out_n_1}
C {devices/lab_pin.sym} 650 50 0 0 {name=l107 sig_type=std_logic lab=out_n_1}
C {sg13g2_pr/rsil.sym} 650 0 0 0 {name=R2NA
w=0.5u
l=45.33u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 750 -30 750 -50 {lab=out_n_1}
C {devices/lab_pin.sym} 750 -50 0 0 {name=l108 sig_type=std_logic lab=out_n_1}
N 750 30 750 50 {lab=out_n_2}
C {devices/lab_pin.sym} 750 50 0 0 {name=l109 sig_type=std_logic lab=out_n_2}
C {sg13g2_pr/rsil.sym} 750 0 0 0 {name=R2NB
w=0.5u
l=45.33u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 850 -30 850 -50 {lab=out_n_2}
C {devices/lab_pin.sym} 850 -50 0 0 {name=l110 sig_type=std_logic lab=out_n_2}
N 850 30 850 50 {lab=out_n}
C {devices/lab_pin.sym} 850 50 0 0 {name=l111 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rsil.sym} 850 0 0 0 {name=R2NC
w=0.5u
l=45.33u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
T {matched to R2P} 590 80 0 0 0.25 0.25 {}
T {QUAD} -60 190 0 0 0.4 0.4 {}
N 20 270 20 250 {lab=out_n}
C {devices/lab_pin.sym} 20 250 0 0 {name=l14 sig_type=std_logic lab=out_n}
N -20 300 -40 300 {lab=sum_p}
C {devices/lab_pin.sym} -40 300 0 0 {name=l15 sig_type=std_logic lab=sum_p}
N 20 330 20 350 {lab=tq}
C {devices/lab_pin.sym} 20 350 0 0 {name=l16 sig_type=std_logic lab=tq}
N 20 300 40 300 {lab=vss}
C {devices/lab_pin.sym} 40 300 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M21
w=7u
l=0.26u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.38p ad=1.33p ps=15.36u pd=7.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {94 uA, overdrive 0.15 V, l=0.26u for offset} -60 380 0 0 0.25 0.25 {}
N 280 270 280 250 {lab=out_n}
C {devices/lab_pin.sym} 280 250 0 0 {name=l18 sig_type=std_logic lab=out_n}
N 240 300 220 300 {lab=sum_n}
C {devices/lab_pin.sym} 220 300 0 0 {name=l19 sig_type=std_logic lab=sum_n}
N 280 330 280 350 {lab=tq}
C {devices/lab_pin.sym} 280 350 0 0 {name=l20 sig_type=std_logic lab=tq}
N 280 300 300 300 {lab=vss}
C {devices/lab_pin.sym} 300 300 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=M22
w=7u
l=0.26u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.38p ad=1.33p ps=15.36u pd=7.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M21} 200 380 0 0 0.25 0.25 {}
N 540 270 540 250 {lab=out_p}
C {devices/lab_pin.sym} 540 250 0 0 {name=l22 sig_type=std_logic lab=out_p}
N 500 300 480 300 {lab=dif_p}
C {devices/lab_pin.sym} 480 300 0 0 {name=l23 sig_type=std_logic lab=dif_p}
N 540 330 540 350 {lab=tq}
C {devices/lab_pin.sym} 540 350 0 0 {name=l24 sig_type=std_logic lab=tq}
N 540 300 560 300 {lab=vss}
C {devices/lab_pin.sym} 560 300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M23
w=7u
l=0.26u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.38p ad=1.33p ps=15.36u pd=7.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M21} 460 380 0 0 0.25 0.25 {}
N 800 270 800 250 {lab=out_p}
C {devices/lab_pin.sym} 800 250 0 0 {name=l26 sig_type=std_logic lab=out_p}
N 760 300 740 300 {lab=dif_n}
C {devices/lab_pin.sym} 740 300 0 0 {name=l27 sig_type=std_logic lab=dif_n}
N 800 330 800 350 {lab=tq}
C {devices/lab_pin.sym} 800 350 0 0 {name=l28 sig_type=std_logic lab=tq}
N 800 300 820 300 {lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=M24
w=7u
l=0.26u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.38p ad=1.33p ps=15.36u pd=7.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M21} 720 380 0 0 0.25 0.25 {}
T {TAIL} -60 490 0 0 0.4 0.4 {}
N 410 570 410 550 {lab=tq}
C {devices/lab_pin.sym} 410 550 0 0 {name=l30 sig_type=std_logic lab=tq}
N 370 600 350 600 {lab=nbias}
C {devices/lab_pin.sym} 350 600 0 0 {name=l31 sig_type=std_logic lab=nbias}
N 410 630 410 650 {lab=vss}
C {devices/lab_pin.sym} 410 650 0 0 {name=l32 sig_type=std_logic lab=vss}
N 410 600 430 600 {lab=vss}
C {devices/lab_pin.sym} 430 600 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 600 0 0 {name=MT2
w=48u
l=0.5u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.02p ad=9.12p ps=60.68u pd=54.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {about 370 uA, 8:1 off nbias
l=0.5u for rout, low vdsat} 330 680 0 0 0.25 0.25 {}
