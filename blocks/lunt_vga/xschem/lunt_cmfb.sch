v {xschem version=3.4.7 file_version=1.2
* written by lunt schematic from lunt/topology/fd_miller/lunt_cmfb.sch and build/lunt_vga/sizes.json; do not edit
* lunt/topology/fd_miller/lunt_cmfb.sch is the fd_miller template of lunt_cmfb, the output common-mode sense and
* error amplifier of lunt_vga. The template's sizes are placeholders; lunt schematic writes the sized copy.
}
G {}
K {}
V {}
S {}
E {}
T {lunt_cmfb: output common-mode sense and error amplifier of lunt_vga (topology fd_miller)} -200 -520 0 0 0.5 0.5 {}
T {R1 and R2 average outp and outn into the sense node avg; C1 and C2 across them keep the average's pole out of the loop.
M2 (gate avg) and M3 (gate vcm) share the tail M1, which mirrors the iref line of lunt_ota's bias diode.
M2's drain current sets the PMOS diode M4 at cmc, which lunt_ota's loads M3 and M4 mirror; M5 is the diode of the
reference side. Outputs below vcm take M2's current away, so cmc rises toward vdd and turns lunt_ota's loads off,
which restarts the amplifier from a state with both outputs low.
Drawn as the template lunt/topology/fd_miller/lunt_cmfb.sch, whose sizes are placeholders; lunt schematic
writes w, l, ng, m (MOS), w, l, m, b (rppd) and w, l, m (cap_cmim) from the sizes file into the sized copy.
Port order (lunt_cmfb.sym): outp outn vcm cmc iref vdd vss.} -200 -470 0 0 0.25 0.25 {}
T {ports} -220 -340 0 0 0.3 0.3 {}
T {diodes M4 (cmc), M5 (nd)} 160 -280 0 0 0.25 0.25 {}
T {pair M2 (avg), M3 (vcm)} 160 -130 0 0 0.25 0.25 {}
T {tail M1} 260 120 0 0 0.25 0.25 {}
T {average R1, R2, C1, C2} 580 -180 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -200 -270 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -200 -240 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -220 -210 0 0 {name=p4 lab=cmc}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=iref}
C {devices/iopin.sym} -220 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -220 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M1
l=0.7u
w=70u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M2
l=1u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -60 0 0 {name=M3
l=1u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M4
l=0.7u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 0 {name=M5
l=0.7u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 620 -100 0 0 {name=R1
w=0.5u
l=34.9u
model=rppd
body=vss
spiceprefix=X
b=6
m=1
}
C {sg13g2_pr/rppd.sym} 720 -100 0 0 {name=R2
w=0.5u
l=34.9u
model=rppd
body=vss
spiceprefix=X
b=6
m=1
}
C {sg13g2_pr/cap_cmim.sym} 620 20 0 0 {name=C1
model=cap_cmim
w=11u
l=11u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 20 0 0 {name=C2
model=cap_cmim
w=11u
l=11u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 60 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 320 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l5 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l6 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l9 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l10 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l13 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l17 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 460 -230 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l19 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l22 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l24 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l25 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 620 50 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l27 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 720 50 0 1 {name=l28 sig_type=std_logic lab=outn}
