* vco_comparator: the eye-opening VCO comparator, one level above its two leaf cells.
* vco_core is the drawn part (input pair, bias, both current-starved rings and their
* tap buffers); vco_decide stays schematic (dead-zone delays, phase detector flops,
* the mutex arbiter for forced decisions, loop and done logic).
.subckt vco_comparator VDD VSS VREFP INP INN EN FORCE DONE DEC LOOP
xcore VDD VSS VREFP INP INN run pt ptb nt ntb vco_core
xdecide VDD VSS EN FORCE pt nt enb run DONE DEC LOOP vco_decide
.ends
