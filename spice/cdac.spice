* one side of the capacitor DAC

* unit groups
* A bit is built from repeated 1.35 um units, never one large MIM, because the
* perimeter term would make a single capacitor per bit fall short of binary.

.subckt cdac_units2 TOP BOT
XC1 TOP BOT cap_cmim w=1.35e-6 l=1.35e-6
XC2 TOP BOT cap_cmim w=1.35e-6 l=1.35e-6
.ends

.subckt cdac_units4 TOP BOT
X1 TOP BOT cdac_units2
X2 TOP BOT cdac_units2
.ends

.subckt cdac_units8 TOP BOT
X1 TOP BOT cdac_units4
X2 TOP BOT cdac_units4
.ends

.subckt cdac_units16 TOP BOT
X1 TOP BOT cdac_units8
X2 TOP BOT cdac_units8
.ends

.subckt cdac_units32 TOP BOT
X1 TOP BOT cdac_units16
X2 TOP BOT cdac_units16
.ends

.subckt cdac_units64 TOP BOT
X1 TOP BOT cdac_units32
X2 TOP BOT cdac_units32
.ends

.subckt cdac_units128 TOP BOT
X1 TOP BOT cdac_units64
X2 TOP BOT cdac_units64
.ends

.subckt cdac_units256 TOP BOT
X1 TOP BOT cdac_units128
X2 TOP BOT cdac_units128
.ends

.subckt cdac_units512 TOP BOT
X1 TOP BOT cdac_units256
X2 TOP BOT cdac_units256
.ends

* capacitor array, bit k of 2^k units, with its estimated wire loads
.subckt cdac_array TOP BOT9 BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTD VSS
XC0 TOP BOT0 cap_cmim w=1.35e-6 l=1.35e-6
XC1 TOP BOT1 cdac_units2
XC2 TOP BOT2 cdac_units4
XC3 TOP BOT3 cdac_units8
XC4 TOP BOT4 cdac_units16
XC5 TOP BOT5 cdac_units32
XC6 TOP BOT6 cdac_units64
XC7 TOP BOT7 cdac_units128
XC8 TOP BOT8 cdac_units256
XC9 TOP BOT9 cdac_units512
* dummy unit, so that bit 9 equals the rest of the array
XCD TOP BOTD cap_cmim w=1.35e-6 l=1.35e-6

* top plate: about 2 mm of TopMetal1 over the array at 0.02 fF/um
XW0 TOP VSS cparasitic c=40f
* bottom plates: about 2 um of Metal4 per unit at 0.1 fF/um
XW1 BOT0 VSS cparasitic c=0.2f
XW2 BOT1 VSS cparasitic c=0.4f
XW3 BOT2 VSS cparasitic c=0.8f
XW4 BOT3 VSS cparasitic c=1.6f
XW5 BOT4 VSS cparasitic c=3.2f
XW6 BOT5 VSS cparasitic c=6.4f
XW7 BOT6 VSS cparasitic c=12.8f
XW8 BOT7 VSS cparasitic c=25.6f
XW9 BOT8 VSS cparasitic c=51.2f
XW10 BOT9 VSS cparasitic c=102.4f
XW11 BOTD VSS cparasitic c=0.2f
.ends

* positive array: a high bit puts its plate on VREFP, the dummy sits on VREFN
.subckt cdac VDD VSS VIN VREFP VREFN SAMPLE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TOP

xarray TOP BOT9 BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTD VSS cdac_array

* bottom plate switches
* Size doubles with the bit from bit 5 up, so every bit from 4 up tracks with
* the same time constant.
XS0 VDD VSS VIN VREFP VREFN SAMPLE D0 BOT0 dac_switch size=1
XS1 VDD VSS VIN VREFP VREFN SAMPLE D1 BOT1 dac_switch size=1
XS2 VDD VSS VIN VREFP VREFN SAMPLE D2 BOT2 dac_switch size=1
XS3 VDD VSS VIN VREFP VREFN SAMPLE D3 BOT3 dac_switch size=1
XS4 VDD VSS VIN VREFP VREFN SAMPLE D4 BOT4 dac_switch size=1
XS5 VDD VSS VIN VREFP VREFN SAMPLE D5 BOT5 dac_switch size=2
XS6 VDD VSS VIN VREFP VREFN SAMPLE D6 BOT6 dac_switch size=4
XS7 VDD VSS VIN VREFP VREFN SAMPLE D7 BOT7 dac_switch size=8
XS8 VDD VSS VIN VREFP VREFN SAMPLE D8 BOT8 dac_switch size=16
XS9 VDD VSS VIN VREFP VREFN SAMPLE D9 BOT9 dac_switch size=32
XSD VDD VSS VIN VREFP VREFN SAMPLE VSS BOTD dac_switch size=1

* input and reference buses: 300 um along the eleven switches at 0.1 fF/um
XW12 VIN VSS cparasitic c=30f
XW13 VREFP VSS cparasitic c=30f
XW14 VREFN VSS cparasitic c=30f
.ends cdac

* negative array: the same code inverted, so a high bit puts its plate on
* VREFN and the dummy sits on VREFP. Both arrays see the true references, so
* each reference switch is a single device.
.subckt cdac_inverted VDD VSS VIN VREFP VREFN SAMPLE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TOP

* code inverters
XI9 DB9 D9 VDD VSS sg13g2_inv_1
XI8 DB8 D8 VDD VSS sg13g2_inv_1
XI7 DB7 D7 VDD VSS sg13g2_inv_1
XI6 DB6 D6 VDD VSS sg13g2_inv_1
XI5 DB5 D5 VDD VSS sg13g2_inv_1
XI4 DB4 D4 VDD VSS sg13g2_inv_1
XI3 DB3 D3 VDD VSS sg13g2_inv_1
XI2 DB2 D2 VDD VSS sg13g2_inv_1
XI1 DB1 D1 VDD VSS sg13g2_inv_1
XI0 DB0 D0 VDD VSS sg13g2_inv_1

xarray TOP BOT9 BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTD VSS cdac_array

* bottom plate switches
* Size doubles with the bit from bit 5 up, so every bit from 4 up tracks with
* the same time constant.
XS0 VDD VSS VIN VREFP VREFN SAMPLE DB0 BOT0 dac_switch size=1
XS1 VDD VSS VIN VREFP VREFN SAMPLE DB1 BOT1 dac_switch size=1
XS2 VDD VSS VIN VREFP VREFN SAMPLE DB2 BOT2 dac_switch size=1
XS3 VDD VSS VIN VREFP VREFN SAMPLE DB3 BOT3 dac_switch size=1
XS4 VDD VSS VIN VREFP VREFN SAMPLE DB4 BOT4 dac_switch size=1
XS5 VDD VSS VIN VREFP VREFN SAMPLE DB5 BOT5 dac_switch size=2
XS6 VDD VSS VIN VREFP VREFN SAMPLE DB6 BOT6 dac_switch size=4
XS7 VDD VSS VIN VREFP VREFN SAMPLE DB7 BOT7 dac_switch size=8
XS8 VDD VSS VIN VREFP VREFN SAMPLE DB8 BOT8 dac_switch size=16
XS9 VDD VSS VIN VREFP VREFN SAMPLE DB9 BOT9 dac_switch size=32
XSD VDD VSS VIN VREFP VREFN SAMPLE VDD BOTD dac_switch size=1

* input and reference buses: 300 um along the eleven switches at 0.1 fF/um
XW12 VIN VSS cparasitic c=30f
XW13 VREFP VSS cparasitic c=30f
XW14 VREFN VSS cparasitic c=30f
.ends cdac_inverted
