vco_core input pair noise with the rings held, balanced inputs at 0.7 VDD

* the rings' starve gates draw no current, so holding RUN low leaves the pair,
* its loads, tail, mirror copies and bias at the operating point of the running
* comparator
vsupply vdd 0 {vdd}
vref vref 0 {vrefp}
vrun run 0 0

* one differential source, split by noiseless halves around the common mode
vcm cm 0 {0.7*vdd}
vdiff diff 0 dc 0 ac 1
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

xcore vdd 0 vref inp inn run pt ptb nt ntb vco_core
.end
