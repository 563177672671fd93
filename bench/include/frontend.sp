* front end on its own: both arrays with two switches a side, trim, top-plate
* switches, divider and comparator, with the loop counter; 300 ns a cycle
.include $ROOT/spice/vco_comparator.spice

.param vcm={(vrefp+vrefn)/2}

* supplies and references through their bench impedance
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_source 0 {vrefp}
rrefp refp_source vrefp 5
vrefn refn_source 0 {vrefn}
rrefn refn_source vrefn 5

* input of each cycle
vinp inp_source 0 pwl(0 {vcm+vin1/2} 299.8n {vcm+vin1/2} 300n {vcm+vin2/2} 599.8n {vcm+vin2/2}
+ 600n {vcm+vin3/2} 899.8n {vcm+vin3/2} 900n {vcm+vin4/2} 1199.8n {vcm+vin4/2}
+ 1200n {vcm+vin5/2} 1499.8n {vcm+vin5/2} 1500n {vcm+vin6/2} 1799.8n {vcm+vin6/2}
+ 1800n {vcm+vin7/2} 2099.8n {vcm+vin7/2} 2100n {vcm+vin8/2} 2399.8n {vcm+vin8/2})
vinn inn_source 0 pwl(0 {vcm-vin1/2} 299.8n {vcm-vin1/2} 300n {vcm-vin2/2} 599.8n {vcm-vin2/2}
+ 600n {vcm-vin3/2} 899.8n {vcm-vin3/2} 900n {vcm-vin4/2} 1199.8n {vcm-vin4/2}
+ 1200n {vcm-vin5/2} 1499.8n {vcm-vin5/2} 1500n {vcm-vin6/2} 1799.8n {vcm-vin6/2}
+ 1800n {vcm-vin7/2} 2099.8n {vcm-vin7/2} 2100n {vcm-vin8/2} 2399.8n {vcm-vin8/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

* each cycle: track and reset, TOPRST falls at 140 ns, SAMPLE 31 ns later, EN for 94 ns
vtoprst toprst_source 0 pulse({vdd} 0 140n 200p 200p 159.6n 300n)
vsample sample_source 0 pulse({vdd} 0 171n 200p 200p 128.6n 300n)
ven en_source 0 pulse(0 {vdd} 202n 200p 200p 93.55n 300n)
xtoprstbuf toprst toprst_source vdd vss sg13g2_buf_2
xsamplebuf sample sample_source vdd vss sg13g2_buf_2
xenbuf en en_source vdd vss sg13g2_buf_2

* static pins from the tester
vtrim5 trim5_source 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}
vtrim4 trim4_source 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtrim3 trim3_source 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim2 trim2_source 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1_source 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_source 0 {vdd*(trim_code-2*floor(trim_code/2))}
vsearch search_source 0 {vdd*trim_search}
rtrim5 trim5_source trim5 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
rsearch search_source trim_search 1k
xon on vdd vss sg13g2_tiehi

* first trial code: bit 9 high, bits 8 to 0 and the dummy low on the positive
* array, and the same code inverted on the negative array
xmsb msb vdd vss sg13g2_tiehi
xrest rest vdd vss sg13g2_tielo
* each half of an array is one MIM of 512 units (31.68 um square, 1510 fF),
* which the offset cannot tell from repeated units and which runs far faster
xunitsp9 topp botp9 cap_cmim w=31.68u l=31.68u
xunitsprest topp botprest cap_cmim w=31.68u l=31.68u
xswp9 vdd vss vinp vrefp vrefn sample msb botp9 dac_switch size=32
xswprest vdd vss vinp vrefp vrefn sample rest botprest dac_switch size=32
xunitsn9 topn botn9 cap_cmim w=31.68u l=31.68u
xunitsnrest topn botnrest cap_cmim w=31.68u l=31.68u
xswn9 vdd vss vinn vrefp vrefn sample rest botn9 dac_switch size=32
xswnrest vdd vss vinn vrefp vrefn sample msb botnrest dac_switch size=32
xwirep topp vss cparasitic c=40f
xwiren topn vss cparasitic c=40f

xtopp vdd vss topp vcmc toprst top_switch
xtopn vdd vss topn vcmc toprst top_switch
xvcm vdd vss vcmc on vcm_divider
xtrim vdd vss vrefp vrefn sample trim5 trim4 trim3 trim2 trim1 trim0 trim_search topn topp trim_dac
xcmp vdd vss vrefp topn topp en force done dec loop vco_comparator

* loop counter through d_cosim
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/counter_cosim.vvp"]
acounter_in [loop_load en done_load] [loop_d en_d done_d] to_digital
acounter [loop_d en_d done_d] [force_d] counter
acounter_out [force_d] [force_l] to_analog
xforcebuf force force_l vdd vss sg13g2_buf_1

* next-stage loads
xldone done_load done vdd vss sg13g2_buf_1
xldec dec_load dec vdd vss sg13g2_buf_1
xlloop loop_load loop vdd vss sg13g2_buf_1
