.subckt carm_macro CLK RST_B OP_RD OP_WR OP_SR OP_CP A0 A1 A2 A3 XSEL0 XSEL1 XSEL2 XSEL3 XSEL4 XSEL5 XSEL6
+ XSEL7 XSEL8 XSEL9 XSEL10 XSEL11 XSEL12 XSEL13 XSEL14 XSEL15 D0 D1 D2 D3 D4 D5 D6 D7 M0 M1 M2 M3 M4
+ M5 M6 M7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8
+ MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 VDD VSS

* TIMING
xtiming CLK OP_RD OP_WR OP_SR OP_CP RST_B RWL_LOW RBL_READY INLAT RPCH_B PCH_B GND_BL PCHML_B FLAGEN SEN
+ WLEN SAE STROBE WDE SELWB DW VDD VSS carm_timing
xreplica WLEN DW RPCH_B RWL_LOW RBL_READY RWL RBL VDD VSS carm_replica

* DECODE
xpredec A0 A1 A2 A3 INLAT PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS carm_predec
xwldrv0 PA0 PB0 XSEL0 WLEN DW INLAT WL0 VDD VSS carm_wldrv
xwldrv1 PA1 PB0 XSEL1 WLEN DW INLAT WL1 VDD VSS carm_wldrv
xwldrv2 PA2 PB0 XSEL2 WLEN DW INLAT WL2 VDD VSS carm_wldrv
xwldrv3 PA3 PB0 XSEL3 WLEN DW INLAT WL3 VDD VSS carm_wldrv
xwldrv4 PA0 PB1 XSEL4 WLEN DW INLAT WL4 VDD VSS carm_wldrv
xwldrv5 PA1 PB1 XSEL5 WLEN DW INLAT WL5 VDD VSS carm_wldrv
xwldrv6 PA2 PB1 XSEL6 WLEN DW INLAT WL6 VDD VSS carm_wldrv
xwldrv7 PA3 PB1 XSEL7 WLEN DW INLAT WL7 VDD VSS carm_wldrv
xwldrv8 PA0 PB2 XSEL8 WLEN DW INLAT WL8 VDD VSS carm_wldrv
xwldrv9 PA1 PB2 XSEL9 WLEN DW INLAT WL9 VDD VSS carm_wldrv
xwldrv10 PA2 PB2 XSEL10 WLEN DW INLAT WL10 VDD VSS carm_wldrv
xwldrv11 PA3 PB2 XSEL11 WLEN DW INLAT WL11 VDD VSS carm_wldrv
xwldrv12 PA0 PB3 XSEL12 WLEN DW INLAT WL12 VDD VSS carm_wldrv
xwldrv13 PA1 PB3 XSEL13 WLEN DW INLAT WL13 VDD VSS carm_wldrv
xwldrv14 PA2 PB3 XSEL14 WLEN DW INLAT WL14 VDD VSS carm_wldrv
xwldrv15 PA3 PB3 XSEL15 WLEN DW INLAT WL15 VDD VSS carm_wldrv

* COLUMNS
xcolumn0 BL0 BLB0 D0 M0 Q0 PCH_B GND_BL SEN WDE SELWB INLAT SAE STROBE VDD VSS carm_column
xcolumn1 BL1 BLB1 D1 M1 Q1 PCH_B GND_BL SEN WDE SELWB INLAT SAE STROBE VDD VSS carm_column
xcolumn2 BL2 BLB2 D2 M2 Q2 PCH_B GND_BL SEN WDE SELWB INLAT SAE STROBE VDD VSS carm_column
xcolumn3 BL3 BLB3 D3 M3 Q3 PCH_B GND_BL SEN WDE SELWB INLAT SAE STROBE VDD VSS carm_column
xcolumn4 BL4 BLB4 D4 M4 Q4 PCH_B GND_BL SEN WDE SELWB INLAT SAE STROBE VDD VSS carm_column
xcolumn5 BL5 BLB5 D5 M5 Q5 PCH_B GND_BL SEN WDE SELWB INLAT SAE STROBE VDD VSS carm_column
xcolumn6 BL6 BLB6 D6 M6 Q6 PCH_B GND_BL SEN WDE SELWB INLAT SAE STROBE VDD VSS carm_column
xcolumn7 BL7 BLB7 D7 M7 Q7 PCH_B GND_BL SEN WDE SELWB INLAT SAE STROBE VDD VSS carm_column

* ARRAY
xcore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WL0 WL1 WL2 WL3 WL4
+ WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6
+ MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 PCHML_B FLAGEN VDD VSS
+ carm_core

* WIRE LOADS
xloads RWL RBL PCH_B GND_BL SEN WDE SELWB SAE STROBE WLEN DW INLAT PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VSS
+ carm_macro_loads
.ends
