echelon-eye whole converter on transistors, DC levels, TRIM at 32

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/vco_comparator.spice
.include $ROOT/spice/echelon_eye_analog.spice

.param trim_code=32 trim_search=0 level_scale=1
.param c1=4 c2=150 c3=300 c4=450 c5=575 c6=700 c7=870 c8=1019
.include $ROOT/bench/include/converter.sp

* echelon/convert.py sets the levels of each deck, ends the transient after
* their last READY and reads each code as READY falls
.tran 1n 16.4u 0 5n
.save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ready) v(late)
.end
