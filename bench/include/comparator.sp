.include $ROOT/spice/vco_comparator.spice

* supplies, the cell on its own source
vsupply vdd 0 {vdd}
vcell vdd_cell vdd 0
vref vref_src 0 {vrefp}
rref vref_src vref 20

* top plates at VCMC through their DAC capacitance; the deck steps step_p
* and step_n away from cm
vcm cm_src 0 {0.7*vdd}
rcm cm_src cm 100

* 300 ohm into 3.2 pF settles a 0.375 V step well inside the 31 ns before EN
rdac_p step_p inp 300
rdac_n step_n inn 300
xcdac_p inp 0 cap_cmim w=46u l=46u m=1
xcdac_n inn 0 cap_cmim w=46u l=46u m=1

* slot enables, 94 ns of each 125 ns
venable en_src 0 pulse(0 {vdd} 81n 100p 100p 93.9n 125n)
xenable en en_src vdd 0 sg13g2_buf_2

xdut vdd_cell 0 vref inp inn en force done dec loop vco_comparator

* loop counter
abridge_in [loop en done] [loop_d en_d done_d] bridge_in
* one threshold, so no edge passes through the unknown state and counts twice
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
