* loop counter raising FORCE after NMAX loops, for the comparator rig

* one threshold, so no edge passes through the unknown state and counts twice
abridge_in [loop en done] [loop_d en_d done_d] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
acounter [loop_d en_d done_d] [force_d] counter
.model counter d_cosim delay=50p simulation="ivlng" sim_args=["$ROOT/build/cosim/counter_cosim.vvp"]
abridge_out [force_d] [force_src] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f)
