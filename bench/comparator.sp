vco_comparator decision time and sign, thirty-one enables

.include $ROOT/bench/include/comparator.sp

* differential input about VCMC, one level a slot
vstep_p step_p cm pwl(0 0 50n 0 51n 0.1 175n 0.1 176n 0.00039 300n 0.00039 301n 0.1 425n 0.1 426n -0.00039 550n -0.00039
+ 551n -0.1 675n -0.1 676n -0.00039 800n -0.00039 801n -0.1 925n -0.1 926n 0.00039 1050n 0.00039
+ 1051n 0.2 1175n 0.2 1176n 0.00039 1300n 0.00039 1301n 0.2 1425n 0.2 1426n -0.00039 1550n -0.00039
+ 1551n -0.2 1675n -0.2 1676n -0.00039 1800n -0.00039 1801n -0.2 1925n -0.2 1926n 0.00039 2050n 0.00039
+ 2051n 0.375 2175n 0.375 2176n 0.00039 2300n 0.00039 2301n 0.375 2425n 0.375 2426n -0.00039
+ 2550n -0.00039 2551n -0.375 2675n -0.375 2676n -0.00039 2800n -0.00039 2801n -0.375 2925n -0.375
+ 2926n 0.00039 3050n 0.00039 3051n 0 3175n 0 3176n 0.000195 3300n 0.000195 3301n -0.000195
+ 3425n -0.000195 3426n 0.012 3550n 0.012 3551n -0.012 3675n -0.012 3676n 0.018 3800n 0.018 3801n -0.018)
vstep_n step_n cm pwl(0 0 50n 0 51n -0.1 175n -0.1 176n -0.00039 300n -0.00039 301n -0.1 425n -0.1 426n 0.00039
+ 550n 0.00039 551n 0.1 675n 0.1 676n 0.00039 800n 0.00039 801n 0.1 925n 0.1 926n -0.00039
+ 1050n -0.00039 1051n -0.2 1175n -0.2 1176n -0.00039 1300n -0.00039 1301n -0.2 1425n -0.2
+ 1426n 0.00039 1550n 0.00039 1551n 0.2 1675n 0.2 1676n 0.00039 1800n 0.00039 1801n 0.2 1925n 0.2
+ 1926n -0.00039 2050n -0.00039 2051n -0.375 2175n -0.375 2176n -0.00039 2300n -0.00039 2301n -0.375
+ 2425n -0.375 2426n 0.00039 2550n 0.00039 2551n 0.375 2675n 0.375 2676n 0.00039 2800n 0.00039
+ 2801n 0.375 2925n 0.375 2926n -0.00039 3050n -0.00039 3051n 0 3175n 0 3176n -0.000195
+ 3300n -0.000195 3301n 0.000195
+ 3425n 0.000195 3426n -0.012 3550n -0.012 3551n 0.012 3675n 0.012 3676n -0.018 3800n -0.018 3801n 0.018)

.save v(en) v(done) v(dec) i(vcell) i(vref)
.tran 2n 3925n

