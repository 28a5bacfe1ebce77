* SUPPLY
* The clock and RST_B come with the pin sources of each bench.
vsupply vddm 0 {vdd}

* MACRO
xmacro clk rst_b op_rd op_wr op_sr op_cp a0 a1 a2 a3
+ xsel0 xsel1 xsel2 xsel3 xsel4 xsel5 xsel6 xsel7 xsel8 xsel9 xsel10 xsel11 xsel12 xsel13 xsel14 xsel15
+ d0 d1 d2 d3 d4 d5 d6 d7
+ m0 m1 m2 m3 m4 m5 m6 m7
+ q0 q1 q2 q3 q4 q5 q6 q7
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ vddm 0 carm_macro

* LOADS
* controller input and wire on every output
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cmatch0 match0 0 10f
cmatch1 match1 0 10f
cmatch2 match2 0 10f
cmatch3 match3 0 10f
cmatch4 match4 0 10f
cmatch5 match5 0 10f
cmatch6 match6 0 10f
cmatch7 match7 0 10f
cmatch8 match8 0 10f
cmatch9 match9 0 10f
cmatch10 match10 0 10f
cmatch11 match11 0 10f
cmatch12 match12 0 10f
cmatch13 match13 0 10f
cmatch14 match14 0 10f
cmatch15 match15 0 10f
