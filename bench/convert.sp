echelon-eye whole converter on transistors, eight DC levels, TRIM at 32

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/vco_comparator.spice
.include $ROOT/spice/echelon_eye_analog.spice

.param trim_code=32 trim_search=0 level_scale=1
.param c1=4 c2=150 c3=300 c4=450 c5=575 c6=700 c7=870 c8=1019
.include $ROOT/bench/include/converter.sp

.tran 1n 16.4u 0 5n
.save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ready) v(late)

* codes, read while READY falls
.meas tran bit9_1 find v(dout9) when v(ready)={0.5*vdd} fall=1
.meas tran bit8_1 find v(dout8) when v(ready)={0.5*vdd} fall=1
.meas tran bit7_1 find v(dout7) when v(ready)={0.5*vdd} fall=1
.meas tran bit6_1 find v(dout6) when v(ready)={0.5*vdd} fall=1
.meas tran bit5_1 find v(dout5) when v(ready)={0.5*vdd} fall=1
.meas tran bit4_1 find v(dout4) when v(ready)={0.5*vdd} fall=1
.meas tran bit3_1 find v(dout3) when v(ready)={0.5*vdd} fall=1
.meas tran bit2_1 find v(dout2) when v(ready)={0.5*vdd} fall=1
.meas tran bit1_1 find v(dout1) when v(ready)={0.5*vdd} fall=1
.meas tran bit0_1 find v(dout0) when v(ready)={0.5*vdd} fall=1
.meas tran code1 param='512*floor(bit9_1/vdd+0.5) + 256*floor(bit8_1/vdd+0.5) + 128*floor(bit7_1/vdd+0.5) + 64*floor(bit6_1/vdd+0.5) + 32*floor(bit5_1/vdd+0.5) + 16*floor(bit4_1/vdd+0.5) + 8*floor(bit3_1/vdd+0.5) + 4*floor(bit2_1/vdd+0.5) + 2*floor(bit1_1/vdd+0.5) + 1*floor(bit0_1/vdd+0.5)'
.meas tran error1 param='code1-c1'

.meas tran bit9_2 find v(dout9) when v(ready)={0.5*vdd} fall=2
.meas tran bit8_2 find v(dout8) when v(ready)={0.5*vdd} fall=2
.meas tran bit7_2 find v(dout7) when v(ready)={0.5*vdd} fall=2
.meas tran bit6_2 find v(dout6) when v(ready)={0.5*vdd} fall=2
.meas tran bit5_2 find v(dout5) when v(ready)={0.5*vdd} fall=2
.meas tran bit4_2 find v(dout4) when v(ready)={0.5*vdd} fall=2
.meas tran bit3_2 find v(dout3) when v(ready)={0.5*vdd} fall=2
.meas tran bit2_2 find v(dout2) when v(ready)={0.5*vdd} fall=2
.meas tran bit1_2 find v(dout1) when v(ready)={0.5*vdd} fall=2
.meas tran bit0_2 find v(dout0) when v(ready)={0.5*vdd} fall=2
.meas tran code2 param='512*floor(bit9_2/vdd+0.5) + 256*floor(bit8_2/vdd+0.5) + 128*floor(bit7_2/vdd+0.5) + 64*floor(bit6_2/vdd+0.5) + 32*floor(bit5_2/vdd+0.5) + 16*floor(bit4_2/vdd+0.5) + 8*floor(bit3_2/vdd+0.5) + 4*floor(bit2_2/vdd+0.5) + 2*floor(bit1_2/vdd+0.5) + 1*floor(bit0_2/vdd+0.5)'
.meas tran error2 param='code2-c2'

.meas tran bit9_3 find v(dout9) when v(ready)={0.5*vdd} fall=3
.meas tran bit8_3 find v(dout8) when v(ready)={0.5*vdd} fall=3
.meas tran bit7_3 find v(dout7) when v(ready)={0.5*vdd} fall=3
.meas tran bit6_3 find v(dout6) when v(ready)={0.5*vdd} fall=3
.meas tran bit5_3 find v(dout5) when v(ready)={0.5*vdd} fall=3
.meas tran bit4_3 find v(dout4) when v(ready)={0.5*vdd} fall=3
.meas tran bit3_3 find v(dout3) when v(ready)={0.5*vdd} fall=3
.meas tran bit2_3 find v(dout2) when v(ready)={0.5*vdd} fall=3
.meas tran bit1_3 find v(dout1) when v(ready)={0.5*vdd} fall=3
.meas tran bit0_3 find v(dout0) when v(ready)={0.5*vdd} fall=3
.meas tran code3 param='512*floor(bit9_3/vdd+0.5) + 256*floor(bit8_3/vdd+0.5) + 128*floor(bit7_3/vdd+0.5) + 64*floor(bit6_3/vdd+0.5) + 32*floor(bit5_3/vdd+0.5) + 16*floor(bit4_3/vdd+0.5) + 8*floor(bit3_3/vdd+0.5) + 4*floor(bit2_3/vdd+0.5) + 2*floor(bit1_3/vdd+0.5) + 1*floor(bit0_3/vdd+0.5)'
.meas tran error3 param='code3-c3'

