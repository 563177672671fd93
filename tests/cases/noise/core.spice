** input pair (INP in two fingers, as an extraction writes it) with diode loads,
** the mirror copies into the pull-down rails and the first two stages of ring P
.subckt vco_core VDD VSS VREFP INP INN RUN PT PTB NT NTB
*.iopin VDD
XMTAIL1 tail nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMINP dp INP tail VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMINP2 dp INP tail VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMINN dn INN tail VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMLOADP dp dp VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XMLOADN dn dn VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XMCOPYP mp dp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMDIODEP mp mp VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMCOPYN mn dn VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMDIODEN mn mn VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMS1P prs1 dp VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XMP1P pr1 pr5 prs1 VDD sg13_lv_pmos w=0.6u l=0.35u ng=1 m=1
XMN1P pr1 pr5 prm1 VSS sg13_lv_nmos w=0.4u l=0.35u ng=1 m=1
XMNRP prm1 runp prn1 VSS sg13_lv_nmos w=0.4u l=0.35u ng=1 m=1
XMT1P prn1 mp VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMS2P prs2 dp VDD VDD sg13_lv_pmos w=8u
+ l=0.5u ng=1 m=1
XMP2P pr2 pr1 prs2 VDD sg13_lv_pmos w=0.6u l=0.35u ng=1 m=1
XMN2P pr2 pr1 prn2 VSS sg13_lv_nmos w=0.4u l=0.35u ng=1 m=1
XMT2P prn2 mp VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
