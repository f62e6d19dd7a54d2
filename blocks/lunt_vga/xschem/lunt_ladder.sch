v {xschem version=3.4.7 file_version=1.2
* written by lunt schematic from lunt/topology/fd_miller/lunt_ladder.sch and build/lunt_vga/sizes.json; do not edit
* lunt/topology/fd_miller/lunt_ladder.sch is the fd_miller template of lunt_ladder, the gain ladder of one side of
* lunt_vga. The template's sizes and vector lengths are placeholders; lunt schematic writes the sized copy.
}
G {}
K {}
V {}
S {}
E {}
T {lunt_ladder: tapped rppd gain ladder of one side of lunt_vga (topology fd_miller)} -200 -520 0 0 0.5 0.5 {}
T {A string of identical unit rppd runs from in to out. Each of the ten segments is one vector instance of the unit,
its units chained over a bus named after it (R8[n-1:0] over r8[n-2:0]), so that its unit count is the vector's length.
The tap of code k reaches the OTA's input sum through a transmission gate (MNk gate selk, MPk gate selbk) that
carries no DC current. CFk runs from out to tapk and stays connected at every code, since only the tap's gate is switched.
Each CFk is marked lunt_optional=true, so that lunt schematic leaves out a cap the sizes do not list.
Drawn as the template lunt/topology/fd_miller/lunt_ladder.sch, whose sizes and vector lengths are placeholders;
lunt schematic writes the lengths and the buses from the counts of the sizes file.
Port order (lunt_ladder.sym): in out sum sel0..sel8 selb0..selb8 vdd vss.} -200 -470 0 0 0.25 0.25 {}
T {ports} -220 -340 0 0 0.3 0.3 {}
T {segments R8 (in to tap8) to R0 (tap1 to tap0), RF (tap0 to out)} 60 -240 0 0 0.25 0.25 {}
T {switches MN0..MN8, MP0..MP8} 60 60 0 0 0.25 0.25 {}
T {feedback capacitors CF0..CF8, each left out where the sizes give none} 60 560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -220 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -220 -240 0 0 {name=p3 lab=sum}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=sel0}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=sel1}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=sel2}
C {devices/ipin.sym} -200 -120 0 0 {name=p7 lab=sel3}
C {devices/ipin.sym} -200 -90 0 0 {name=p8 lab=sel4}
C {devices/ipin.sym} -200 -60 0 0 {name=p9 lab=sel5}
C {devices/ipin.sym} -200 -30 0 0 {name=p10 lab=sel6}
C {devices/ipin.sym} -200 0 0 0 {name=p11 lab=sel7}
C {devices/ipin.sym} -200 30 0 0 {name=p12 lab=sel8}
C {devices/ipin.sym} -200 60 0 0 {name=p13 lab=selb0}
C {devices/ipin.sym} -200 90 0 0 {name=p14 lab=selb1}
C {devices/ipin.sym} -200 120 0 0 {name=p15 lab=selb2}
C {devices/ipin.sym} -200 150 0 0 {name=p16 lab=selb3}
C {devices/ipin.sym} -200 180 0 0 {name=p17 lab=selb4}
C {devices/ipin.sym} -200 210 0 0 {name=p18 lab=selb5}
C {devices/ipin.sym} -200 240 0 0 {name=p19 lab=selb6}
C {devices/ipin.sym} -200 270 0 0 {name=p20 lab=selb7}
C {devices/ipin.sym} -200 300 0 0 {name=p21 lab=selb8}
C {devices/iopin.sym} -220 330 0 0 {name=p22 lab=vdd}
C {devices/iopin.sym} -220 360 0 0 {name=p23 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -150 0 0 {name=R8[25:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 220 -150 0 0 {name=R7[9:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 340 -150 0 0 {name=R6[13:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 460 -150 0 0 {name=R5[17:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 580 -150 0 0 {name=R4[22:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 700 -150 0 0 {name=R3[27:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 820 -150 0 0 {name=R2[32:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 940 -150 0 0 {name=R1[36:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1060 -150 0 0 {name=R0[39:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1180 -150 0 0 {name=RF[229:0]
w=4u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MN0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=MP0
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 150 0 0 {name=MN1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 350 0 0 {name=MP1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 150 0 0 {name=MN2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 350 0 0 {name=MP2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 150 0 0 {name=MN3
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 350 0 0 {name=MP3
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 150 0 0 {name=MN4
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 350 0 0 {name=MP4
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN5
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=MP5
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 150 0 0 {name=MN6
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 350 0 0 {name=MP6
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 150 0 0 {name=MN7
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 350 0 0 {name=MP7
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 150 0 0 {name=MN8
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 350 0 0 {name=MP8
l=0.13u
w=120u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CF0
lunt_optional=true
model=cap_cmim
w=43u
l=43u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 240 500 0 0 {name=CF1
lunt_optional=true
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 380 500 0 0 {name=CF2
lunt_optional=true
model=cap_cmim
w=31.5u
l=31.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 520 500 0 0 {name=CF3
lunt_optional=true
model=cap_cmim
w=27u
l=27u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 660 500 0 0 {name=CF4
lunt_optional=true
model=cap_cmim
w=23u
l=23u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CF5
lunt_optional=true
model=cap_cmim
w=19.5u
l=19.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 940 500 0 0 {name=CF6
lunt_optional=true
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l1 sig_type=std_logic lab=in,r8[24:0]}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l2 sig_type=std_logic lab=r8[24:0],tap8}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l3 sig_type=std_logic lab=tap8,r7[8:0]}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l4 sig_type=std_logic lab=r7[8:0],tap7}
C {devices/lab_pin.sym} 340 -180 0 0 {name=l5 sig_type=std_logic lab=tap7,r6[12:0]}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l6 sig_type=std_logic lab=r6[12:0],tap6}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l7 sig_type=std_logic lab=tap6,r5[16:0]}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l8 sig_type=std_logic lab=r5[16:0],tap5}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l9 sig_type=std_logic lab=tap5,r4[21:0]}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l10 sig_type=std_logic lab=r4[21:0],tap4}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l11 sig_type=std_logic lab=tap4,r3[26:0]}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l12 sig_type=std_logic lab=r3[26:0],tap3}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l13 sig_type=std_logic lab=tap3,r2[31:0]}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l14 sig_type=std_logic lab=r2[31:0],tap2}
C {devices/lab_pin.sym} 940 -180 0 0 {name=l15 sig_type=std_logic lab=tap2,r1[35:0]}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l16 sig_type=std_logic lab=r1[35:0],tap1}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l17 sig_type=std_logic lab=tap1,r0[38:0]}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l18 sig_type=std_logic lab=r0[38:0],tap0}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l19 sig_type=std_logic lab=tap0,rf[228:0]}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l20 sig_type=std_logic lab=rf[228:0],out}
C {devices/lab_pin.sym} 80 150 0 0 {name=l21 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 120 120 0 1 {name=l22 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 120 180 0 1 {name=l23 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 120 150 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 350 0 0 {name=l25 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} 120 380 0 1 {name=l26 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 120 320 0 1 {name=l27 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 120 350 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 150 0 0 {name=l29 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 260 120 0 1 {name=l30 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 260 180 0 1 {name=l31 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 260 150 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 350 0 0 {name=l33 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 260 380 0 1 {name=l34 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 260 320 0 1 {name=l35 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 260 350 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 150 0 0 {name=l37 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 400 120 0 1 {name=l38 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 400 180 0 1 {name=l39 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 400 150 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 350 0 0 {name=l41 sig_type=std_logic lab=selb2}
C {devices/lab_pin.sym} 400 380 0 1 {name=l42 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 400 320 0 1 {name=l43 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 400 350 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 150 0 0 {name=l45 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 540 120 0 1 {name=l46 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 540 180 0 1 {name=l47 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 540 150 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 350 0 0 {name=l49 sig_type=std_logic lab=selb3}
C {devices/lab_pin.sym} 540 380 0 1 {name=l50 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 540 320 0 1 {name=l51 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 540 350 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 150 0 0 {name=l53 sig_type=std_logic lab=sel4}
C {devices/lab_pin.sym} 680 120 0 1 {name=l54 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 680 180 0 1 {name=l55 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 680 150 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 350 0 0 {name=l57 sig_type=std_logic lab=selb4}
C {devices/lab_pin.sym} 680 380 0 1 {name=l58 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 680 320 0 1 {name=l59 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 680 350 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 150 0 0 {name=l61 sig_type=std_logic lab=sel5}
C {devices/lab_pin.sym} 820 120 0 1 {name=l62 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 820 180 0 1 {name=l63 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 820 150 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 350 0 0 {name=l65 sig_type=std_logic lab=selb5}
C {devices/lab_pin.sym} 820 380 0 1 {name=l66 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 820 320 0 1 {name=l67 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 820 350 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 150 0 0 {name=l69 sig_type=std_logic lab=sel6}
C {devices/lab_pin.sym} 960 120 0 1 {name=l70 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 960 180 0 1 {name=l71 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 960 150 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 350 0 0 {name=l73 sig_type=std_logic lab=selb6}
C {devices/lab_pin.sym} 960 380 0 1 {name=l74 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 960 320 0 1 {name=l75 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 960 350 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l77 sig_type=std_logic lab=sel7}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l78 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l79 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l81 sig_type=std_logic lab=selb7}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l82 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l83 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l85 sig_type=std_logic lab=sel8}
C {devices/lab_pin.sym} 1240 120 0 1 {name=l86 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 1240 180 0 1 {name=l87 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l89 sig_type=std_logic lab=selb8}
C {devices/lab_pin.sym} 1240 380 0 1 {name=l90 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 1240 320 0 1 {name=l91 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1240 350 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 470 0 0 {name=l93 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 100 530 0 0 {name=l94 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 470 0 0 {name=l95 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 240 530 0 0 {name=l96 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 470 0 0 {name=l97 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 380 530 0 0 {name=l98 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 470 0 0 {name=l99 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 520 530 0 0 {name=l100 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 660 470 0 0 {name=l101 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 660 530 0 0 {name=l102 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 470 0 0 {name=l103 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 800 530 0 0 {name=l104 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 940 470 0 0 {name=l105 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 940 530 0 0 {name=l106 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l107 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1080 530 0 0 {name=l108 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l109 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l110 sig_type=std_logic lab=out}
