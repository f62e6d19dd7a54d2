v {xschem version=3.4.7 file_version=1.2
* written by lunt schematic from lunt/topology/fd_miller/lunt_ota.sch and build/lunt_vga/sizes.json; do not edit
* lunt/topology/fd_miller/lunt_ota.sch is the fd_miller template of lunt_ota, a fully differential two-stage
* Miller OTA. The template's sizes are placeholders; lunt schematic writes the sized copy (build/<block>/xschem/).
}
G {}
K {}
V {}
S {}
E {}
T {lunt_ota: fully differential two-stage Miller OTA (topology fd_miller)} -200 -520 0 0 0.5 0.5 {}
T {Drawn as the template lunt/topology/fd_miller/lunt_ota.sch, whose sizes are placeholders; lunt schematic
writes w, l, ng, m (MOS), w, l, m, b (rppd) and w, l, m (cap_cmim) from the sizes file into the sized copy.
Port order (lunt_ota.sym): inp inn outp outn cmc iref vdd vss.} -200 -470 0 0 0.25 0.25 {}
T {ports} -220 -340 0 0 0.3 0.3 {}
T {first-stage loads, set by cmc} 480 -420 0 0 0.25 0.25 {}
T {NMOS input pair} 500 -200 0 0 0.25 0.25 {}
T {tail} 600 -70 0 0 0.25 0.25 {}
T {second stage, outp} 120 -420 0 0 0.25 0.25 {}
T {second stage, outn} 860 -420 0 0 0.25 0.25 {}
T {Miller: R1, C1} 330 -260 0 0 0.25 0.25 {}
T {Miller: R2, C2} 760 -260 0 0 0.25 0.25 {}
T {bias mirrors from iref (M10 diode)} 0 150 0 0 0.25 0.25 {}
N 500 -270 500 -220 {lab=x1}
N 500 -220 500 -180 {lab=x1}
N 500 -220 320 -220 {lab=x1}
N 320 -220 320 -300 {lab=x1}
N 320 -300 260 -300 {lab=x1}
N 320 -220 320 -190 {lab=x1}
N 660 -270 660 -220 {lab=x2}
N 660 -220 660 -180 {lab=x2}
N 660 -220 840 -220 {lab=x2}
N 840 -220 840 -300 {lab=x2}
N 840 -300 900 -300 {lab=x2}
N 840 -220 840 -190 {lab=x2}
N 540 -300 580 -300 {lab=cmc}
N 580 -300 620 -300 {lab=cmc}
N 580 -300 580 -250 {lab=cmc}
N 460 -150 440 -150 {lab=inp}
N 700 -150 720 -150 {lab=inn}
N 500 -120 500 -90 {lab=tail}
N 500 -90 580 -90 {lab=tail}
N 580 -90 660 -90 {lab=tail}
N 660 -90 660 -120 {lab=tail}
N 580 -90 580 -60 {lab=tail}
N 320 -130 320 -115 {lab=z1}
N 320 -115 320 -100 {lab=z1}
N 840 -130 840 -115 {lab=z2}
N 840 -115 840 -100 {lab=z2}
N 220 -270 220 -10 {lab=outp}
N 220 -10 220 30 {lab=outp}
N 320 -40 320 -10 {lab=outp}
N 320 -10 220 -10 {lab=outp}
N 220 -10 160 -10 {lab=outp}
N 940 -270 940 -10 {lab=outn}
N 940 -10 940 30 {lab=outn}
N 840 -40 840 -10 {lab=outn}
N 840 -10 940 -10 {lab=outn}
N 940 -10 1000 -10 {lab=outn}
N 60 30 60 0 {lab=iref}
N 60 0 20 0 {lab=iref}
N 20 0 20 60 {lab=iref}
N 60 0 100 0 {lab=iref}
N 220 -330 220 -350 {lab=vdd}
N 500 -330 500 -350 {lab=vdd}
N 660 -330 660 -350 {lab=vdd}
N 940 -330 940 -350 {lab=vdd}
N 580 0 580 20 {lab=vss}
N 220 90 220 110 {lab=vss}
N 940 90 940 110 {lab=vss}
N 60 90 60 110 {lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -270 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -220 -240 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -220 -210 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} -220 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -220 -90 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -150 0 0 {name=M1
l=1.5u
w=340u
ng=68
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -150 0 1 {name=M2
l=1.5u
w=340u
ng=68
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 1 {name=M3
l=0.7u
w=50u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=M4
l=0.7u
w=50u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -30 0 0 {name=M5
l=0.7u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 1 {name=M6
l=0.2u
w=100u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=M7
l=0.2u
w=100u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M8
l=0.7u
w=130u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 1 {name=M9
l=0.7u
w=130u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 60 0 0 {name=M10
l=0.7u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 -160 0 0 {name=R1
w=1u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 840 -160 0 0 {name=R2
w=1u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 320 -70 2 0 {name=C1
model=cap_cmim
w=44.5u
l=44.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 840 -70 2 0 {name=C2
model=cap_cmim
w=44.5u
l=44.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l1 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 660 -220 0 0 {name=l2 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l3 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l4 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l5 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -115 0 0 {name=l7 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 840 -115 0 1 {name=l8 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 160 -10 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 -10 0 1 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 100 0 0 1 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l12 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 180 60 0 0 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 980 60 0 1 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -350 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -350 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -350 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 20 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 110 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 110 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 110 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 60 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 60 0 1 {name=l32 sig_type=std_logic lab=vss}
