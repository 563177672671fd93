.param lsb={1.6/1024}
.param v1={(c1+0.5-512)*lsb*level_scale} v2={(c2+0.5-512)*lsb*level_scale}
.param v3={(c3+0.5-512)*lsb*level_scale} v4={(c4+0.5-512)*lsb*level_scale}
.param v5={(c5+0.5-512)*lsb*level_scale} v6={(c6+0.5-512)*lsb*level_scale}
.param v7={(c7+0.5-512)*lsb*level_scale} v8={(c8+0.5-512)*lsb*level_scale}
.param vcm={(vrefp+vrefn)/2}

* supplies and references through their bench impedance
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_source 0 {vrefp}
rrefp refp_source vrefp 5
vrefn refn_source 0 {vrefn}
rrefn refn_source vrefn 5

* input levels change 1 us before each sampling instant
vinp inp_source 0 pwl(0 {vcm+v1/2} 2u {vcm+v1/2} 2.01u {vcm+v2/2} 4u {vcm+v2/2} 4.01u {vcm+v3/2}
+ 6u {vcm+v3/2} 6.01u {vcm+v4/2} 8u {vcm+v4/2} 8.01u {vcm+v5/2} 10u {vcm+v5/2} 10.01u {vcm+v6/2}
+ 12u {vcm+v6/2} 12.01u {vcm+v7/2} 14u {vcm+v7/2} 14.01u {vcm+v8/2})
vinn inn_source 0 pwl(0 {vcm-v1/2} 2u {vcm-v1/2} 2.01u {vcm-v2/2} 4u {vcm-v2/2} 4.01u {vcm-v3/2}
+ 6u {vcm-v3/2} 6.01u {vcm-v4/2} 8u {vcm-v4/2} 8.01u {vcm-v5/2} 10u {vcm-v5/2} 10.01u {vcm-v6/2}
+ 12u {vcm-v6/2} 12.01u {vcm-v7/2} 14u {vcm-v7/2} 14.01u {vcm-v8/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

* clock and reset from the bench
* CLK reaches only the logic's bridge, so it has no buffer: the buffer's
* switching took about a sixth of a conversion's Newton iterations
.param duty=0.5
vclk clk 0 pulse(0 {vdd} 10n 200p 200p {duty*62.5n-0.2n} 62.5n)
vrst rst_source 0 pwl(0 0 200n 0 200.2n {vdd})
xrstbuf rst_n rst_source vdd vss sg13g2_buf_2

* static trim pins from the tester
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

* sar logic and loop counter through d_cosim
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/logic_cosim.vvp"]
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
aclk [clk rst_n done_load dec_load loop_load] [clk_d rst_n_d done_d dec_d loop_d] to_digital
alogic [clk_d rst_n_d done_d dec_d loop_d] [sample_d toprst_d en_d force_d
+ b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d ready_d late_d] logic
acontrol [sample_d toprst_d en_d force_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d]
+ [sample_l toprst_l en_l force_l b9_l b8_l b7_l b6_l b5_l b4_l b3_l b2_l b1_l b0_l] to_analog
aout [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d ready_d late_d]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready late] to_analog

* the logic's own output drivers
xbsample sample sample_l vdd vss sg13g2_buf_2
xbtoprst toprst toprst_l vdd vss sg13g2_buf_2
xben en en_l vdd vss sg13g2_buf_2
xbforce force force_l vdd vss sg13g2_buf_2
xb9 b9 b9_l vdd vss sg13g2_buf_2
xb8 b8 b8_l vdd vss sg13g2_buf_2
xb7 b7 b7_l vdd vss sg13g2_buf_2
xb6 b6 b6_l vdd vss sg13g2_buf_2
xb5 b5 b5_l vdd vss sg13g2_buf_2
xb4 b4 b4_l vdd vss sg13g2_buf_2
xb3 b3 b3_l vdd vss sg13g2_buf_2
xb2 b2 b2_l vdd vss sg13g2_buf_2
xb1 b1 b1_l vdd vss sg13g2_buf_2
xb0 b0 b0_l vdd vss sg13g2_buf_2

* the logic's input loads on the comparator outputs
xldone done_load done vdd vss sg13g2_buf_1
xldec dec_load dec vdd vss sg13g2_buf_1
xlloop loop_load loop vdd vss sg13g2_buf_1

xdut vdd vss vrefp vrefn vinp vinn sample toprst en force b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_search rst_n done dec loop echelon_eye_analog
