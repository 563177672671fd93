echelon-eye power at 500 kS/s, synthesised logic on transistors

.include $ROOT/spice/echelon_eye.spice

.param lsb={1.6/1024}
.param vin={(700+0.5-512)*lsb}
.param vcm={(vrefp+vrefn)/2}

* supplies and references through their bench impedance
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source vrefp 5
vrefn refn_source 0 {vrefn}
rrefn refn_source vrefn 5

vinp inp_source 0 {vcm+vin/2}
vinn inn_source 0 {vcm-vin/2}
rinp inp_source vinp 50
rinn inn_source vinn 50

* clock, reset and static pins from bench drivers on their own supply
vclk clk_source 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
vrst rst_source 0 pwl(0 0 200n 0 200.2n {vdd})
xclkbuf clk clk_source vbench vss sg13g2_buf_2
xrstbuf rst_n rst_source vbench vss sg13g2_buf_2

xtie5 trim5 vbench vss sg13g2_tiehi
xtie4 trim4 vbench vss sg13g2_tielo
xtie3 trim3 vbench vss sg13g2_tielo
xtie2 trim2 vbench vss sg13g2_tielo
xtie1 trim1 vbench vss sg13g2_tielo
xtie0 trim0 vbench vss sg13g2_tielo
xtiesearch trim_search vbench vss sg13g2_tielo

xdut vdd vss vrefp vrefn vinp vinn clk rst_n trim5 trim4 trim3 trim2 trim1 trim0 trim_search
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready late echelon_eye

* output loads
cl9 dout9 0 10f
cl8 dout8 0 10f
cl7 dout7 0 10f
cl6 dout6 0 10f
cl5 dout5 0 10f
cl4 dout4 0 10f
cl3 dout3 0 10f
cl2 dout2 0 10f
cl1 dout1 0 10f
cl0 dout0 0 10f
clready ready 0 10f
cllate late 0 10f

* at most 1 ns a step: with 5 ns the run stopped with 'timestep too small' at
* the clock edge that ends the first conversion, while every analog node was still
.tran 1n 2.6u 0 1n
.save i(vdd) i(vrefp) i(vrefn) v(ready)

* the first whole conversion period after reset; the second period of the
* same run drew 0.3 uW more
.meas tran vdd_uw avg par('-vdd*i(vdd)*1e6') from=0.5u to=2.5u
.meas tran vrefp_uw avg par('-vrefp*i(vrefp)*1e6') from=0.5u to=2.5u
.meas tran vrefn_uw avg par('-vrefn*i(vrefn)*1e6') from=0.5u to=2.5u
.meas tran total_uw param='vdd_uw+vrefp_uw+vrefn_uw'
.end
