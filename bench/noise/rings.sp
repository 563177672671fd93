vco_comparator ring lead at a small differential input of either sign, FORCE low

* the comparator with its rings on a copy of the RUN gate that ignores DONE,
* so that they keep running past a decision and every measured edge exists
.subckt comparator_free VDD VSS VREFP INP INN EN FORCE DONE DEC LOOP
xcore VDD VSS VREFP INP INN run_free pt ptb nt ntb vco_core
xdecide VDD VSS EN FORCE pt nt enb run DONE DEC LOOP vco_decide
xrun_free run_free enb VSS VDD VSS sg13g2_nor2_1
.ends

.param vtest=0.05m

* supplies
vsupply vdd 0 {vdd}
vref vref_src 0 {vrefp}
rref_plus vref_src vref_plus 20
rref_minus vref_src vref_minus 20

* inputs at 0.7 VDD through their DAC impedance, +vtest on one comparator and -vtest on the other
vcm cm_src 0 {0.7*vdd}
rcm cm_src cm 100
vstep_pp pp_src cm {vtest/2}
vstep_pn pn_src cm {-vtest/2}
vstep_mp mp_src cm {-vtest/2}
vstep_mn mn_src cm {vtest/2}
rdac_pp pp_src inp_plus 300
rdac_pn pn_src inn_plus 300
rdac_mp mp_src inp_minus 300
rdac_mn mn_src inn_minus 300
xcdac_pp inp_plus 0 cap_cmim w=46u l=46u m=1
xcdac_pn inn_plus 0 cap_cmim w=46u l=46u m=1
xcdac_mp inp_minus 0 cap_cmim w=46u l=46u m=1
xcdac_mn inn_minus 0 cap_cmim w=46u l=46u m=1

* one enable at 10 ns, held past the measured loops
venable en_src 0 pwl(0 0 10n 0 10.1n {vdd})
xenable_plus en_plus en_src vdd 0 sg13g2_buf_2
xenable_minus en_minus en_src vdd 0 sg13g2_buf_2
vforce force 0 0

xplus vdd 0 vref_plus inp_plus inn_plus en_plus force done_plus dec_plus loop_plus comparator_free
xminus vdd 0 vref_minus inp_minus inn_minus en_minus force done_minus dec_minus loop_minus comparator_free

* next-stage loads
xload_loop_plus loop_load_plus loop_plus vdd 0 sg13g2_inv_1
xload_done_plus done_load_plus done_plus vdd 0 sg13g2_inv_1
xload_dec_plus dec_load_plus dec_plus vdd 0 sg13g2_inv_1
xload_loop_minus loop_load_minus loop_minus vdd 0 sg13g2_inv_1
xload_done_minus done_load_minus done_minus vdd 0 sg13g2_inv_1
xload_dec_minus dec_load_minus dec_minus vdd 0 sg13g2_inv_1
.end