* decision time of each enable
.meas tran t1 trig v(en) val={0.5*vdd} rise=1 td=50n targ v(done) val={0.5*vdd} rise=1 td=50n
.meas tran t2 trig v(en) val={0.5*vdd} rise=1 td=175n targ v(done) val={0.5*vdd} rise=1 td=175n
.meas tran t3 trig v(en) val={0.5*vdd} rise=1 td=300n targ v(done) val={0.5*vdd} rise=1 td=300n
.meas tran t4 trig v(en) val={0.5*vdd} rise=1 td=425n targ v(done) val={0.5*vdd} rise=1 td=425n
.meas tran t5 trig v(en) val={0.5*vdd} rise=1 td=550n targ v(done) val={0.5*vdd} rise=1 td=550n
.meas tran t6 trig v(en) val={0.5*vdd} rise=1 td=675n targ v(done) val={0.5*vdd} rise=1 td=675n
.meas tran t7 trig v(en) val={0.5*vdd} rise=1 td=800n targ v(done) val={0.5*vdd} rise=1 td=800n
.meas tran t8 trig v(en) val={0.5*vdd} rise=1 td=925n targ v(done) val={0.5*vdd} rise=1 td=925n
.meas tran t9 trig v(en) val={0.5*vdd} rise=1 td=1050n targ v(done) val={0.5*vdd} rise=1 td=1050n
.meas tran t10 trig v(en) val={0.5*vdd} rise=1 td=1175n targ v(done) val={0.5*vdd} rise=1 td=1175n
.meas tran t11 trig v(en) val={0.5*vdd} rise=1 td=1300n targ v(done) val={0.5*vdd} rise=1 td=1300n
.meas tran t12 trig v(en) val={0.5*vdd} rise=1 td=1425n targ v(done) val={0.5*vdd} rise=1 td=1425n
.meas tran t13 trig v(en) val={0.5*vdd} rise=1 td=1550n targ v(done) val={0.5*vdd} rise=1 td=1550n
.meas tran t14 trig v(en) val={0.5*vdd} rise=1 td=1675n targ v(done) val={0.5*vdd} rise=1 td=1675n
.meas tran t15 trig v(en) val={0.5*vdd} rise=1 td=1800n targ v(done) val={0.5*vdd} rise=1 td=1800n
.meas tran t16 trig v(en) val={0.5*vdd} rise=1 td=1925n targ v(done) val={0.5*vdd} rise=1 td=1925n
.meas tran t17 trig v(en) val={0.5*vdd} rise=1 td=2050n targ v(done) val={0.5*vdd} rise=1 td=2050n
.meas tran t18 trig v(en) val={0.5*vdd} rise=1 td=2175n targ v(done) val={0.5*vdd} rise=1 td=2175n
.meas tran t19 trig v(en) val={0.5*vdd} rise=1 td=2300n targ v(done) val={0.5*vdd} rise=1 td=2300n
.meas tran t20 trig v(en) val={0.5*vdd} rise=1 td=2425n targ v(done) val={0.5*vdd} rise=1 td=2425n
.meas tran t21 trig v(en) val={0.5*vdd} rise=1 td=2550n targ v(done) val={0.5*vdd} rise=1 td=2550n
.meas tran t22 trig v(en) val={0.5*vdd} rise=1 td=2675n targ v(done) val={0.5*vdd} rise=1 td=2675n
.meas tran t23 trig v(en) val={0.5*vdd} rise=1 td=2800n targ v(done) val={0.5*vdd} rise=1 td=2800n
.meas tran t24 trig v(en) val={0.5*vdd} rise=1 td=2925n targ v(done) val={0.5*vdd} rise=1 td=2925n
.meas tran t25 trig v(en) val={0.5*vdd} rise=1 td=3050n targ v(done) val={0.5*vdd} rise=1 td=3050n
.meas tran t26 trig v(en) val={0.5*vdd} rise=1 td=3175n targ v(done) val={0.5*vdd} rise=1 td=3175n
.meas tran t27 trig v(en) val={0.5*vdd} rise=1 td=3300n targ v(done) val={0.5*vdd} rise=1 td=3300n
.meas tran t28 trig v(en) val={0.5*vdd} rise=1 td=3425n targ v(done) val={0.5*vdd} rise=1 td=3425n
.meas tran t29 trig v(en) val={0.5*vdd} rise=1 td=3550n targ v(done) val={0.5*vdd} rise=1 td=3550n
.meas tran t30 trig v(en) val={0.5*vdd} rise=1 td=3675n targ v(done) val={0.5*vdd} rise=1 td=3675n
.meas tran t31 trig v(en) val={0.5*vdd} rise=1 td=3800n targ v(done) val={0.5*vdd} rise=1 td=3800n

