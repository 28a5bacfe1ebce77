.subckt carm_row BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL MATCH
+ PCHML_B FLAGEN VDD VSS
xcell0 BL0 BLB0 WL ML VDD VSS carm_cell
xcell1 BL1 BLB1 WL ML VDD VSS carm_cell
xcell2 BL2 BLB2 WL ML VDD VSS carm_cell
xcell3 BL3 BLB3 WL ML VDD VSS carm_cell
xcell4 BL4 BLB4 WL ML VDD VSS carm_cell
xcell5 BL5 BLB5 WL ML VDD VSS carm_cell
xcell6 BL6 BLB6 WL ML VDD VSS carm_cell
xcell7 BL7 BLB7 WL ML VDD VSS carm_cell
xmlsense ML PCHML_B FLAGEN MATCH VDD VSS carm_mlsense

.ends
