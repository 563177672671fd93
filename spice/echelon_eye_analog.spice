* echelon_eye_analog: both capacitor arrays, top-plate switches, trim, comparator and divider

.subckt echelon_eye_analog VDD VSS VREFP VREFN VINP VINN SAMPLE TOPRST EN FORCE
+ B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_SEARCH RST_N
+ DONE DEC LOOP

* arrays: the negative side takes the code inverted, so one code drives both
xcdacp VDD VSS VINP VREFP VREFN SAMPLE B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 TOPP cdac
xcdacn VDD VSS VINN VREFP VREFN SAMPLE B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 TOPN cdac_inverted

* top plates
xtopp VDD VSS TOPP VCMC TOPRST top_switch
xtopn VDD VSS TOPN VCMC TOPRST top_switch
xvcm VDD VSS VCMC RST_N vcm_divider

* TOPN minus TOPP follows the input less the trial level, so TOPN is the
* comparator's positive input and the trim raises it
xtrim VDD VSS VREFP VREFN SAMPLE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_SEARCH TOPN TOPP trim_dac
xcmp VDD VSS VREFP TOPN TOPP EN FORCE DONE DEC LOOP vco_comparator

.ends echelon_eye_analog