* DEC just before each enable falls
.meas tran d1 find v(dec) at=174n
.meas tran d2 find v(dec) at=299n
.meas tran d3 find v(dec) at=424n
.meas tran d4 find v(dec) at=549n
.meas tran d5 find v(dec) at=674n
.meas tran d6 find v(dec) at=799n
.meas tran d7 find v(dec) at=924n
.meas tran d8 find v(dec) at=1049n
.meas tran d9 find v(dec) at=1174n
.meas tran d10 find v(dec) at=1299n
.meas tran d11 find v(dec) at=1424n
.meas tran d12 find v(dec) at=1549n
.meas tran d13 find v(dec) at=1674n
.meas tran d14 find v(dec) at=1799n
.meas tran d15 find v(dec) at=1924n
.meas tran d16 find v(dec) at=2049n
.meas tran d17 find v(dec) at=2174n
.meas tran d18 find v(dec) at=2299n
.meas tran d19 find v(dec) at=2424n
.meas tran d20 find v(dec) at=2549n
.meas tran d21 find v(dec) at=2674n
.meas tran d22 find v(dec) at=2799n
.meas tran d23 find v(dec) at=2924n
.meas tran d24 find v(dec) at=3049n
.meas tran d25 find v(dec) at=3174n
.meas tran d26 find v(dec) at=3299n
.meas tran d27 find v(dec) at=3424n
.meas tran d28 find v(dec) at=3549n
.meas tran d29 find v(dec) at=3674n
.meas tran d30 find v(dec) at=3799n
.meas tran d31 find v(dec) at=3924n

.meas tran decision_ns param='1e9*max(max(max(max(max(t1,t2),max(t3,t4)),max(max(t5,t6),max(t7,t8))),max(max(max(t9,t10),max(t11,t12)),max(max(t13,t14),max(t15,t16)))),max(max(max(max(t17,t18),max(t19,t20)),max(max(t21,t22),max(t23,t24))),max(max(max(t25,t26),max(t27,t28)),max(max(t29,t30),t31))))'
.meas tran late param='(t1>90n)+(t2>90n)+(t3>90n)+(t4>90n)+(t5>90n)+(t6>90n)+(t7>90n)+(t8>90n)+(t9>90n)+(t10>90n)+(t11>90n)+(t12>90n)+(t13>90n)+(t14>90n)+(t15>90n)+(t16>90n)+(t17>90n)+(t18>90n)+(t19>90n)+(t20>90n)+(t21>90n)+(t22>90n)+(t23>90n)+(t24>90n)+(t25>90n)+(t26>90n)+(t27>90n)+(t28>90n)+(t29>90n)+(t30>90n)+(t31>90n)'
.meas tran wrong param='(d1<0.5*vdd)+(d2<0.5*vdd)+(d3<0.5*vdd)+(d4>0.5*vdd)+(d5>0.5*vdd)+(d6>0.5*vdd)+(d7>0.5*vdd)+(d8<0.5*vdd)+(d9<0.5*vdd)+(d10<0.5*vdd)+(d11<0.5*vdd)+(d12>0.5*vdd)+(d13>0.5*vdd)+(d14>0.5*vdd)+(d15>0.5*vdd)+(d16<0.5*vdd)+(d17<0.5*vdd)+(d18<0.5*vdd)+(d19<0.5*vdd)+(d20>0.5*vdd)+(d21>0.5*vdd)+(d22>0.5*vdd)+(d23>0.5*vdd)+(d24<0.5*vdd)+(d26<0.5*vdd)+(d27>0.5*vdd)+(d28<0.5*vdd)+(d29>0.5*vdd)+(d30<0.5*vdd)+(d31>0.5*vdd)'
.meas tran errors param='late+wrong'

* cell power over the thirty-one slots
.meas tran cell_power avg par('-i(vcell)*vdd-i(vref)*vrefp') from=50n to=3925n
.meas tran cell_uw param='cell_power*1e6'
.end
