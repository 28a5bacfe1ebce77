.subckt carm_core BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL0 WL1
+ WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4
+ MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 PCHML_B FLAGEN
+ VDD VSS
xrow0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL0 MATCH0 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow1 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL1 MATCH1 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow2 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL2 MATCH2 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow3 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL3 MATCH3 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow4 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL4 MATCH4 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow5 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL5 MATCH5 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow6 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL6 MATCH6 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow7 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL7 MATCH7 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow8 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL8 MATCH8 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow9 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL9 MATCH9 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow10 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL10 MATCH10 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow11 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL11 MATCH11 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow12 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL12 MATCH12 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow13 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL13 MATCH13 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow14 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL14 MATCH14 PCHML_B
+ FLAGEN VDD VSS carm_row
xrow15 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL15 MATCH15 PCHML_B
+ FLAGEN VDD VSS carm_row

.ends
