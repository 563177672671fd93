* comparator core and decision logic placed apart, so that the rings can run past a decision

.param vin=0 free=1

* supplies
vsupply vdd 0 {vdd}
vref vref_src 0 {vrefp}
rref vref_src vref 20

* inputs at 0.7 VDD through their DAC impedance
vcm cm_src 0 {0.7*vdd}
rcm cm_src cm 100
vstep_p step_p cm {vin/2}
vstep_n step_n cm {-vin/2}
rdac_p step_p inp 300
rdac_n step_n inn 300
xcdac_p inp 0 cap_cmim w=46u l=46u m=1
xcdac_n inn 0 cap_cmim w=46u l=46u m=1

* enable at 5 ns; FORCE far beyond the run unless moved
venable en_src 0 pwl(0 0 5n 0 5.1n {vdd})
xenable en en_src vdd 0 sg13g2_buf_2
vforce force_src 0 pulse(0 {vdd} 1u 50p 50p 1u 2u)
xforce force force_src vdd 0 sg13g2_buf_1

* With free high the rings take RUN from a copy of the logic's RUN gate that
* ignores DONE, so they start as in vco_comparator and keep running after a
* decision; with free low they take RUN from the decision logic itself.
vfree free 0 {free*vdd}
xrun_free run_free enb 0 vdd 0 sg13g2_nor2_1
xwire_free run_free 0 cparasitic c=5f
brun run_core 0 v = v(free) > 0.5*v(vdd) ? v(run_free) : v(run_logic)

xcore vdd 0 vref inp inn run_core pt ptb nt ntb vco_core
xdecide vdd 0 en force pt nt enb run_logic done dec loop vco_decide

* next-stage loads
xload_loop loop_load loop vdd 0 sg13g2_inv_1
xload_done done_load done vdd 0 sg13g2_inv_1
xload_dec dec_load dec vdd 0 sg13g2_inv_1
