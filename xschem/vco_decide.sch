v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1200 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -1400 -1160 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -1400 -1120 0 0 {name=p_en lab=EN}
C {ipin.sym} -1400 -1080 0 0 {name=p_force lab=FORCE}
C {ipin.sym} -1400 -1040 0 0 {name=p_pt lab=PT}
C {ipin.sym} -1400 -960 0 0 {name=p_nt lab=NT}
C {opin.sym} -1400 -880 0 0 {name=p_enb lab=ENB}
C {opin.sym} -1400 -840 0 0 {name=p_run lab=RUN}
C {opin.sym} -1400 -800 0 0 {name=p_done lab=DONE}
C {opin.sym} -1400 -760 0 0 {name=p_dec lab=DEC}
C {opin.sym} -1400 -720 0 0 {name=p_loop lab=LOOP}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1000 -1200 0 0 {name=xenb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -1040 -1200 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} -960 -1200 2 0 {name=l2 sig_type=std_logic lab=ENB}
T {local enable inverse} -970 -1155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -580 400 0 0 {name=xrun VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -640 380 0 0 {name=l63 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -640 420 0 0 {name=l64 sig_type=std_logic lab=DONE}
C {lab_pin.sym} -520 400 2 0 {name=l65 sig_type=std_logic lab=RUN}
T {rings run while EN and not DONE} -550 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 0 0 0 {name=xdz1p VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640 0 0 0 {name=l158 sig_type=std_logic lab=PT}
C {lab_pin.sym} 720 0 2 0 {name=l159 sig_type=std_logic lab=pz1}
T {dead-zone delay} 710 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 200 0 0 {name=xdz2p VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640 200 0 0 {name=l160 sig_type=std_logic lab=pz1}
C {lab_pin.sym} 720 200 2 0 {name=l161 sig_type=std_logic lab=pz2}
T {dead-zone delay} 710 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 400 0 0 {name=xdz3p VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640 400 0 0 {name=l162 sig_type=std_logic lab=pz2}
C {lab_pin.sym} 720 400 2 0 {name=l163 sig_type=std_logic lab=pz3}
T {dead-zone delay} 710 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 680 600 0 0 {name=xgatep VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 620 580 0 0 {name=l164 sig_type=std_logic lab=pz4}
C {lab_pin.sym} 620 620 0 0 {name=l165 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 740 600 2 0 {name=l166 sig_type=std_logic lab=pclk}
T {no detector edge after DONE} 710 645 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 -1200 0 0 {name=xdetp VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1010 -1220 0 0 {name=l167 sig_type=std_logic lab=pclk}
C {lab_pin.sym} 1010 -1200 0 0 {name=l168 sig_type=std_logic lab=nlate}
C {lab_pin.sym} 1010 -1180 0 0 {name=l169 sig_type=std_logic lab=armp}
C {lab_pin.sym} 1190 -1220 2 0 {name=l170 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1190 -1200 2 0 {name=l171 sig_type=std_logic lab=qpb}
T {fires when the other ring is late} 1130 -1155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1940 400 0 0 {name=xdz1n VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1900 400 0 0 {name=l267 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1980 400 2 0 {name=l268 sig_type=std_logic lab=nz1}
T {dead-zone delay} 1970 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1940 600 0 0 {name=xdz2n VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1900 600 0 0 {name=l269 sig_type=std_logic lab=nz1}
C {lab_pin.sym} 1980 600 2 0 {name=l270 sig_type=std_logic lab=nz2}
T {dead-zone delay} 1970 645 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2360 -1200 0 0 {name=xdz3n VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2320 -1200 0 0 {name=l271 sig_type=std_logic lab=nz2}
C {lab_pin.sym} 2400 -1200 2 0 {name=l272 sig_type=std_logic lab=nz3}
T {dead-zone delay} 2390 -1155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2360 -1000 0 0 {name=xgaten VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2300 -1020 0 0 {name=l273 sig_type=std_logic lab=nz4}
C {lab_pin.sym} 2300 -980 0 0 {name=l274 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 2420 -1000 2 0 {name=l275 sig_type=std_logic lab=nclk}
T {no detector edge after DONE} 2390 -955 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2360 -800 0 0 {name=xdetn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2270 -820 0 0 {name=l276 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 2270 -800 0 0 {name=l277 sig_type=std_logic lab=plate}
C {lab_pin.sym} 2270 -780 0 0 {name=l278 sig_type=std_logic lab=armn}
C {lab_pin.sym} 2450 -820 2 0 {name=l279 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2450 -800 2 0 {name=l280 sig_type=std_logic lab=qnb}
T {fires when the other ring is late} 2390 -755 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2360 -400 0 0 {name=xloop VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2300 -420 0 0 {name=l286 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2300 -380 0 0 {name=l287 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2420 -400 2 0 {name=l288 sig_type=std_logic lab=LOOP}
T {lagging ring rate} 2390 -355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2360 0 0 0 {name=xforced VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2270 -20 0 0 {name=l294 sig_type=std_logic lab=FORCE}
C {lab_pin.sym} 2270 0 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2270 20 0 0 {name=l296 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2450 -20 2 0 {name=l297 sig_type=std_logic lab=forced}
C {lab_pin.sym} 2450 0 2 0 {name=l298 sig_type=std_logic lab=forcedb}
T {forced flag, held until EN falls} 2390 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 2360 200 0 0 {name=xdone VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2300 160 0 0 {name=l299 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2300 200 0 0 {name=l300 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2300 240 0 0 {name=l301 sig_type=std_logic lab=forced}
C {lab_pin.sym} 2420 200 2 0 {name=l302 sig_type=std_logic lab=DONE}
T {natural or forced} 2390 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 2360 400 0 0 {name=xdec VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2280 360 0 0 {name=l303 sig_type=std_logic lab=fdec}
C {lab_pin.sym} 2280 400 0 0 {name=l304 sig_type=std_logic lab=forced}
C {lab_pin.sym} 2280 440 0 0 {name=l305 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2440 400 2 0 {name=l306 sig_type=std_logic lab=DEC}
T {arbiter counts only when forced} 2390 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3200 -1200 0 0 {name=xmutp VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3140 -1220 0 0 {name=l1001 sig_type=std_logic lab=PT}
C {lab_pin.sym} 3140 -1180 0 0 {name=l1002 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3260 -1200 2 0 {name=l1003 sig_type=std_logic lab=gp}
T {mutex, first tap up wins} 3230 -1155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3200 -1000 0 0 {name=xmutn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3140 -1020 0 0 {name=l1004 sig_type=std_logic lab=NT}
C {lab_pin.sym} 3140 -980 0 0 {name=l1005 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3260 -1000 2 0 {name=l1006 sig_type=std_logic lab=gn}
T {mutex, first tap up wins} 3230 -955 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3200 -800 0 0 {name=xgrantp VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3160 -800 0 0 {name=l1007 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3240 -800 2 0 {name=l1008 sig_type=std_logic lab=wp}
T {grant buffer} 3230 -755 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3200 -600 0 0 {name=xgrantn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3160 -600 0 0 {name=l1009 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3240 -600 2 0 {name=l1010 sig_type=std_logic lab=wn}
T {matched load, output unused} 3230 -555 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 -1200 0 0 {name=xrd1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3560 -1200 0 0 {name=l1011 sig_type=std_logic lab=LOOP}
C {lab_pin.sym} 3640 -1200 2 0 {name=l1012 sig_type=std_logic lab=ld1}
T {mutex settles before the capture edge} 3630 -1155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 -1000 0 0 {name=xrd2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3560 -1000 0 0 {name=l1013 sig_type=std_logic lab=ld1}
C {lab_pin.sym} 3640 -1000 2 0 {name=l1014 sig_type=std_logic lab=ld2}
T {capture delay} 3630 -955 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 -800 0 0 {name=xrd3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3560 -800 0 0 {name=l1015 sig_type=std_logic lab=ld2}
C {lab_pin.sym} 3640 -800 2 0 {name=l1016 sig_type=std_logic lab=ld3}
T {capture delay} 3630 -755 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 -600 0 0 {name=xrd4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3560 -600 0 0 {name=l1017 sig_type=std_logic lab=ld3}
C {lab_pin.sym} 3640 -600 2 0 {name=l1018 sig_type=std_logic lab=ld4}
T {capture delay} 3630 -555 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 -400 0 0 {name=xrd5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3560 -400 0 0 {name=l1019 sig_type=std_logic lab=ld4}
C {lab_pin.sym} 3640 -400 2 0 {name=l1020 sig_type=std_logic lab=ld5}
T {capture delay} 3630 -355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 -200 0 0 {name=xrd6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3560 -200 0 0 {name=l1021 sig_type=std_logic lab=ld5}
C {lab_pin.sym} 3640 -200 2 0 {name=l1022 sig_type=std_logic lab=rclk}
T {capture delay} 3630 -155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3600 0 0 0 {name=xarb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3510 -20 0 0 {name=l1023 sig_type=std_logic lab=rclk}
C {lab_pin.sym} 3510 0 0 0 {name=l1024 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3510 20 0 0 {name=l1025 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3690 -20 2 0 {name=l1026 sig_type=std_logic lab=fdec}
C {lab_pin.sym} 3690 0 2 0 {name=l1027 sig_type=std_logic lab=fdecb}
T {winner of the last loop} 3630 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 -1600 0 0 {name=xarmp VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1010 -1620 0 0 {name=l901 sig_type=std_logic lab=armclkp}
C {lab_pin.sym} 1010 -1600 0 0 {name=l902 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1010 -1580 0 0 {name=l903 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1190 -1620 2 0 {name=l904 sig_type=std_logic lab=armp}
C {lab_pin.sym} 1190 -1600 2 0 {name=l905 sig_type=std_logic lab=armpb}
T {arms on the first falling tap edge} 1130 -1555 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2360 -1600 0 0 {name=xarmn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2270 -1620 0 0 {name=l906 sig_type=std_logic lab=armclkn}
C {lab_pin.sym} 2270 -1600 0 0 {name=l907 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2270 -1580 0 0 {name=l908 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2450 -1620 2 0 {name=l909 sig_type=std_logic lab=armn}
C {lab_pin.sym} 2450 -1600 2 0 {name=l910 sig_type=std_logic lab=armnb}
T {arms on the first falling tap edge} 2390 -1555 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 -1600 0 0 {name=xarmclkp VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640 -1600 0 0 {name=l911 sig_type=std_logic lab=PT}
C {lab_pin.sym} 720 -1600 2 0 {name=l912 sig_type=std_logic lab=armclkp}
T {own clock, so that the other ring's complement carries no extra load} 710 -1555 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1940 -1600 0 0 {name=xarmclkn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1900 -1600 0 0 {name=l913 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1980 -1600 2 0 {name=l914 sig_type=std_logic lab=armclkn}
T {own clock, so that the other ring's complement carries no extra load} 1970 -1555 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 680 -1800 0 0 {name=xnlate VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 620 -1820 0 0 {name=l921 sig_type=std_logic lab=NT}
C {lab_pin.sym} 620 -1780 0 0 {name=l922 sig_type=std_logic lab=armn}
C {lab_pin.sym} 740 -1800 2 0 {name=l923 sig_type=std_logic lab=nlate}
T {the other ring is late while its tap is low or it is not yet armed, so a lead past half a loop cannot wrap} 710 -1755 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1940 -1800 0 0 {name=xplate VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880 -1820 0 0 {name=l924 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1880 -1780 0 0 {name=l925 sig_type=std_logic lab=armp}
C {lab_pin.sym} 2000 -1800 2 0 {name=l926 sig_type=std_logic lab=plate}
T {the other ring is late while its tap is low or it is not yet armed, so a lead past half a loop cannot wrap} 1970 -1755 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 680 800 0 0 {name=xdz4p VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640 800 0 0 {name=l931 sig_type=std_logic lab=pz3}
C {lab_pin.sym} 720 800 2 0 {name=l932 sig_type=std_logic lab=pz4}
T {delay cell: the extracted flops and the late flag's wire leave no dead zone without it, about 0.1 ns with it at typical} 710 845 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1940 800 0 0 {name=xdz4n VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1900 800 0 0 {name=l933 sig_type=std_logic lab=nz3}
C {lab_pin.sym} 1980 800 2 0 {name=l934 sig_type=std_logic lab=nz4}
T {delay cell: the extracted flops and the late flag's wire leave no dead zone without it, about 0.1 ns with it at typical} 1970 845 0 0 0.2 0.2 {}
