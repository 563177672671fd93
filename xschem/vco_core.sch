v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1600 -1200 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -1600 -1160 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -1600 -1120 0 0 {name=p_vrefp lab=VREFP}
C {ipin.sym} -1600 -1080 0 0 {name=p_inp lab=INP}
C {ipin.sym} -1600 -1040 0 0 {name=p_inn lab=INN}
C {ipin.sym} -1600 -1000 0 0 {name=p_run lab=RUN}
C {opin.sym} -1600 -960 0 0 {name=p_pt lab=PT}
C {opin.sym} -1600 -920 0 0 {name=p_ptb lab=PTB}
C {opin.sym} -1600 -880 0 0 {name=p_nt lab=NT}
C {opin.sym} -1600 -840 0 0 {name=p_ntb lab=NTB}
C {sg13g2_pr/rhigh.sym} -1200 -1000 0 0 {name=RREF w=0.5u l=38u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -1030 2 0 {name=l1 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} -1200 -970 2 0 {name=l2 sig_type=std_logic lab=nbias}
T {about 125 k, about 4.7 uA from VREFP at typical; always on, so every mirror has settled before a trial} -1170 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -800 0 0 {name=MREF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -830 2 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1220 -800 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1180 -770 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 -800 2 0 {name=l6 sig_type=std_logic lab=VSS}
T {mirror unit, long L for matching} -1170 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -600 0 0 {name=MTAIL l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -630 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -1220 -600 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1180 -570 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 -600 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {four units, about 19 uA: the rings run twice as fast as on two} -1170 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -400 0 0 {name=MINP l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -430 2 0 {name=l11 sig_type=std_logic lab=dp}
C {lab_pin.sym} -1220 -400 0 0 {name=l12 sig_type=std_logic lab=INP}
C {lab_pin.sym} -1180 -370 2 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -1180 -400 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {wide pair in weak inversion at every corner, so the gain a mV holds over corners} -1170 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -200 0 0 {name=MINN l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -230 2 0 {name=l15 sig_type=std_logic lab=dn}
C {lab_pin.sym} -1220 -200 0 0 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} -1180 -170 2 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -1180 -200 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {the other half of the pair} -1170 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1000 0 0 {name=MLOADP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -1030 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -1000 0 0 {name=l20 sig_type=std_logic lab=dp}
C {lab_pin.sym} -780 -970 2 0 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} -780 -1000 2 0 {name=l22 sig_type=std_logic lab=VDD}
T {diode load; 8/0.5 leaves about 200 mV across the pair at fast_hot} -770 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -800 0 0 {name=MCOPYP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -830 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -800 0 0 {name=l24 sig_type=std_logic lab=dp}
C {lab_pin.sym} -780 -770 2 0 {name=l25 sig_type=std_logic lab=mp}
C {lab_pin.sym} -780 -800 2 0 {name=l26 sig_type=std_logic lab=VDD}
T {copy of the load current for the NMOS diode} -770 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -600 0 0 {name=MDIODEP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -630 2 0 {name=l27 sig_type=std_logic lab=mp}
C {lab_pin.sym} -820 -600 0 0 {name=l28 sig_type=std_logic lab=mp}
C {lab_pin.sym} -780 -570 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -600 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {NMOS diode, the pull-down starve devices mirror it} -770 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 -400 0 0 {name=CDP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 -430 2 0 {name=l31 sig_type=std_logic lab=dp}
C {lab_pin.sym} -800 -370 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {about 70 fF on the PMOS mirror gate against the kicks of five starve gates} -770 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 -200 0 0 {name=CMP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 -230 2 0 {name=l33 sig_type=std_logic lab=mp}
C {lab_pin.sym} -800 -170 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {the same on the NMOS mirror gate} -770 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=MRUNBPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -30 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 0 0 0 {name=l36 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -780 30 2 0 {name=l37 sig_type=std_logic lab=runpb}
C {lab_pin.sym} -780 0 2 0 {name=l38 sig_type=std_logic lab=VDD}
T {own RUN buffer, so that one ring's start does not kick the other's} -770 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 200 0 0 {name=MRUNBPN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 170 2 0 {name=l39 sig_type=std_logic lab=runpb}
C {lab_pin.sym} -820 200 0 0 {name=l40 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -780 230 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 200 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 400 0 0 {name=MRUNPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 370 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 400 0 0 {name=l44 sig_type=std_logic lab=runpb}
C {lab_pin.sym} -780 430 2 0 {name=l45 sig_type=std_logic lab=runp}
C {lab_pin.sym} -780 400 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 600 0 0 {name=MRUNPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 570 2 0 {name=l47 sig_type=std_logic lab=runp}
C {lab_pin.sym} -820 600 0 0 {name=l48 sig_type=std_logic lab=runpb}
C {lab_pin.sym} -780 630 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 600 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1000 0 0 {name=MLOADN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -1030 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -1000 0 0 {name=l52 sig_type=std_logic lab=dn}
C {lab_pin.sym} -380 -970 2 0 {name=l53 sig_type=std_logic lab=dn}
C {lab_pin.sym} -380 -1000 2 0 {name=l54 sig_type=std_logic lab=VDD}
T {diode load; 8/0.5 leaves about 200 mV across the pair at fast_hot} -370 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -800 0 0 {name=MCOPYN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -830 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -800 0 0 {name=l56 sig_type=std_logic lab=dn}
C {lab_pin.sym} -380 -770 2 0 {name=l57 sig_type=std_logic lab=mn}
C {lab_pin.sym} -380 -800 2 0 {name=l58 sig_type=std_logic lab=VDD}
T {copy of the load current for the NMOS diode} -370 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -600 0 0 {name=MDIODEN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -630 2 0 {name=l59 sig_type=std_logic lab=mn}
C {lab_pin.sym} -420 -600 0 0 {name=l60 sig_type=std_logic lab=mn}
C {lab_pin.sym} -380 -570 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -600 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {NMOS diode, the pull-down starve devices mirror it} -370 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=CDN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -430 2 0 {name=l63 sig_type=std_logic lab=dn}
C {lab_pin.sym} -400 -370 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {about 70 fF on the PMOS mirror gate against the kicks of five starve gates} -370 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CMN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -230 2 0 {name=l65 sig_type=std_logic lab=mn}
C {lab_pin.sym} -400 -170 2 0 {name=l66 sig_type=std_logic lab=VSS}
T {the same on the NMOS mirror gate} -370 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MRUNBNP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=l68 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -380 30 2 0 {name=l69 sig_type=std_logic lab=runnb}
C {lab_pin.sym} -380 0 2 0 {name=l70 sig_type=std_logic lab=VDD}
T {own RUN buffer, so that one ring's start does not kick the other's} -370 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MRUNBNN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 2 0 {name=l71 sig_type=std_logic lab=runnb}
C {lab_pin.sym} -420 200 0 0 {name=l72 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -380 230 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 200 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=MRUNNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 370 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 400 0 0 {name=l76 sig_type=std_logic lab=runnb}
C {lab_pin.sym} -380 430 2 0 {name=l77 sig_type=std_logic lab=runn}
C {lab_pin.sym} -380 400 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MRUNNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 2 0 {name=l79 sig_type=std_logic lab=runn}
C {lab_pin.sym} -420 600 0 0 {name=l80 sig_type=std_logic lab=runnb}
C {lab_pin.sym} -380 630 2 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 600 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -1000 0 0 {name=MS1P l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -1030 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -1000 0 0 {name=l84 sig_type=std_logic lab=dp}
C {lab_pin.sym} -80 -970 2 0 {name=l85 sig_type=std_logic lab=prs1}
C {lab_pin.sym} -80 -1000 2 0 {name=l86 sig_type=std_logic lab=VDD}
T {pull-up starve, copies the load: the rise follows the input} -70 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -800 0 0 {name=MP1P l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -830 2 0 {name=l87 sig_type=std_logic lab=prs1}
C {lab_pin.sym} -120 -800 0 0 {name=l88 sig_type=std_logic lab=pr5}
C {lab_pin.sym} -80 -770 2 0 {name=l89 sig_type=std_logic lab=pr1}
C {lab_pin.sym} -80 -800 2 0 {name=l90 sig_type=std_logic lab=VDD}
T {switch, 0.35 long for matching} -70 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 0 {name=MN1P l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -630 2 0 {name=l91 sig_type=std_logic lab=pr1}
C {lab_pin.sym} -120 -600 0 0 {name=l92 sig_type=std_logic lab=pr5}
C {lab_pin.sym} -80 -570 2 0 {name=l93 sig_type=std_logic lab=prm1}
C {lab_pin.sym} -80 -600 2 0 {name=l94 sig_type=std_logic lab=VSS}
T {switch, 0.35 long for matching} -70 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -600 0 0 {name=MNRP l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -630 2 0 {name=l95 sig_type=std_logic lab=prm1}
C {lab_pin.sym} 60 -600 0 0 {name=l96 sig_type=std_logic lab=runp}
C {lab_pin.sym} 100 -570 2 0 {name=l97 sig_type=std_logic lab=prn1}
C {lab_pin.sym} 100 -600 2 0 {name=l98 sig_type=std_logic lab=VSS}
T {RUN in series: the first stage is a NAND} 110 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -1000 0 0 {name=MR1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -1030 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -1000 0 0 {name=l100 sig_type=std_logic lab=runp}
C {lab_pin.sym} 100 -970 2 0 {name=l101 sig_type=std_logic lab=pr1}
C {lab_pin.sym} 100 -1000 2 0 {name=l102 sig_type=std_logic lab=VDD}
T {holds the first stage high while RUN is low} 110 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -400 0 0 {name=MT1P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -430 2 0 {name=l103 sig_type=std_logic lab=prn1}
C {lab_pin.sym} -120 -400 0 0 {name=l104 sig_type=std_logic lab=mp}
C {lab_pin.sym} -80 -370 2 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -400 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {pull-down starve, copies the NMOS diode: the fall follows the input too} -70 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -1000 0 0 {name=MS2P l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -1030 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -1000 0 0 {name=l108 sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 -970 2 0 {name=l109 sig_type=std_logic lab=prs2}
C {lab_pin.sym} 280 -1000 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -800 0 0 {name=MP2P l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -830 2 0 {name=l111 sig_type=std_logic lab=prs2}
C {lab_pin.sym} 240 -800 0 0 {name=l112 sig_type=std_logic lab=pr1}
C {lab_pin.sym} 280 -770 2 0 {name=l113 sig_type=std_logic lab=pr2}
C {lab_pin.sym} 280 -800 2 0 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -600 0 0 {name=MN2P l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -630 2 0 {name=l115 sig_type=std_logic lab=pr2}
C {lab_pin.sym} 240 -600 0 0 {name=l116 sig_type=std_logic lab=pr1}
C {lab_pin.sym} 280 -570 2 0 {name=l117 sig_type=std_logic lab=prn2}
C {lab_pin.sym} 280 -600 2 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -400 0 0 {name=MT2P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -430 2 0 {name=l119 sig_type=std_logic lab=prn2}
C {lab_pin.sym} 240 -400 0 0 {name=l120 sig_type=std_logic lab=mp}
C {lab_pin.sym} 280 -370 2 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -400 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -1000 0 0 {name=MS3P l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -1030 2 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -1000 0 0 {name=l124 sig_type=std_logic lab=dp}
C {lab_pin.sym} 640 -970 2 0 {name=l125 sig_type=std_logic lab=prs3}
C {lab_pin.sym} 640 -1000 2 0 {name=l126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -800 0 0 {name=MP3P l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -830 2 0 {name=l127 sig_type=std_logic lab=prs3}
C {lab_pin.sym} 600 -800 0 0 {name=l128 sig_type=std_logic lab=pr2}
C {lab_pin.sym} 640 -770 2 0 {name=l129 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 640 -800 2 0 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -600 0 0 {name=MN3P l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -630 2 0 {name=l131 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 600 -600 0 0 {name=l132 sig_type=std_logic lab=pr2}
C {lab_pin.sym} 640 -570 2 0 {name=l133 sig_type=std_logic lab=prn3}
C {lab_pin.sym} 640 -600 2 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -400 0 0 {name=MT3P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -430 2 0 {name=l135 sig_type=std_logic lab=prn3}
C {lab_pin.sym} 600 -400 0 0 {name=l136 sig_type=std_logic lab=mp}
C {lab_pin.sym} 640 -370 2 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -400 2 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -1000 0 0 {name=MS4P l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -1030 2 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -1000 0 0 {name=l140 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1000 -970 2 0 {name=l141 sig_type=std_logic lab=prs4}
C {lab_pin.sym} 1000 -1000 2 0 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -800 0 0 {name=MP4P l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -830 2 0 {name=l143 sig_type=std_logic lab=prs4}
C {lab_pin.sym} 960 -800 0 0 {name=l144 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 1000 -770 2 0 {name=l145 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 1000 -800 2 0 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -600 0 0 {name=MN4P l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -630 2 0 {name=l147 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 960 -600 0 0 {name=l148 sig_type=std_logic lab=pr3}
C {lab_pin.sym} 1000 -570 2 0 {name=l149 sig_type=std_logic lab=prn4}
C {lab_pin.sym} 1000 -600 2 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -400 0 0 {name=MT4P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -430 2 0 {name=l151 sig_type=std_logic lab=prn4}
C {lab_pin.sym} 960 -400 0 0 {name=l152 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1000 -370 2 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -400 2 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1000 0 0 {name=MS5P l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -1030 2 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -1000 0 0 {name=l156 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1360 -970 2 0 {name=l157 sig_type=std_logic lab=prs5}
C {lab_pin.sym} 1360 -1000 2 0 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -800 0 0 {name=MP5P l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -830 2 0 {name=l159 sig_type=std_logic lab=prs5}
C {lab_pin.sym} 1320 -800 0 0 {name=l160 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 1360 -770 2 0 {name=l161 sig_type=std_logic lab=pr5}
C {lab_pin.sym} 1360 -800 2 0 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -600 0 0 {name=MN5P l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -630 2 0 {name=l163 sig_type=std_logic lab=pr5}
C {lab_pin.sym} 1320 -600 0 0 {name=l164 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 1360 -570 2 0 {name=l165 sig_type=std_logic lab=prn5}
C {lab_pin.sym} 1360 -600 2 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -400 0 0 {name=MT5P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -430 2 0 {name=l167 sig_type=std_logic lab=prn5}
C {lab_pin.sym} 1320 -400 0 0 {name=l168 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1360 -370 2 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -400 2 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1000 0 0 {name=MTAPAPP l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1030 2 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -1000 0 0 {name=l172 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 1820 -970 2 0 {name=l173 sig_type=std_logic lab=pta}
C {lab_pin.sym} 1820 -1000 2 0 {name=l174 sig_type=std_logic lab=VDD}
T {first tap inverter, long L: its mismatch adds to the ring's} 1830 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -800 0 0 {name=MTAPAPN l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -830 2 0 {name=l175 sig_type=std_logic lab=pta}
C {lab_pin.sym} 1780 -800 0 0 {name=l176 sig_type=std_logic lab=pr4}
C {lab_pin.sym} 1820 -770 2 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -800 2 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1000 0 0 {name=MTAPBPP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -1030 2 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -1000 0 0 {name=l180 sig_type=std_logic lab=pta}
C {lab_pin.sym} 2120 -970 2 0 {name=l181 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2120 -1000 2 0 {name=l182 sig_type=std_logic lab=VDD}
T {tap: stage 4, low while the ring waits, so a ring that the input stops never looks ahead} 2130 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -800 0 0 {name=MTAPBPN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -830 2 0 {name=l183 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2080 -800 0 0 {name=l184 sig_type=std_logic lab=pta}
C {lab_pin.sym} 2120 -770 2 0 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -800 2 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1000 0 0 {name=MTAPPP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1030 2 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -1000 0 0 {name=l188 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2420 -970 2 0 {name=l189 sig_type=std_logic lab=PTB}
C {lab_pin.sym} 2420 -1000 2 0 {name=l190 sig_type=std_logic lab=VDD}
T {complement for the detector flops} 2430 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -800 0 0 {name=MTAPPN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 2 0 {name=l191 sig_type=std_logic lab=PTB}
C {lab_pin.sym} 2380 -800 0 0 {name=l192 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2420 -770 2 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -800 2 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=MS1N l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 170 2 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 200 0 0 {name=l196 sig_type=std_logic lab=dn}
C {lab_pin.sym} -80 230 2 0 {name=l197 sig_type=std_logic lab=nrs1}
C {lab_pin.sym} -80 200 2 0 {name=l198 sig_type=std_logic lab=VDD}
T {pull-up starve, copies the load: the rise follows the input} -70 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=MP1N l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 370 2 0 {name=l199 sig_type=std_logic lab=nrs1}
C {lab_pin.sym} -120 400 0 0 {name=l200 sig_type=std_logic lab=nr5}
C {lab_pin.sym} -80 430 2 0 {name=l201 sig_type=std_logic lab=nr1}
C {lab_pin.sym} -80 400 2 0 {name=l202 sig_type=std_logic lab=VDD}
T {switch, 0.35 long for matching} -70 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 600 0 0 {name=MN1N l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 570 2 0 {name=l203 sig_type=std_logic lab=nr1}
C {lab_pin.sym} -120 600 0 0 {name=l204 sig_type=std_logic lab=nr5}
C {lab_pin.sym} -80 630 2 0 {name=l205 sig_type=std_logic lab=nrm1}
C {lab_pin.sym} -80 600 2 0 {name=l206 sig_type=std_logic lab=VSS}
T {switch, 0.35 long for matching} -70 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 600 0 0 {name=MNRN l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 570 2 0 {name=l207 sig_type=std_logic lab=nrm1}
C {lab_pin.sym} 60 600 0 0 {name=l208 sig_type=std_logic lab=runn}
C {lab_pin.sym} 100 630 2 0 {name=l209 sig_type=std_logic lab=nrn1}
C {lab_pin.sym} 100 600 2 0 {name=l210 sig_type=std_logic lab=VSS}
T {RUN in series: the first stage is a NAND} 110 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 200 0 0 {name=MR1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 170 2 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 200 0 0 {name=l212 sig_type=std_logic lab=runn}
C {lab_pin.sym} 100 230 2 0 {name=l213 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 100 200 2 0 {name=l214 sig_type=std_logic lab=VDD}
T {holds the first stage high while RUN is low} 110 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 800 0 0 {name=MT1N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 770 2 0 {name=l215 sig_type=std_logic lab=nrn1}
C {lab_pin.sym} -120 800 0 0 {name=l216 sig_type=std_logic lab=mn}
C {lab_pin.sym} -80 830 2 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 800 2 0 {name=l218 sig_type=std_logic lab=VSS}
T {pull-down starve, copies the NMOS diode: the fall follows the input too} -70 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MS2N l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 2 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l220 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 230 2 0 {name=l221 sig_type=std_logic lab=nrs2}
C {lab_pin.sym} 280 200 2 0 {name=l222 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MP2N l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 2 0 {name=l223 sig_type=std_logic lab=nrs2}
C {lab_pin.sym} 240 400 0 0 {name=l224 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 280 430 2 0 {name=l225 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 280 400 2 0 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MN2N l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 2 0 {name=l227 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 240 600 0 0 {name=l228 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 280 630 2 0 {name=l229 sig_type=std_logic lab=nrn2}
C {lab_pin.sym} 280 600 2 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MT2N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 2 0 {name=l231 sig_type=std_logic lab=nrn2}
C {lab_pin.sym} 240 800 0 0 {name=l232 sig_type=std_logic lab=mn}
C {lab_pin.sym} 280 830 2 0 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 2 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=MS3N l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 170 2 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 200 0 0 {name=l236 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 230 2 0 {name=l237 sig_type=std_logic lab=nrs3}
C {lab_pin.sym} 640 200 2 0 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=MP3N l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 370 2 0 {name=l239 sig_type=std_logic lab=nrs3}
C {lab_pin.sym} 600 400 0 0 {name=l240 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 640 430 2 0 {name=l241 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 640 400 2 0 {name=l242 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MN3N l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 2 0 {name=l243 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 600 600 0 0 {name=l244 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 640 630 2 0 {name=l245 sig_type=std_logic lab=nrn3}
C {lab_pin.sym} 640 600 2 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MT3N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 2 0 {name=l247 sig_type=std_logic lab=nrn3}
C {lab_pin.sym} 600 800 0 0 {name=l248 sig_type=std_logic lab=mn}
C {lab_pin.sym} 640 830 2 0 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 800 2 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=MS4N l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 170 2 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 200 0 0 {name=l252 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1000 230 2 0 {name=l253 sig_type=std_logic lab=nrs4}
C {lab_pin.sym} 1000 200 2 0 {name=l254 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 400 0 0 {name=MP4N l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 370 2 0 {name=l255 sig_type=std_logic lab=nrs4}
C {lab_pin.sym} 960 400 0 0 {name=l256 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1000 430 2 0 {name=l257 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1000 400 2 0 {name=l258 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=MN4N l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 2 0 {name=l259 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 960 600 0 0 {name=l260 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1000 630 2 0 {name=l261 sig_type=std_logic lab=nrn4}
C {lab_pin.sym} 1000 600 2 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 800 0 0 {name=MT4N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 770 2 0 {name=l263 sig_type=std_logic lab=nrn4}
C {lab_pin.sym} 960 800 0 0 {name=l264 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1000 830 2 0 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 800 2 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 200 0 0 {name=MS5N l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 170 2 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 200 0 0 {name=l268 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1360 230 2 0 {name=l269 sig_type=std_logic lab=nrs5}
C {lab_pin.sym} 1360 200 2 0 {name=l270 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 400 0 0 {name=MP5N l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 370 2 0 {name=l271 sig_type=std_logic lab=nrs5}
C {lab_pin.sym} 1320 400 0 0 {name=l272 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1360 430 2 0 {name=l273 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1360 400 2 0 {name=l274 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 600 0 0 {name=MN5N l=0.35u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 570 2 0 {name=l275 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1320 600 0 0 {name=l276 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1360 630 2 0 {name=l277 sig_type=std_logic lab=nrn5}
C {lab_pin.sym} 1360 600 2 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 800 0 0 {name=MT5N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 770 2 0 {name=l279 sig_type=std_logic lab=nrn5}
C {lab_pin.sym} 1320 800 0 0 {name=l280 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1360 830 2 0 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 800 2 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MTAPANP l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 2 0 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l284 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1820 230 2 0 {name=l285 sig_type=std_logic lab=nta}
C {lab_pin.sym} 1820 200 2 0 {name=l286 sig_type=std_logic lab=VDD}
T {first tap inverter, long L: its mismatch adds to the ring's} 1830 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MTAPANN l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 2 0 {name=l287 sig_type=std_logic lab=nta}
C {lab_pin.sym} 1780 400 0 0 {name=l288 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1820 430 2 0 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 2 0 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MTAPBNP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 2 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 200 0 0 {name=l292 sig_type=std_logic lab=nta}
C {lab_pin.sym} 2120 230 2 0 {name=l293 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2120 200 2 0 {name=l294 sig_type=std_logic lab=VDD}
T {tap: stage 4, low while the ring waits, so a ring that the input stops never looks ahead} 2130 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MTAPBNN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 2 0 {name=l295 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2080 400 0 0 {name=l296 sig_type=std_logic lab=nta}
C {lab_pin.sym} 2120 430 2 0 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 400 2 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MTAPNP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 2 0 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l300 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2420 230 2 0 {name=l301 sig_type=std_logic lab=NTB}
C {lab_pin.sym} 2420 200 2 0 {name=l302 sig_type=std_logic lab=VDD}
T {complement for the detector flops} 2430 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MTAPNN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 2 0 {name=l303 sig_type=std_logic lab=NTB}
C {lab_pin.sym} 2380 400 0 0 {name=l304 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2420 430 2 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 400 2 0 {name=l306 sig_type=std_logic lab=VSS}
