* top plate capacitance of one side: array, top switch, trim DAC and comparator input

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/vco_comparator.spice

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vin vin 0 {(vrefp+vrefn)/2}

* conversion phase: bottoms on the references, top switches open, comparator idle
vsample sample 0 0
vtoprst toprst 0 0
von on 0 {vdd}
ven en 0 0
vlow low 0 0

* the top plate held at the comparator common mode, the other side too
vtop top 0 dc {0.7*vdd} ac 1
vother other 0 {0.7*vdd}

xcdac vdd 0 vin vrefp vrefn sample low low low low low low low low low low top cdac
xtop vdd 0 top vcmc toprst top_switch
xvcm vdd 0 vcmc on vcm_divider
xtrim vdd 0 vrefp vrefn sample low low low low low low low other top trim_dac
xcmp vdd 0 vrefp other top en low done dec loop vco_comparator

.control
ac lin 1 100k 100k
let c_total = abs(imag(i(vtop))) / (2 * pi * 100k) * 1e15
echo "c_total_ff = $&c_total"
.endc
