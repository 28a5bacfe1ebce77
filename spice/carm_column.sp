.subckt carm_column BL BLB D M Q PCH_B GND_BL SEN WDE SELWB INLAT SAE STROBE VDD VSS
xprewr BL BLB D M WBACK PCH_B GND_BL SEN WDE SELWB INLAT VDD VSS carm_prewr
xsense BL BLB SAE STROBE Q WBACK VDD VSS carm_sense
.ends
