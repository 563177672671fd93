* sampling time constant of both arrays against their input level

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

xcdacp vdd 0 vinp vrefp vrefn sample low low low low low low low low low low topp cdac
xcdacn vdd 0 vinn vrefp vrefn sample low low low low low low low low low low topn cdac_inverted
xtopp vdd 0 topp vcmc toprst top_switch
xtopn vdd 0 topn vcmc toprst top_switch
xvcm vdd 0 vcmc on vcm_divider
xtrim vdd 0 vrefp vrefn sample low low low low low low low topn topp trim_dac

* only the nodes read below, since every ac plot would otherwise keep all of them
.save v(topp) v(topn) v(xcdacp.botd) v(xcdacn.botd)
+ v(xcdacp.bot0) v(xcdacp.bot1) v(xcdacp.bot2) v(xcdacp.bot3) v(xcdacp.bot4)
+ v(xcdacp.bot5) v(xcdacp.bot6) v(xcdacp.bot7) v(xcdacp.bot8) v(xcdacp.bot9)
+ v(xcdacn.bot0) v(xcdacn.bot1) v(xcdacn.bot2) v(xcdacn.bot3) v(xcdacn.bot4)
+ v(xcdacn.bot5) v(xcdacn.bot6) v(xcdacn.bot7) v(xcdacn.bot8) v(xcdacn.bot9)

.control
let span = @vrefp[dc] - @vrefn[dc]
let middle = @vrefp[dc] + @vrefn[dc]

* 17 levels from VREFN to VREFP; the negative array sits at the mirrored
* level, so each point gives the time constant of both sides. Each is the
* Elmore delay of the sampled charge from the phase of every capacitor
* voltage at 100 kHz, weighted by the capacitor's units, as in switch_tau.
let k = 0
while k < 17
  let level = @vrefn[dc] + span * k / 16
  let mirror = middle - level
  alter vinp dc = $&level
  alter vinn dc = $&mirror
  ac lin 1 100k 100k
  let vc = v(xcdacp.botd) - v(topp)
  let weighted_p = imag(vc) / real(vc)
  let vc = v(xcdacn.botd) - v(topn)
  let weighted_n = imag(vc) / real(vc)
  let units = 1
  foreach node bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9
    let vc = v(xcdacp.$node) - v(topp)
    let weighted_p = weighted_p + units * imag(vc) / real(vc)
    let vc = v(xcdacn.$node) - v(topn)
    let weighted_n = weighted_n + units * imag(vc) / real(vc)
    let units = units * 2
  end
  let tau_p = -weighted_p / 1024 / (2 * pi * 100k) * 1e9
  let tau_n = -weighted_n / 1024 / (2 * pi * 100k) * 1e9
  echo "level$&k = $&level"
  echo "mirror$&k = $&mirror"
  echo "tau_p$&k = $&tau_p"
  echo "tau_n$&k = $&tau_n"
  let k = k + 1
end
.endc
