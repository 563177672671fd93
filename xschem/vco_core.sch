v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1200 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -1400 -1160 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -1400 -1120 0 0 {name=p_vrefp lab=VREFP}
C {ipin.sym} -1400 -1080 0 0 {name=p_inp lab=INP}
C {ipin.sym} -1400 -1040 0 0 {name=p_inn lab=INN}
C {ipin.sym} -1400 -1000 0 0 {name=p_en lab=EN}
C {ipin.sym} -1400 -960 0 0 {name=p_enb lab=ENB}
C {ipin.sym} -1400 -920 0 0 {name=p_run lab=RUN}
C {opin.sym} -1400 -880 0 0 {name=p_pt lab=PT}
C {opin.sym} -1400 -840 0 0 {name=p_ptb lab=PTB}
C {opin.sym} -1400 -800 0 0 {name=p_nt lab=NT}
C {opin.sym} -1400 -760 0 0 {name=p_ntb lab=NTB}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -1000 0 0 {name=MSWREF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -970 2 0 {name=l3 sig_type=std_logic lab=refr}
C {lab_pin.sym} -1020 -1000 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -980 -1030 2 0 {name=l5 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} -980 -1000 2 0 {name=l6 sig_type=std_logic lab=VDD}
T {switch, drop of a few mV at the reference current} -970 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1000 -800 0 0 {name=RREF w=0.5u l=38u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -830 2 0 {name=l7 sig_type=std_logic lab=refr}
C {lab_pin.sym} -1000 -770 2 0 {name=l8 sig_type=std_logic lab=nbias}
T {about 125 k, about 4.7 uA from VREFP at typical} -970 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -600 0 0 {name=MREF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -630 2 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1020 -600 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -980 -570 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -600 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {mirror unit, long L for matching} -970 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -400 0 0 {name=MOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -430 2 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1020 -400 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -980 -370 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -400 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {holds the mirror off while EN is low} -970 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -200 0 0 {name=MTAIL1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -230 2 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -1020 -200 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -980 -170 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -200 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {tail unit 1 of 2, about 9 uA in all} -970 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 0 0 0 {name=MTAIL2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -30 2 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} -1020 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -980 30 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {tail unit 2 of 2} -970 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 200 0 0 {name=MINP l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 170 2 0 {name=l25 sig_type=std_logic lab=dp}
C {lab_pin.sym} -1020 200 0 0 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} -980 230 2 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} -980 200 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {input pair, wide for gm/Id and offset} -970 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 400 0 0 {name=MINN l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 370 2 0 {name=l29 sig_type=std_logic lab=dn}
C {lab_pin.sym} -1020 400 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} -980 430 2 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} -980 400 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {input pair, wide for gm/Id and offset} -970 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 600 0 0 {name=MLOADP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 630 2 0 {name=l33 sig_type=std_logic lab=dp}
C {lab_pin.sym} -1020 600 0 0 {name=l34 sig_type=std_logic lab=dp}
C {lab_pin.sym} -980 570 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 600 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {diode, same unit as the ring starve devices} -970 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -1200 0 0 {name=MBLEEDP l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -1230 2 0 {name=l37 sig_type=std_logic lab=dp}
C {lab_pin.sym} -600 -1200 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -560 -1170 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 -1200 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {bleed of 1/8 of the reference, keeps a starved ring slowly alive} -550 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -1000 0 0 {name=MPARKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -970 2 0 {name=l41 sig_type=std_logic lab=dp}
C {lab_pin.sym} -600 -1000 0 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} -560 -1030 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 -1000 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {parks the starve bias at VDD while EN is low} -550 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -600 0 0 {name=MLOADN l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -570 2 0 {name=l47 sig_type=std_logic lab=dn}
C {lab_pin.sym} -600 -600 0 0 {name=l48 sig_type=std_logic lab=dn}
C {lab_pin.sym} -560 -630 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 -600 2 0 {name=l50 sig_type=std_logic lab=VDD}
T {diode, same unit as the ring starve devices} -550 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -400 0 0 {name=MBLEEDN l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -430 2 0 {name=l51 sig_type=std_logic lab=dn}
C {lab_pin.sym} -600 -400 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -560 -370 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 -400 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {bleed of 1/8 of the reference, keeps a starved ring slowly alive} -550 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -200 0 0 {name=MPARKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -170 2 0 {name=l55 sig_type=std_logic lab=dn}
C {lab_pin.sym} -600 -200 0 0 {name=l56 sig_type=std_logic lab=EN}
C {lab_pin.sym} -560 -230 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 -200 2 0 {name=l58 sig_type=std_logic lab=VDD}
T {parks the starve bias at VDD while EN is low} -550 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -1200 0 0 {name=MS1P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -1170 2 0 {name=l68 sig_type=std_logic lab=prs1}
C {lab_pin.sym} -180 -1200 0 0 {name=l69 sig_type=std_logic lab=dp}
C {lab_pin.sym} -140 -1230 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -1200 2 0 {name=l71 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} -130 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -1000 0 0 {name=MP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -970 2 0 {name=l72 sig_type=std_logic lab=pr1}
C {lab_pin.sym} -180 -1000 0 0 {name=l73 sig_type=std_logic lab=pr5}
C {lab_pin.sym} -140 -1030 2 0 {name=l74 sig_type=std_logic lab=prs1}
C {lab_pin.sym} -140 -1000 2 0 {name=l75 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} -130 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -800 0 0 {name=MN1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -830 2 0 {name=l76 sig_type=std_logic lab=pr1}
C {lab_pin.sym} -180 -800 0 0 {name=l77 sig_type=std_logic lab=pr5}
C {lab_pin.sym} -140 -770 2 0 {name=l78 sig_type=std_logic lab=prm1}
C {lab_pin.sym} -140 -800 2 0 {name=l79 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} -130 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -600 0 0 {name=MNRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -630 2 0 {name=l80 sig_type=std_logic lab=prm1}
C {lab_pin.sym} -180 -600 0 0 {name=l81 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -140 -570 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -600 2 0 {name=l83 sig_type=std_logic lab=VSS}
T {breaks the loop while stopped} -130 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 0 {name=MR1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -370 2 0 {name=l84 sig_type=std_logic lab=pr1}
C {lab_pin.sym} -180 -400 0 0 {name=l85 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -140 -430 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -400 2 0 {name=l87 sig_type=std_logic lab=VDD}
T {reset high while stopped} -130 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 0 0 0 {name=MS2P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 30 2 0 {name=l90 sig_type=std_logic lab=prs2}
C {lab_pin.sym} -180 0 0 0 {name=l91 sig_type=std_logic lab=dp}
C {lab_pin.sym} -140 -30 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 0 2 0 {name=l93 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} -130 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 200 0 0 {name=MP2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 230 2 0 {name=l94 sig_type=std_logic lab=pr2}
C {lab_pin.sym} -180 200 0 0 {name=l95 sig_type=std_logic lab=pr1}
C {lab_pin.sym} -140 170 2 0 {name=l96 sig_type=std_logic lab=prs2}
C {lab_pin.sym} -140 200 2 0 {name=l97 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} -130 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 400 0 0 {name=MN2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 370 2 0 {name=l98 sig_type=std_logic lab=pr2}
C {lab_pin.sym} -180 400 0 0 {name=l99 sig_type=std_logic lab=pr1}
C {lab_pin.sym} -140 430 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 400 2 0 {name=l101 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} -130 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -1200 0 0 {name=MS3P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -1170 2 0 {name=l104 sig_type=std_logic lab=prs3}
C {lab_pin.sym} 240 -1200 0 0 {name=l105 sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 -1230 2 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -1200 2 0 {name=l107 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} 290 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -1000 0 0 {name=MP3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -970 2 0 {name=l108 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 240 -1000 0 0 {name=l109 sig_type=std_logic lab=pr2}
C {lab_pin.sym} 280 -1030 2 0 {name=l110 sig_type=std_logic lab=prs3}
C {lab_pin.sym} 280 -1000 2 0 {name=l111 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} 290 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -800 0 0 {name=MN3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -830 2 0 {name=l112 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 240 -800 0 0 {name=l113 sig_type=std_logic lab=pr2}
C {lab_pin.sym} 280 -770 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -800 2 0 {name=l115 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} 290 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -600 0 0 {name=MR3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -570 2 0 {name=l116 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 240 -600 0 0 {name=l117 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 280 -630 2 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -600 2 0 {name=l119 sig_type=std_logic lab=VDD}
T {reset high while stopped} 290 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=MS4P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -170 2 0 {name=l122 sig_type=std_logic lab=prs4}
C {lab_pin.sym} 240 -200 0 0 {name=l123 sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 -230 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 2 0 {name=l125 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} 290 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 2 0 {name=l126 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 240 0 0 0 {name=l127 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 280 -30 2 0 {name=l128 sig_type=std_logic lab=prs4}
C {lab_pin.sym} 280 0 2 0 {name=l129 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} 290 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 2 0 {name=l130 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 240 200 0 0 {name=l131 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 280 230 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 2 0 {name=l133 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} 290 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MS5P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 2 0 {name=l136 sig_type=std_logic lab=prs5}
C {lab_pin.sym} 240 600 0 0 {name=l137 sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 570 2 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 600 2 0 {name=l139 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} 290 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -1200 0 0 {name=MP5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -1170 2 0 {name=l140 sig_type=std_logic lab=pr5}
C {lab_pin.sym} 660 -1200 0 0 {name=l141 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 700 -1230 2 0 {name=l142 sig_type=std_logic lab=prs5}
C {lab_pin.sym} 700 -1200 2 0 {name=l143 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} 710 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -1000 0 0 {name=MN5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -1030 2 0 {name=l144 sig_type=std_logic lab=pr5}
C {lab_pin.sym} 660 -1000 0 0 {name=l145 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 700 -970 2 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -1000 2 0 {name=l147 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} 710 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -800 0 0 {name=MR5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -770 2 0 {name=l148 sig_type=std_logic lab=pr5}
C {lab_pin.sym} 660 -800 0 0 {name=l149 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 700 -830 2 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -800 2 0 {name=l151 sig_type=std_logic lab=VDD}
T {reset high while stopped} 710 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -340 0 0 {name=MTAPBPN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -370 2 0 {name=l_xtapbpNd sig_type=std_logic lab=PTB}
C {lab_pin.sym} 660 -340 0 0 {name=l_xtapbpNg sig_type=std_logic lab=pr4}
C {lab_pin.sym} 700 -310 2 0 {name=l_xtapbpNs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -340 2 0 {name=l_xtapbpNb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -460 0 0 {name=MTAPBPP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -430 2 0 {name=l_xtapbpPd sig_type=std_logic lab=PTB}
C {lab_pin.sym} 660 -460 0 0 {name=l_xtapbpPg sig_type=std_logic lab=pr4}
C {lab_pin.sym} 700 -490 2 0 {name=l_xtapbpPs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -460 2 0 {name=l_xtapbpPb sig_type=std_logic lab=VDD}
T {tap buffer, one gate load on every ring} 710 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -140 0 0 {name=MTAPPN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -170 2 0 {name=l_xtappNd sig_type=std_logic lab=PT}
C {lab_pin.sym} 660 -140 0 0 {name=l_xtappNg sig_type=std_logic lab=PTB}
C {lab_pin.sym} 700 -110 2 0 {name=l_xtappNs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -140 2 0 {name=l_xtappNb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -260 0 0 {name=MTAPPP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -230 2 0 {name=l_xtappPd sig_type=std_logic lab=PT}
C {lab_pin.sym} 660 -260 0 0 {name=l_xtappPg sig_type=std_logic lab=PTB}
C {lab_pin.sym} 700 -290 2 0 {name=l_xtappPs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -260 2 0 {name=l_xtappPb sig_type=std_logic lab=VDD}
T {tap buffer} 710 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -800 0 0 {name=MS1N l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -770 2 0 {name=l177 sig_type=std_logic lab=nrs1}
C {lab_pin.sym} 1080 -800 0 0 {name=l178 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1120 -830 2 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -800 2 0 {name=l180 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} 1130 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MP1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -570 2 0 {name=l181 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1080 -600 0 0 {name=l182 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1120 -630 2 0 {name=l183 sig_type=std_logic lab=nrs1}
C {lab_pin.sym} 1120 -600 2 0 {name=l184 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} 1130 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MN1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 2 0 {name=l185 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1080 -400 0 0 {name=l186 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1120 -370 2 0 {name=l187 sig_type=std_logic lab=nrm1}
C {lab_pin.sym} 1120 -400 2 0 {name=l188 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} 1130 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MNRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 2 0 {name=l189 sig_type=std_logic lab=nrm1}
C {lab_pin.sym} 1080 -200 0 0 {name=l190 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1120 -170 2 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -200 2 0 {name=l192 sig_type=std_logic lab=VSS}
T {breaks the loop while stopped} 1130 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MR1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 2 0 {name=l193 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1080 0 0 0 {name=l194 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1120 -30 2 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 0 2 0 {name=l196 sig_type=std_logic lab=VDD}
T {reset high while stopped} 1130 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MS2N l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 2 0 {name=l199 sig_type=std_logic lab=nrs2}
C {lab_pin.sym} 1080 400 0 0 {name=l200 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1120 370 2 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 400 2 0 {name=l202 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} 1130 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MP2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 2 0 {name=l203 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1080 600 0 0 {name=l204 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1120 570 2 0 {name=l205 sig_type=std_logic lab=nrs2}
C {lab_pin.sym} 1120 600 2 0 {name=l206 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} 1130 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -1200 0 0 {name=MN2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -1230 2 0 {name=l207 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1500 -1200 0 0 {name=l208 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1540 -1170 2 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -1200 2 0 {name=l210 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} 1550 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -800 0 0 {name=MS3N l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -770 2 0 {name=l213 sig_type=std_logic lab=nrs3}
C {lab_pin.sym} 1500 -800 0 0 {name=l214 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1540 -830 2 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -800 2 0 {name=l216 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} 1550 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -600 0 0 {name=MP3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -570 2 0 {name=l217 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1500 -600 0 0 {name=l218 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1540 -630 2 0 {name=l219 sig_type=std_logic lab=nrs3}
C {lab_pin.sym} 1540 -600 2 0 {name=l220 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} 1550 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -400 0 0 {name=MN3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -430 2 0 {name=l221 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1500 -400 0 0 {name=l222 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1540 -370 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -400 2 0 {name=l224 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} 1550 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -200 0 0 {name=MR3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -170 2 0 {name=l225 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1500 -200 0 0 {name=l226 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1540 -230 2 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -200 2 0 {name=l228 sig_type=std_logic lab=VDD}
T {reset high while stopped} 1550 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 200 0 0 {name=MS4N l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 230 2 0 {name=l231 sig_type=std_logic lab=nrs4}
C {lab_pin.sym} 1500 200 0 0 {name=l232 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1540 170 2 0 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 200 2 0 {name=l234 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} 1550 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 400 0 0 {name=MP4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 430 2 0 {name=l235 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1500 400 0 0 {name=l236 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1540 370 2 0 {name=l237 sig_type=std_logic lab=nrs4}
C {lab_pin.sym} 1540 400 2 0 {name=l238 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} 1550 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 600 0 0 {name=MN4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 570 2 0 {name=l239 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1500 600 0 0 {name=l240 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1540 630 2 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 600 2 0 {name=l242 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} 1550 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -1000 0 0 {name=MS5N l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -970 2 0 {name=l245 sig_type=std_logic lab=nrs5}
C {lab_pin.sym} 1920 -1000 0 0 {name=l246 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1960 -1030 2 0 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 -1000 2 0 {name=l248 sig_type=std_logic lab=VDD}
T {starve source, 1:1 copy of the diode} 1970 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -800 0 0 {name=MP5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -770 2 0 {name=l249 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1920 -800 0 0 {name=l250 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1960 -830 2 0 {name=l251 sig_type=std_logic lab=nrs5}
C {lab_pin.sym} 1960 -800 2 0 {name=l252 sig_type=std_logic lab=VDD}
T {switch, wide so the starve device sets the edge} 1970 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -600 0 0 {name=MN5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -630 2 0 {name=l253 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1920 -600 0 0 {name=l254 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1960 -570 2 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -600 2 0 {name=l256 sig_type=std_logic lab=VSS}
T {pull-down, minimum, falling edges are not starved} 1970 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -400 0 0 {name=MR5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -370 2 0 {name=l257 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1920 -400 0 0 {name=l258 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1960 -430 2 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 -400 2 0 {name=l260 sig_type=std_logic lab=VDD}
T {reset high while stopped} 1970 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 60 0 0 {name=MTAPBNN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 30 2 0 {name=l_xtapbnNd sig_type=std_logic lab=NTB}
C {lab_pin.sym} 1920 60 0 0 {name=l_xtapbnNg sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1960 90 2 0 {name=l_xtapbnNs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 60 2 0 {name=l_xtapbnNb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -60 0 0 {name=MTAPBNP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -30 2 0 {name=l_xtapbnPd sig_type=std_logic lab=NTB}
C {lab_pin.sym} 1920 -60 0 0 {name=l_xtapbnPg sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1960 -90 2 0 {name=l_xtapbnPs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 -60 2 0 {name=l_xtapbnPb sig_type=std_logic lab=VDD}
T {tap buffer, one gate load on every ring} 1970 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 260 0 0 {name=MTAPNN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 230 2 0 {name=l_xtapnNd sig_type=std_logic lab=NT}
C {lab_pin.sym} 1920 260 0 0 {name=l_xtapnNg sig_type=std_logic lab=NTB}
C {lab_pin.sym} 1960 290 2 0 {name=l_xtapnNs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 260 2 0 {name=l_xtapnNb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 140 0 0 {name=MTAPNP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 170 2 0 {name=l_xtapnPd sig_type=std_logic lab=NT}
C {lab_pin.sym} 1920 140 0 0 {name=l_xtapnPg sig_type=std_logic lab=NTB}
C {lab_pin.sym} 1960 110 2 0 {name=l_xtapnPs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 140 2 0 {name=l_xtapnPb sig_type=std_logic lab=VDD}
T {tap buffer} 1970 245 0 0 0.2 0.2 {}
