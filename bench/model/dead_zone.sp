* dead zone of the decision logic: one ring edge pair a trial, at a lead set by the bench,
* after an arming pulse on both taps

* supplies
vsupply vdd 0 {vdd}

* EN high from 1 ns to 11 ns of every 12 ns trial; FORCE low
venable en_src 0 pulse(0 {vdd} 1n 50p 50p 10n 12n)
xenable en en_src vdd 0 sg13g2_buf_2
vforce force 0 0

* the bench drives pr4 and nr4, the ring nodes behind the taps, with an
* arming pulse and then one rising edge a trial each; each tap is three inverters, as in the core
xpta pta pr4 vdd 0 sg13g2_inv_1
xpt pt pta vdd 0 sg13g2_inv_1
xptb ptb pt vdd 0 sg13g2_inv_1
xnta nta nr4 vdd 0 sg13g2_inv_1
xnt nt nta vdd 0 sg13g2_inv_1
xntb ntb nt vdd 0 sg13g2_inv_1

xdecide vdd 0 en force pt nt enb run done dec loop vco_decide

* next-stage loads
xload_loop loop_load loop vdd 0 sg13g2_inv_1
xload_done done_load done vdd 0 sg13g2_inv_1
xload_dec dec_load dec vdd 0 sg13g2_inv_1
