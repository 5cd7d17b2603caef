v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -420 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -420 -270 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 -240 0 0 {name=p3 lab=if_p}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=if_n}
C {devices/ipin.sym} -420 -180 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=vss}
T {PORTS} -560 -360 0 0 0.4 0.4 {}
T {FOLLOWERS} -60 -110 0 0 0.4 0.4 {}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l8 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=in_p}
C {devices/lab_pin.sym} -40 0 0 0 {name=l9 sig_type=std_logic lab=in_p}
N 20 30 20 50 {lab=if_p}
C {devices/lab_pin.sym} 20 50 0 0 {name=l10 sig_type=std_logic lab=if_p}
N 20 0 40 0 {lab=if_p}
C {devices/lab_pin.sym} 40 0 0 1 {name=l11 sig_type=std_logic lab=if_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M31
w=150u
l=2u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
as=30p ad=28.5p ps=172u pd=161.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {l=2u for reverse short-channel
effect (lower vth), bulk on
source to remove body effect} -60 80 0 0 0.25 0.25 {}
N 260 -60 260 -80 {lab=if_p}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l12 sig_type=std_logic lab=if_p}
N 260 0 240 0 {lab=vdd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 260 60 260 80 {lab=vss}
C {devices/lab_pin.sym} 260 80 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 260 0 0 0 {name=D31
model=isolbox
l=75.2u
w=11.4u
spiceprefix=X}
T {isolated p-well of M31
NWell on vdd} 200 80 0 0 0.25 0.25 {}
N 580 -30 580 -50 {lab=vdd}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 540 0 520 0 {lab=in_n}
C {devices/lab_pin.sym} 520 0 0 0 {name=l16 sig_type=std_logic lab=in_n}
N 580 30 580 50 {lab=if_n}
C {devices/lab_pin.sym} 580 50 0 0 {name=l17 sig_type=std_logic lab=if_n}
N 580 0 600 0 {lab=if_n}
C {devices/lab_pin.sym} 600 0 0 1 {name=l18 sig_type=std_logic lab=if_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M32
w=150u
l=2u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
as=30p ad=28.5p ps=172u pd=161.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M31} 500 80 0 0 0.25 0.25 {}
N 820 -60 820 -80 {lab=if_n}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l19 sig_type=std_logic lab=if_n}
N 820 0 800 0 {lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
N 820 60 820 80 {lab=vss}
C {devices/lab_pin.sym} 820 80 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 820 0 0 0 {name=D32
model=isolbox
l=75.2u
w=11.4u
spiceprefix=X}
T {isolated p-well of M32
NWell on vdd} 760 80 0 0 0.25 0.25 {}
T {SINKS} -60 240 0 0 0.4 0.4 {}
N 20 320 20 300 {lab=if_p}
C {devices/lab_pin.sym} 20 300 0 0 {name=l22 sig_type=std_logic lab=if_p}
N -20 350 -40 350 {lab=nbias}
C {devices/lab_pin.sym} -40 350 0 0 {name=l23 sig_type=std_logic lab=nbias}
N 20 380 20 400 {lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=vss}
N 20 350 40 350 {lab=vss}
C {devices/lab_pin.sym} 40 350 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M33
w=24u
l=0.5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.46p ad=4.56p ps=33.64u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {200 uA, 4:1 off nbias} -60 430 0 0 0.25 0.25 {}
N 580 320 580 300 {lab=if_n}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=if_n}
N 540 350 520 350 {lab=nbias}
C {devices/lab_pin.sym} 520 350 0 0 {name=l27 sig_type=std_logic lab=nbias}
N 580 380 580 400 {lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l28 sig_type=std_logic lab=vss}
N 580 350 600 350 {lab=vss}
C {devices/lab_pin.sym} 600 350 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 350 0 0 {name=M34
w=24u
l=0.5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.46p ad=4.56p ps=33.64u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to M33} 500 430 0 0 0.25 0.25 {}