.meas tran bit9_4 find v(dout9) when v(ready)={0.5*vdd} fall=4
.meas tran bit8_4 find v(dout8) when v(ready)={0.5*vdd} fall=4
.meas tran bit7_4 find v(dout7) when v(ready)={0.5*vdd} fall=4
.meas tran bit6_4 find v(dout6) when v(ready)={0.5*vdd} fall=4
.meas tran bit5_4 find v(dout5) when v(ready)={0.5*vdd} fall=4
.meas tran bit4_4 find v(dout4) when v(ready)={0.5*vdd} fall=4
.meas tran bit3_4 find v(dout3) when v(ready)={0.5*vdd} fall=4
.meas tran bit2_4 find v(dout2) when v(ready)={0.5*vdd} fall=4
.meas tran bit1_4 find v(dout1) when v(ready)={0.5*vdd} fall=4
.meas tran bit0_4 find v(dout0) when v(ready)={0.5*vdd} fall=4
.meas tran code4 param='512*floor(bit9_4/vdd+0.5) + 256*floor(bit8_4/vdd+0.5) + 128*floor(bit7_4/vdd+0.5) + 64*floor(bit6_4/vdd+0.5) + 32*floor(bit5_4/vdd+0.5) + 16*floor(bit4_4/vdd+0.5) + 8*floor(bit3_4/vdd+0.5) + 4*floor(bit2_4/vdd+0.5) + 2*floor(bit1_4/vdd+0.5) + 1*floor(bit0_4/vdd+0.5)'
.meas tran error4 param='code4-c4'

.meas tran bit9_5 find v(dout9) when v(ready)={0.5*vdd} fall=5
.meas tran bit8_5 find v(dout8) when v(ready)={0.5*vdd} fall=5
.meas tran bit7_5 find v(dout7) when v(ready)={0.5*vdd} fall=5
.meas tran bit6_5 find v(dout6) when v(ready)={0.5*vdd} fall=5
.meas tran bit5_5 find v(dout5) when v(ready)={0.5*vdd} fall=5
.meas tran bit4_5 find v(dout4) when v(ready)={0.5*vdd} fall=5
.meas tran bit3_5 find v(dout3) when v(ready)={0.5*vdd} fall=5
.meas tran bit2_5 find v(dout2) when v(ready)={0.5*vdd} fall=5
.meas tran bit1_5 find v(dout1) when v(ready)={0.5*vdd} fall=5
.meas tran bit0_5 find v(dout0) when v(ready)={0.5*vdd} fall=5
.meas tran code5 param='512*floor(bit9_5/vdd+0.5) + 256*floor(bit8_5/vdd+0.5) + 128*floor(bit7_5/vdd+0.5) + 64*floor(bit6_5/vdd+0.5) + 32*floor(bit5_5/vdd+0.5) + 16*floor(bit4_5/vdd+0.5) + 8*floor(bit3_5/vdd+0.5) + 4*floor(bit2_5/vdd+0.5) + 2*floor(bit1_5/vdd+0.5) + 1*floor(bit0_5/vdd+0.5)'
.meas tran error5 param='code5-c5'

.meas tran bit9_6 find v(dout9) when v(ready)={0.5*vdd} fall=6
.meas tran bit8_6 find v(dout8) when v(ready)={0.5*vdd} fall=6
.meas tran bit7_6 find v(dout7) when v(ready)={0.5*vdd} fall=6
.meas tran bit6_6 find v(dout6) when v(ready)={0.5*vdd} fall=6
.meas tran bit5_6 find v(dout5) when v(ready)={0.5*vdd} fall=6
.meas tran bit4_6 find v(dout4) when v(ready)={0.5*vdd} fall=6
.meas tran bit3_6 find v(dout3) when v(ready)={0.5*vdd} fall=6
.meas tran bit2_6 find v(dout2) when v(ready)={0.5*vdd} fall=6
.meas tran bit1_6 find v(dout1) when v(ready)={0.5*vdd} fall=6
.meas tran bit0_6 find v(dout0) when v(ready)={0.5*vdd} fall=6
.meas tran code6 param='512*floor(bit9_6/vdd+0.5) + 256*floor(bit8_6/vdd+0.5) + 128*floor(bit7_6/vdd+0.5) + 64*floor(bit6_6/vdd+0.5) + 32*floor(bit5_6/vdd+0.5) + 16*floor(bit4_6/vdd+0.5) + 8*floor(bit3_6/vdd+0.5) + 4*floor(bit2_6/vdd+0.5) + 2*floor(bit1_6/vdd+0.5) + 1*floor(bit0_6/vdd+0.5)'
.meas tran error6 param='code6-c6'

