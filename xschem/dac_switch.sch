v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VIN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VREFP}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VREFN}
C {ipin.sym} -200 200 0 0 {name=p6 lab=SAMPLE}
C {ipin.sym} -200 240 0 0 {name=p7 lab=D}
C {iopin.sym} -200 280 0 0 {name=p8 lab=BOT}
C {devices/code_shown.sym} -200 400 0 0 {name=defaults only_toplevel=false value=".param size=1"}
T {default size, overridden per instance} -200 360 0 0 0.2 0.2 {}
T {sample inverter} 80 -120 0 0 0.2 0.2 {}
T {nand, pmos gate} 530 -120 0 0 0.2 0.2 {}
T {nor, nmos gate} 980 -120 0 0 0.2 0.2 {}
T {input gate} 1430 -120 0 0 0.2 0.2 {}
T {reference gates} 1430 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1
l=0.13u
w=\{size*1.2u\}
ng=\{size\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=SB}
C {lab_pin.sym} 120 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {2x nmos} 190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M2
l=0.13u
w=\{size*0.6u\}
ng=\{size\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 180 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 120 0 0 {name=l6 sig_type=std_logic lab=SB}
C {lab_pin.sym} 80 150 0 0 {name=l7 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 120 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {drives the input pmos and the nand} 190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=M3
l=0.13u
w=\{size*0.6u\}
ng=\{size\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 30 0 0 {name=l9 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 570 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 0 0 0 {name=l11 sig_type=std_logic lab=SB}
C {lab_pin.sym} 570 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {nand pull-up, drives one 0.5u pmos} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 150 0 0 {name=M4
l=0.13u
w=\{size*0.6u\}
ng=\{size\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 180 0 0 {name=l13 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 570 120 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 150 0 0 {name=l15 sig_type=std_logic lab=D}
C {lab_pin.sym} 570 150 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {nand pull-up, drives one 0.5u pmos} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 300 0 0 {name=M5
l=0.13u
w=\{size*0.6u\}
ng=\{size\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 330 0 0 {name=l17 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 570 270 0 0 {name=l18 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 530 300 0 0 {name=l19 sig_type=std_logic lab=SB}
C {lab_pin.sym} 570 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {series pair, doubled} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 450 0 0 {name=M6
l=0.13u
w=\{size*0.6u\}
ng=\{size\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 480 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 420 0 0 {name=l22 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 530 450 0 0 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} 570 450 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {series pair, doubled} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M7
l=0.13u
w=\{size*1.2u\}
ng=\{size\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l25 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 1020 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l27 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {series pair, doubled, 2x nmos} 1090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M8
l=0.13u
w=\{size*1.2u\}
ng=\{size\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 180 0 0 {name=l29 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1020 120 0 0 {name=l30 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 980 150 0 0 {name=l31 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1020 150 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {series pair, doubled, 2x nmos} 1090 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M9
l=0.13u
w=\{size*0.3u\}
ng=\{size\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 270 0 0 {name=l34 sig_type=std_logic lab=DN}
C {lab_pin.sym} 980 300 0 0 {name=l35 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1020 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {nor pull-down, drives one 0.5u nmos} 1090 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=M10
l=0.13u
w=\{size*0.3u\}
ng=\{size\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 480 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 420 0 0 {name=l38 sig_type=std_logic lab=DN}
C {lab_pin.sym} 980 450 0 0 {name=l39 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 450 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {nor pull-down, drives one 0.5u nmos} 1090 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 0 0 0 {name=M11
l=0.13u
w=\{size*2u\}
ng=\{size\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1470 30 0 0 {name=l41 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1470 -30 0 0 {name=l42 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1430 0 0 0 {name=l43 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1470 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {halves the mid-rail tau peak at slow_cold} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 150 0 0 {name=M12
l=0.13u
w=\{size*2u\}
ng=\{size\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 180 0 0 {name=l45 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1470 120 0 0 {name=l46 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1430 150 0 0 {name=l47 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1470 150 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {equal to nmos, both weak near 0.55 V} 1540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 350 0 0 {name=M13
l=0.13u
w=\{size*0.5u\}
ng=\{size\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 380 0 0 {name=l49 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1470 320 0 0 {name=l50 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1430 350 0 0 {name=l51 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1470 350 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {alone to 1.0 V, bit 9 settles to 0.1 mV in 4 ns at slow_cold} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 500 0 0 {name=M14
l=0.13u
w=\{size*0.5u\}
ng=\{size\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1470 530 0 0 {name=l53 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1470 470 0 0 {name=l54 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1430 500 0 0 {name=l55 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1470 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {alone to 0.2 V, bit 9 settles to 0.1 mV in 4 ns at slow_cold} 1540 490 0 0 0.2 0.2 {}
