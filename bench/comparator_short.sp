vco_comparator decision time and sign, seven enables

.include $ROOT/bench/include/comparator.sp

* +-0.75 V, each followed by +-0.78 mV of the other sign, then +0.75 V and
* +0.78 mV, then 0 V (forced)
vstep_p step_p cm pwl(0 0 50n 0 51n 0.375 175n 0.375 176n -0.00039 300n -0.00039 301n -0.375 425n -0.375
+ 426n 0.00039 550n 0.00039 551n 0.375 675n 0.375 676n 0.00039 800n 0.00039 801n 0)
vstep_n step_n cm pwl(0 0 50n 0 51n -0.375 175n -0.375 176n 0.00039 300n 0.00039 301n 0.375 425n 0.375
+ 426n -0.00039 550n -0.00039 551n -0.375 675n -0.375 676n -0.00039 800n -0.00039 801n 0)

.save v(en) v(done) v(dec)
.tran 2n 925n

* decision time of each enable
.meas tran t1 trig v(en) val={0.5*vdd} rise=1 td=50n targ v(done) val={0.5*vdd} rise=1 td=50n
.meas tran t2 trig v(en) val={0.5*vdd} rise=1 td=175n targ v(done) val={0.5*vdd} rise=1 td=175n
.meas tran t3 trig v(en) val={0.5*vdd} rise=1 td=300n targ v(done) val={0.5*vdd} rise=1 td=300n
.meas tran t4 trig v(en) val={0.5*vdd} rise=1 td=425n targ v(done) val={0.5*vdd} rise=1 td=425n
.meas tran t5 trig v(en) val={0.5*vdd} rise=1 td=550n targ v(done) val={0.5*vdd} rise=1 td=550n
.meas tran t6 trig v(en) val={0.5*vdd} rise=1 td=675n targ v(done) val={0.5*vdd} rise=1 td=675n
.meas tran t7 trig v(en) val={0.5*vdd} rise=1 td=800n targ v(done) val={0.5*vdd} rise=1 td=800n

* DEC just before each enable falls
.meas tran d1 find v(dec) at=174n
.meas tran d2 find v(dec) at=299n
.meas tran d3 find v(dec) at=424n
.meas tran d4 find v(dec) at=549n
.meas tran d5 find v(dec) at=674n
.meas tran d6 find v(dec) at=799n

.meas tran decision_ns param='1e9*max(max(max(t1,t2),max(t3,t4)),max(max(t5,t6),t7))'
.meas tran late param='(t1>90n)+(t2>90n)+(t3>90n)+(t4>90n)+(t5>90n)+(t6>90n)+(t7>90n)'
.meas tran wrong param='(d1<0.5*vdd)+(d2>0.5*vdd)+(d3>0.5*vdd)+(d4<0.5*vdd)+(d5<0.5*vdd)+(d6<0.5*vdd)'
.meas tran errors param='late+wrong'
.end
