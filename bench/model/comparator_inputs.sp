* vco_comparator with its loop counter, one enable, input set by alter

.include $ROOT/spice/vco_comparator.spice

* supplies
vsupply vdd 0 {vdd}
vref vref_src 0 {vrefp}
rref vref_src vref 20

* inputs at 0.7 VDD through their DAC impedance
vcm cm_src 0 {0.7*vdd}
rcm cm_src cm 100
vstep_p step_p cm 0
vstep_n step_n cm 0
rdac_p step_p inp 300
rdac_n step_n inn 300
xcdac_p inp 0 cap_cmim w=46u l=46u m=1
xcdac_n inn 0 cap_cmim w=46u l=46u m=1

* enable at 5 ns
venable en_src 0 pwl(0 0 5n 0 5.1n {vdd})
xenable en en_src vdd 0 sg13g2_buf_2

xdut vdd 0 vref inp inn en force done dec loop vco_comparator

* loop counter
abridge_in [loop en done] [loop_d en_d done_d] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
acounter [loop_d en_d done_d] [force_d] counter
.model counter d_cosim delay=50p simulation="ivlng" sim_args=["$ROOT/build/cosim/counter_cosim.vvp"]
abridge_out [force_d] [force_drive] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f)
xforce force force_drive vdd 0 sg13g2_buf_1

* next-stage loads
xload_loop loop_load loop vdd 0 sg13g2_inv_1
xload_done done_load done vdd 0 sg13g2_inv_1
xload_dec dec_load dec vdd 0 sg13g2_inv_1
