* echelon_eye: the analog macro with the synthesised sequencer and loop counter

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/vco_comparator.spice
.include $ROOT/spice/echelon_eye_analog.spice
.include $ROOT/build/logic/echelon_eye_logic.spice

.subckt echelon_eye VDD VSS VREFP VREFN VINP VINN CLK RST_N
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_SEARCH
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 READY LATE

xlogic CLK RST_N DONE DEC LOOP SAMPLE TOPRST EN FORCE B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 READY LATE VDD VSS echelon_eye_logic

xanalog VDD VSS VREFP VREFN VINP VINN SAMPLE TOPRST EN FORCE B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_SEARCH RST_N DONE DEC LOOP echelon_eye_analog

.ends echelon_eye
