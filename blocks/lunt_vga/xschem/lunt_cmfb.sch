v {xschem version=3.4.7 file_version=1.2
* written by lunt schematic from lunt/topology/fd_miller/lunt_cmfb.sch and build/lunt_vga/sizes.json; do not edit
* lunt/topology/fd_miller/lunt_cmfb.sch is the fd_miller template of lunt_cmfb, the output common-mode sense and
* error amplifier of lunt_vga: a differential-difference sense amplifier on lunt_ota's outputs. The template's sizes
* are placeholders; lunt schematic writes the sized copy (build/<block>/xschem/).
}
G {}
K {}
V {}
S {}
E {}
T {lunt_cmfb: output common-mode sense and error amplifier of lunt_vga (topology fd_miller)} -200 -720 0 0 0.5 0.5 {}
T {A differential-difference sense amplifier: two NMOS pairs compare outp and outn with vcm.
M3 (gate outp) and M4 (gate vcm) share tail t1; M5 (gate outn) and M6 (gate vcm) share tail t2.
The summed drain current of M3 and M5 sets the PMOS diode M7 at cmc; lunt_ota's loads M3 and M4 mirror M7 1:1.
Outputs below the pairs' input range leave M7 without current: cmc rises to vdd and turns lunt_ota's loads off,
which restarts the amplifier from a state with both outputs low.
The tails M1 and M2 mirror the iref line, the gate line of lunt_ota's bias diode M10; lunt_cmfb has no diode on it.
Drawn as the template lunt/topology/fd_miller/lunt_cmfb.sch, whose sizes are placeholders; lunt schematic
writes w, l, ng, m (MOS) from the sizes file into the sized copy.
Port order (lunt_cmfb.sym): outp outn vcm cmc iref vdd vss.} -200 -670 0 0 0.25 0.25 {}
T {ports} -220 -340 0 0 0.3 0.3 {}
T {PMOS diodes: M7 at cmc, M8 at nd} 120 -400 0 0 0.25 0.25 {}
T {outp pair M3, M4; tail M1} 160 60 0 0 0.25 0.25 {}
T {outn pair M5, M6; tail M2} 520 60 0 0 0.25 0.25 {}
N 220 -270 220 -240 {lab=cmc}
N 220 -240 220 -180 {lab=cmc}
N 260 -300 280 -300 {lab=cmc}
N 280 -300 280 -240 {lab=cmc}
N 280 -240 220 -240 {lab=cmc}
N 220 -240 180 -240 {lab=cmc}
N 580 -180 580 -210 {lab=cmc}
N 360 -270 360 -240 {lab=nd}
N 360 -240 360 -180 {lab=nd}
N 400 -300 420 -300 {lab=nd}
N 420 -300 420 -240 {lab=nd}
N 420 -240 360 -240 {lab=nd}
N 720 -180 720 -210 {lab=nd}
N 180 -150 160 -150 {lab=outp}
N 400 -150 420 -150 {lab=vcm}
N 540 -150 520 -150 {lab=outn}
N 760 -150 780 -150 {lab=vcm}
N 220 -120 220 -90 {lab=t1}
N 220 -90 290 -90 {lab=t1}
N 290 -90 360 -90 {lab=t1}
N 360 -90 360 -120 {lab=t1}
N 290 -90 290 -60 {lab=t1}
N 580 -120 580 -90 {lab=t2}
N 580 -90 650 -90 {lab=t2}
N 650 -90 720 -90 {lab=t2}
N 720 -90 720 -120 {lab=t2}
N 650 -90 650 -60 {lab=t2}
N 250 -30 230 -30 {lab=iref}
N 610 -30 590 -30 {lab=iref}
N 220 -330 220 -350 {lab=vdd}
N 360 -330 360 -350 {lab=vdd}
N 290 0 290 20 {lab=vss}
N 650 0 650 20 {lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -200 -270 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -200 -240 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -220 -210 0 0 {name=p4 lab=cmc}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=iref}
C {devices/iopin.sym} -220 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -220 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 270 -30 0 0 {name=M1
l=1u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 -30 0 0 {name=M2
l=1u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M3
l=1u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -150 0 1 {name=M4
l=1u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -150 0 0 {name=M5
l=1u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -150 0 1 {name=M6
l=1u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 1 {name=M7
l=1u
w=50u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 1 {name=M8
l=1u
w=50u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l1 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l2 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l3 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 720 -210 0 0 {name=l4 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l8 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 290 -90 0 1 {name=l9 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 650 -90 0 1 {name=l10 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 230 -30 0 0 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 590 -30 0 0 {name=l12 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 290 20 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 650 20 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 290 -30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
