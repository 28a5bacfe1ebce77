* Estimated wire loads of the macro levels that are not drawn. wire_scale comes
* from spice/wire_*.sp, which the configuration includes.
.subckt carm_macro_loads RWL RBL PCH_B GND_BL SEN WDE SELWB SAE STROBE WLEN DW INLAT PA0 PA1 PA2 PA3 PB0
+ PB1 PB2 PB3 VSS
* replica lines as the real ones; the bit line carries 8.2 fF for the drawn column's
* wire (carm_prewr 4.0, carm_sense 4.3, from their extractions)
crwl RWL VSS {6f*wire_scale}
crbl RBL VSS {(9.6f + 8.2f)*wire_scale}
* The column controls are drawn across the columns and come with their extraction.
* Row controls across 16 rows of 4.0 um.
cwlen WLEN VSS {9.6f*wire_scale}
cdw DW VSS {9.6f*wire_scale}
* INLAT reaches the decoder and every row; its part across the columns is drawn
cinlat INLAT VSS {10f*wire_scale}
cpa0 PA0 VSS {9.6f*wire_scale}
cpb0 PB0 VSS {9.6f*wire_scale}
cpa1 PA1 VSS {9.6f*wire_scale}
cpb1 PB1 VSS {9.6f*wire_scale}
cpa2 PA2 VSS {9.6f*wire_scale}
cpb2 PB2 VSS {9.6f*wire_scale}
cpa3 PA3 VSS {9.6f*wire_scale}
cpb3 PB3 VSS {9.6f*wire_scale}
.ends
