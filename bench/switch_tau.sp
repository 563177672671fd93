* sampling time constant of one array against input level

.include $ROOT/spice/cdac.spice

* supplies and references
vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src vrefp 20
vrefn refn_src 0 {vrefn}
rrefn refn_src vrefn 20

* differential input about the common mode, 50 ohm source each
vinp inp_src 0 dc {vrefn} ac 1
vinn inn_src 0 dc {vrefp} ac 1 180
rinp inp_src vinp 50
rinn inn_src vinn 50

* tracking phase
vsample sample 0 {vdd}
vtoprst toprst 0 {vdd}
von on 0 {vdd}
vlow low 0 0

* Both arrays are placed, so that their top plate currents cancel at VCMC as
* in the converter. The comparator is left off because the top switches hold
* the top plates while tracking.
xcdacp vdd 0 vinp vrefp vrefn sample low low low low low low low low low low topp cdac
xcdacn vdd 0 vinn vrefp vrefn sample low low low low low low low low low low topn cdac_inverted
xtopp vdd 0 topp vcmc toprst top_switch
xtopn vdd 0 topn vcmc toprst top_switch
xvcm vdd 0 vcmc on vcm_divider
xtrim vdd 0 vrefp vrefn sample low low low low low low low topn topp trim_dac

.control
let span = @vrefp[dc] - @vrefn[dc]
let middle = @vrefp[dc] + @vrefn[dc]
set tau_max = 0

* The levels run from 0.2 to 1.0 V in 50 mV steps, which resolves the peak
* near 0.55 V at slow_cold. Each time constant is the Elmore delay of the
* sampled charge, taken from the phase of every capacitor voltage at 100 kHz
* and weighted by the capacitor's units.
let k = 0
while k < 17
  let level = @vrefn[dc] + span * k / 16
  alter vinp dc = $&level
  alter vinn dc = $&middle - $&level
  ac lin 1 100k 100k
  let vc = v(xcdacp.botd) - v(topp)
  let weighted = imag(vc) / real(vc)
  let units = 1
  foreach node bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9
    let vc = v(xcdacp.$node) - v(topp)
    let weighted = weighted + units * imag(vc) / real(vc)
    let units = units * 2
  end
  let tau = -weighted / 1024 / (2 * pi * 100k) * 1e9
  let index = k + 1
  echo "tau$&index = $&tau"
  if tau > $tau_max
    set tau_max = "$&tau"
  end
  let k = k + 1
end
echo "tau_max_ns = $tau_max"
.endc

.end
