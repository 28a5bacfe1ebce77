* Estimated wire loads of the macro levels that are not drawn. wire_scale comes
* from spice/wire_*.sp, which the configuration includes.
.subckt carm_macro_loads RWL RBL PCH_B GND_BL SEN WDE SELWB SAE STROBE WLEN DW INLAT PA0 PA1 PA2 PA3 PB0
+ PB1 PB2 PB3 VSS
* replica lines as the real ones, with 5 fF standing for the column periphery on the bit line
crwl RWL VSS {6f*wire_scale}
crbl RBL VSS {14.6f*wire_scale}
* column controls across 8 columns of 5.0 um, row controls across 16 rows of 4.0 um
cpch PCH_B VSS {6f*wire_scale}
cgnd GND_BL VSS {6f*wire_scale}
csen SEN VSS {6f*wire_scale}
cwde WDE VSS {6f*wire_scale}
cselwb SELWB VSS {6f*wire_scale}
csae SAE VSS {6f*wire_scale}
cstrobe STROBE VSS {6f*wire_scale}
cwlen WLEN VSS {9.6f*wire_scale}
cdw DW VSS {9.6f*wire_scale}
* INLAT reaches the columns, the decoder and every row
cinlat INLAT VSS {16f*wire_scale}
cpa0 PA0 VSS {9.6f*wire_scale}
cpb0 PB0 VSS {9.6f*wire_scale}
cpa1 PA1 VSS {9.6f*wire_scale}
cpb1 PB1 VSS {9.6f*wire_scale}
cpa2 PA2 VSS {9.6f*wire_scale}
cpb2 PB2 VSS {9.6f*wire_scale}
cpa3 PA3 VSS {9.6f*wire_scale}
cpb3 PB3 VSS {9.6f*wire_scale}
.ends