.meas tran bit9_7 find v(dout9) when v(ready)={0.5*vdd} fall=7
.meas tran bit8_7 find v(dout8) when v(ready)={0.5*vdd} fall=7
.meas tran bit7_7 find v(dout7) when v(ready)={0.5*vdd} fall=7
.meas tran bit6_7 find v(dout6) when v(ready)={0.5*vdd} fall=7
.meas tran bit5_7 find v(dout5) when v(ready)={0.5*vdd} fall=7
.meas tran bit4_7 find v(dout4) when v(ready)={0.5*vdd} fall=7
.meas tran bit3_7 find v(dout3) when v(ready)={0.5*vdd} fall=7
.meas tran bit2_7 find v(dout2) when v(ready)={0.5*vdd} fall=7
.meas tran bit1_7 find v(dout1) when v(ready)={0.5*vdd} fall=7
.meas tran bit0_7 find v(dout0) when v(ready)={0.5*vdd} fall=7
.meas tran code7 param='512*floor(bit9_7/vdd+0.5) + 256*floor(bit8_7/vdd+0.5) + 128*floor(bit7_7/vdd+0.5) + 64*floor(bit6_7/vdd+0.5) + 32*floor(bit5_7/vdd+0.5) + 16*floor(bit4_7/vdd+0.5) + 8*floor(bit3_7/vdd+0.5) + 4*floor(bit2_7/vdd+0.5) + 2*floor(bit1_7/vdd+0.5) + 1*floor(bit0_7/vdd+0.5)'
.meas tran error7 param='code7-c7'

.meas tran bit9_8 find v(dout9) when v(ready)={0.5*vdd} fall=8
.meas tran bit8_8 find v(dout8) when v(ready)={0.5*vdd} fall=8
.meas tran bit7_8 find v(dout7) when v(ready)={0.5*vdd} fall=8
.meas tran bit6_8 find v(dout6) when v(ready)={0.5*vdd} fall=8
.meas tran bit5_8 find v(dout5) when v(ready)={0.5*vdd} fall=8
.meas tran bit4_8 find v(dout4) when v(ready)={0.5*vdd} fall=8
.meas tran bit3_8 find v(dout3) when v(ready)={0.5*vdd} fall=8
.meas tran bit2_8 find v(dout2) when v(ready)={0.5*vdd} fall=8
.meas tran bit1_8 find v(dout1) when v(ready)={0.5*vdd} fall=8
.meas tran bit0_8 find v(dout0) when v(ready)={0.5*vdd} fall=8
.meas tran code8 param='512*floor(bit9_8/vdd+0.5) + 256*floor(bit8_8/vdd+0.5) + 128*floor(bit7_8/vdd+0.5) + 64*floor(bit6_8/vdd+0.5) + 32*floor(bit5_8/vdd+0.5) + 16*floor(bit4_8/vdd+0.5) + 8*floor(bit3_8/vdd+0.5) + 4*floor(bit2_8/vdd+0.5) + 2*floor(bit1_8/vdd+0.5) + 1*floor(bit0_8/vdd+0.5)'
.meas tran error8 param='code8-c8'

.meas tran max_error_lsb param='max(max(max(abs(error1),abs(error2)),max(abs(error3),abs(error4))),max(max(abs(error5),abs(error6)),max(abs(error7),abs(error8))))'

* LATE as READY falls at the end of each level
.meas tran late1 find v(late) when v(ready)={0.5*vdd} fall=1
.meas tran late2 find v(late) when v(ready)={0.5*vdd} fall=2
.meas tran late3 find v(late) when v(ready)={0.5*vdd} fall=3
.meas tran late4 find v(late) when v(ready)={0.5*vdd} fall=4
.meas tran late5 find v(late) when v(ready)={0.5*vdd} fall=5
.meas tran late6 find v(late) when v(ready)={0.5*vdd} fall=6
.meas tran late7 find v(late) when v(ready)={0.5*vdd} fall=7
.meas tran late8 find v(late) when v(ready)={0.5*vdd} fall=8
.meas tran late_levels param='(late1>0.5*vdd)+(late2>0.5*vdd)+(late3>0.5*vdd)+(late4>0.5*vdd)+(late5>0.5*vdd)+(late6>0.5*vdd)+(late7>0.5*vdd)+(late8>0.5*vdd)'
.end
