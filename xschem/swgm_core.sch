v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-gm mixer core with IF bleed (sizes written by ilmos size)} -60 -560 0 0 0.4 0.4 {}
T {pair A} 60 -330 0 0 0.3 0.3 {}
T {pair B} 460 -330 0 0 0.3 0.3 {}
T {IF bleed} 420 -10 0 0 0.3 0.3 {}
N 120 -470 120 -430 {lab=VDD}
N 520 -470 520 -430 {lab=VDD}
N 120 -370 120 -320 {lab=XA}
N 20 -320 220 -320 {lab=XA}
N 20 -320 20 -280 {lab=XA}
N 220 -320 220 -280 {lab=XA}
N 520 -370 520 -320 {lab=XB}
N 420 -320 620 -320 {lab=XB}
N 420 -320 420 -280 {lab=XB}
N 620 -320 620 -280 {lab=XB}
N 20 -220 20 -170 {lab=IFP}
N 20 -170 420 -170 {lab=IFP}
N 420 -220 420 -170 {lab=IFP}
N 220 -220 220 -150 {lab=IFN}
N 220 -150 620 -150 {lab=IFN}
N 620 -220 620 -150 {lab=IFN}
N 300 -170 300 -130 {lab=IFP}
N 700 -150 700 -130 {lab=IFN}
N 620 -150 700 -150 {lab=IFN}
N 300 -70 300 -30 {lab=VSS}
N 700 -70 700 -30 {lab=VSS}
N 420 -170 460 -170 {lab=IFP}
N 460 -170 460 -130 {lab=IFP}
N 460 -70 460 -30 {lab=VSS}
N 700 -150 860 -150 {lab=IFN}
N 860 -150 860 -130 {lab=IFN}
N 860 -70 860 -30 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M3
l=0.13u
w=5u
ng=1
m=22
as=1.01818p
ad=0.95p
ps=5.86182u
pd=5.38u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M6
l=0.13u
w=5u
ng=1
m=22
as=1.01818p
ad=0.95p
ps=5.86182u
pd=5.38u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1
l=0.18u
w=5u
ng=1
m=32
as=0.95p
ad=1.1375p
ps=5.38u
pd=6.705u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M2
l=0.18u
w=5u
ng=1
m=32
as=0.95p
ad=1.1375p
ps=5.38u
pd=6.705u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M4
l=0.18u
w=5u
ng=1
m=32
as=0.95p
ad=1.1375p
ps=5.38u
pd=6.705u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=M5
l=0.18u
w=5u
ng=1
m=32
as=0.95p
ad=1.1375p
ps=5.38u
pd=6.705u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=RL1
w=2e-6
l=19.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RL2
w=2e-6
l=19.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 0 {name=M7
l=0.5u
w=5u
ng=1
m=12
as=1.2p
ad=0.95p
ps=7.14667u
pd=5.38u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 0 {name=M8
l=0.5u
w=5u
ng=1
m=12
as=1.2p
ad=0.95p
ps=7.14667u
pd=5.38u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 80 -400 0 0 {name=l1 sig_type=std_logic lab=LOA}
C {lab_pin.sym} 480 -400 0 0 {name=l2 sig_type=std_logic lab=LOB}
C {lab_pin.sym} -20 -250 0 0 {name=l3 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 180 -250 0 0 {name=l4 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 380 -250 0 0 {name=l5 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 580 -250 0 0 {name=l6 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 120 -400 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -250 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -250 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -250 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -470 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -470 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -330 2 0 {name=l17 sig_type=std_logic lab=XA}
C {lab_pin.sym} 520 -330 2 0 {name=l18 sig_type=std_logic lab=XB}
C {iopin.sym} -40 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -490 0 0 {name=p2 lab=VSS}
C {ipin.sym} -40 -460 0 0 {name=p3 lab=RFP}
C {ipin.sym} -40 -430 0 0 {name=p4 lab=RFN}
C {ipin.sym} -40 -400 0 0 {name=p5 lab=LOA}
C {ipin.sym} -40 -370 0 0 {name=p6 lab=LOB}
C {opin.sym} 760 -520 0 0 {name=p7 lab=IFP}
C {opin.sym} 760 -490 0 0 {name=p8 lab=IFN}
C {lab_pin.sym} 300 -170 0 0 {name=l19 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 700 -150 2 0 {name=l20 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 420 -100 0 0 {name=l21 sig_type=std_logic lab=VBLEED}
C {lab_pin.sym} 820 -100 0 0 {name=l22 sig_type=std_logic lab=VBLEED}
C {lab_pin.sym} 460 -100 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {ipin.sym} -40 -340 0 0 {name=p9 lab=VBLEED}
