cosim smoke: system_top in d_cosim with a fixed macro stand-in
.option num_threads=1
.param tco=0.27n

* SUPPLY AND CLOCK
Vsupply vpwr 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)

* MACRO STAND-IN
* q holds 0xa6 and match holds 0x0012 through 1 kOhm, as a macro that never changes would
Rq7 q7 vpwr 1k
Rq6 q6 0 1k
Rq5 q5 vpwr 1k
Rq4 q4 0 1k
Rq3 q3 0 1k
Rq2 q2 vpwr 1k
Rq1 q1 vpwr 1k
Rq0 q0 0 1k
Rmatch15 match15 0 1k
Rmatch14 match14 0 1k
Rmatch13 match13 0 1k
Rmatch12 match12 0 1k
Rmatch11 match11 0 1k
Rmatch10 match10 0 1k
Rmatch9 match9 0 1k
Rmatch8 match8 0 1k
Rmatch7 match7 0 1k
Rmatch6 match6 0 1k
Rmatch5 match5 0 1k
Rmatch4 match4 vpwr 1k
Rmatch3 match3 0 1k
Rmatch2 match2 0 1k
Rmatch1 match1 vpwr 1k
Rmatch0 match0 0 1k

* CONTROLLER
* Inputs: clk q[7:0] match[15:0]; outputs: op_rd op_wr op_sr op_cp a[3:0] xsel[15:0] d[7:0] m[7:0] rst_b err[7:0] done
ain [clk q7 q6 q5 q4 q3 q2 q1 q0 match15 match14 match13 match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0]
+ [clk_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d match15_d match14_d match13_d match12_d match11_d match10_d match9_d match8_d match7_d match6_d match5_d match4_d match3_d match2_d match1_d match0_d] bridge_in
acontroller [clk_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d match15_d match14_d match13_d match12_d match11_d match10_d match9_d match8_d match7_d match6_d match5_d match4_d match3_d match2_d match1_d match0_d]
+ [op_rd_d op_wr_d op_sr_d op_cp_d a3_d a2_d a1_d a0_d xsel15_d xsel14_d xsel13_d xsel12_d xsel11_d xsel10_d xsel9_d xsel8_d xsel7_d xsel6_d xsel5_d xsel4_d xsel3_d xsel2_d xsel1_d xsel0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d m7_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d rst_b_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d done_d] controller
aout [op_rd_d op_wr_d op_sr_d op_cp_d a3_d a2_d a1_d a0_d xsel15_d xsel14_d xsel13_d xsel12_d xsel11_d xsel10_d xsel9_d xsel8_d xsel7_d xsel6_d xsel5_d xsel4_d xsel3_d xsel2_d xsel1_d xsel0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d m7_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d rst_b_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d done_d]
+ [op_rd op_wr op_sr op_cp a3 a2 a1 a0 xsel15 xsel14 xsel13 xsel12 xsel11 xsel10 xsel9 xsel8 xsel7 xsel6 xsel5 xsel4 xsel3 xsel2 xsel1 xsel0 d7 d6 d5 d4 d3 d2 d1 d0 m7 m6 m5 m4 m3 m2 m1 m0 rst_b err7 err6 err5 err4 err3 err2 err1 err0 done] bridge_out

* The controller's clock-to-output sits in the d_cosim delay, so both bridges stay near zero.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/system_top.vvp"] delay={tco}
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* BUS VALUES
Berr_code err_code 0 V=(1*v(err0)+2*v(err1)+4*v(err2)+8*v(err3)+16*v(err4)+32*v(err5)+64*v(err6)+128*v(err7))/{vdd}
Ba_code a_code 0 V=(1*v(a0)+2*v(a1)+4*v(a2)+8*v(a3))/{vdd}
Bd_code d_code 0 V=(1*v(d0)+2*v(d1)+4*v(d2)+8*v(d3)+16*v(d4)+32*v(d5)+64*v(d6)+128*v(d7))/{vdd}
Bxsel_code xsel_code 0 V=(1*v(xsel0)+2*v(xsel1)+4*v(xsel2)+8*v(xsel3)+16*v(xsel4)+32*v(xsel5)+64*v(xsel6)+128*v(xsel7)+256*v(xsel8)+512*v(xsel9)+1024*v(xsel10)+2048*v(xsel11)+4096*v(xsel12)+8192*v(xsel13)+16384*v(xsel14)+32768*v(xsel15))/{vdd}

.control
set num_threads=1
tran 10p 365n
let half = v(vpwr)[0] / 2

* Failed measures keep their old values, so each starts from a failing one
let t_done = -1
let op_delay = -1
let err_at_end = -1
let a_write2 = -1
let d_write2 = -1
let xsel_compact = -1
meas tran t_done when v(done)=$&half rise=1
meas tran op_delay trig v(clk) val=$&half rise=3 targ v(op_wr) val=$&half rise=1
meas tran err_at_end find v(err_code) at=362n
meas tran a_write2 find v(a_code) at=50n
meas tran d_write2 find v(d_code) at=50n
meas tran xsel_compact find v(xsel_code) at=210n

if t_done > 0
  let cycles = floor((t_done - 5n) / 10n)
  let op_delay_ns = op_delay * 1e9
  echo "cosim_cycles = $&cycles"
  echo "smoke_errors = $&err_at_end"
  echo "a_at_write2 = $&a_write2"
  echo "d_at_write2 = $&d_write2"
  echo "xsel_at_compact = $&xsel_compact"
  echo "op_delay_ns = $&op_delay_ns"
end
.endc

.end
