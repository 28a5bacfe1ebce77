sukmatch system bench: the controller in co-simulation around the transistor macro
.option num_threads=1 klu
.param tclk=10n t0=5n
* Clock-to-output of the controller's sky130_fd_sc_hd flops at the corner's supply
.param tco={vdd > 1.9 ? 0.17n : (vdd > 1.7 ? 0.27n : 0.61n)}

.include $ROOT/benches/levels.sp
.include $ROOT/benches/frame.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* CLOCK
* It starts high, so the input latches are open at the operating point.
vclock s_clk 0 pulse({vdd} 0 {t0+tclk/2} 50p 50p {tclk/2-50p} {tclk})
rclock s_clk clk 500

* CONTROLLER
* system_top holds sukmatch_ctrl, its command script and a reference model that counts wrong answers.
ain [ clk q7 q6 q5 q4 q3 q2 q1 q0 match15 match14 match13 match12 match11 match10 match9 match8
+ match7 match6 match5 match4 match3 match2 match1 match0 ]
+ [ clk_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d match15_d match14_d match13_d match12_d match11_d
+ match10_d match9_d match8_d match7_d match6_d match5_d match4_d match3_d match2_d match1_d
+ match0_d ] bridge_in
acontroller [ clk_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d match15_d match14_d match13_d match12_d
+ match11_d match10_d match9_d match8_d match7_d match6_d match5_d match4_d match3_d match2_d
+ match1_d match0_d ]
+ [ op_rd_d op_wr_d op_sr_d op_cp_d a3_d a2_d a1_d a0_d xsel15_d xsel14_d xsel13_d xsel12_d xsel11_d
+ xsel10_d xsel9_d xsel8_d xsel7_d xsel6_d xsel5_d xsel4_d xsel3_d xsel2_d xsel1_d xsel0_d d7_d d6_d
+ d5_d d4_d d3_d d2_d d1_d d0_d m7_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d rst_b_d err7_d err6_d err5_d
+ err4_d err3_d err2_d err1_d err0_d done_d ] controller
aout_macro [ op_rd_d op_wr_d op_sr_d op_cp_d a3_d a2_d a1_d a0_d xsel15_d xsel14_d xsel13_d xsel12_d
+ xsel11_d xsel10_d xsel9_d xsel8_d xsel7_d xsel6_d xsel5_d xsel4_d xsel3_d xsel2_d xsel1_d xsel0_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d m7_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d rst_b_d ]
+ [ op_rd_c op_wr_c op_sr_c op_cp_c a3_c a2_c a1_c a0_c xsel15_c xsel14_c xsel13_c xsel12_c xsel11_c
+ xsel10_c xsel9_c xsel8_c xsel7_c xsel6_c xsel5_c xsel4_c xsel3_c xsel2_c xsel1_c xsel0_c d7_c d6_c
+ d5_c d4_c d3_c d2_c d1_c d0_c m7_c m6_c m5_c m4_c m3_c m2_c m1_c m0_c rst_b_c ] bridge_out
aout_check [ err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d done_d ]
+ [ err7 err6 err5 err4 err3 err2 err1 err0 done ] bridge_out
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/system_top.vvp"] delay={tco}
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* OUTPUT BUFFERS
* The controller's outputs reach the macro through the kit's buf_2, as placed beside its flops.
xbuf_op_rd op_rd_c 0 0 vddm vddm op_rd sky130_fd_sc_hd__buf_2
xbuf_op_wr op_wr_c 0 0 vddm vddm op_wr sky130_fd_sc_hd__buf_2
xbuf_op_sr op_sr_c 0 0 vddm vddm op_sr sky130_fd_sc_hd__buf_2
xbuf_op_cp op_cp_c 0 0 vddm vddm op_cp sky130_fd_sc_hd__buf_2
xbuf_a3 a3_c 0 0 vddm vddm a3 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_c 0 0 vddm vddm a2 sky130_fd_sc_hd__buf_2
xbuf_a1 a1_c 0 0 vddm vddm a1 sky130_fd_sc_hd__buf_2
xbuf_a0 a0_c 0 0 vddm vddm a0 sky130_fd_sc_hd__buf_2
xbuf_xsel15 xsel15_c 0 0 vddm vddm xsel15 sky130_fd_sc_hd__buf_2
xbuf_xsel14 xsel14_c 0 0 vddm vddm xsel14 sky130_fd_sc_hd__buf_2
xbuf_xsel13 xsel13_c 0 0 vddm vddm xsel13 sky130_fd_sc_hd__buf_2
xbuf_xsel12 xsel12_c 0 0 vddm vddm xsel12 sky130_fd_sc_hd__buf_2
xbuf_xsel11 xsel11_c 0 0 vddm vddm xsel11 sky130_fd_sc_hd__buf_2
xbuf_xsel10 xsel10_c 0 0 vddm vddm xsel10 sky130_fd_sc_hd__buf_2
xbuf_xsel9 xsel9_c 0 0 vddm vddm xsel9 sky130_fd_sc_hd__buf_2
xbuf_xsel8 xsel8_c 0 0 vddm vddm xsel8 sky130_fd_sc_hd__buf_2
xbuf_xsel7 xsel7_c 0 0 vddm vddm xsel7 sky130_fd_sc_hd__buf_2
xbuf_xsel6 xsel6_c 0 0 vddm vddm xsel6 sky130_fd_sc_hd__buf_2
xbuf_xsel5 xsel5_c 0 0 vddm vddm xsel5 sky130_fd_sc_hd__buf_2
xbuf_xsel4 xsel4_c 0 0 vddm vddm xsel4 sky130_fd_sc_hd__buf_2
xbuf_xsel3 xsel3_c 0 0 vddm vddm xsel3 sky130_fd_sc_hd__buf_2
xbuf_xsel2 xsel2_c 0 0 vddm vddm xsel2 sky130_fd_sc_hd__buf_2
xbuf_xsel1 xsel1_c 0 0 vddm vddm xsel1 sky130_fd_sc_hd__buf_2
xbuf_xsel0 xsel0_c 0 0 vddm vddm xsel0 sky130_fd_sc_hd__buf_2
xbuf_d7 d7_c 0 0 vddm vddm d7 sky130_fd_sc_hd__buf_2
xbuf_d6 d6_c 0 0 vddm vddm d6 sky130_fd_sc_hd__buf_2
xbuf_d5 d5_c 0 0 vddm vddm d5 sky130_fd_sc_hd__buf_2
xbuf_d4 d4_c 0 0 vddm vddm d4 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_c 0 0 vddm vddm d3 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_c 0 0 vddm vddm d2 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_c 0 0 vddm vddm d1 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_c 0 0 vddm vddm d0 sky130_fd_sc_hd__buf_2
xbuf_m7 m7_c 0 0 vddm vddm m7 sky130_fd_sc_hd__buf_2
xbuf_m6 m6_c 0 0 vddm vddm m6 sky130_fd_sc_hd__buf_2
xbuf_m5 m5_c 0 0 vddm vddm m5 sky130_fd_sc_hd__buf_2
xbuf_m4 m4_c 0 0 vddm vddm m4 sky130_fd_sc_hd__buf_2
xbuf_m3 m3_c 0 0 vddm vddm m3 sky130_fd_sc_hd__buf_2
xbuf_m2 m2_c 0 0 vddm vddm m2 sky130_fd_sc_hd__buf_2
xbuf_m1 m1_c 0 0 vddm vddm m1 sky130_fd_sc_hd__buf_2
xbuf_m0 m0_c 0 0 vddm vddm m0 sky130_fd_sc_hd__buf_2
xbuf_rst_b rst_b_c 0 0 vddm vddm rst_b sky130_fd_sc_hd__buf_2

* CHECK
Berr_code err_code 0 V=(v(err0)+2*v(err1)+4*v(err2)+8*v(err3)+16*v(err4)+32*v(err5)+64*v(err6)+128*v(err7))/{vdd}

.control
set num_threads=1
save v(vddm) v(done) v(err_code)
* The bench prints a count of wrong answers and no crossing time, so its step is left to
* the truncation-error control up to 250 ps (a fortieth of the cycle); a 25 ps cap took
* twice the CPU time at tt for the same answers and the same DONE edge.
tran 25p 360n 0 250p
let half = v(vddm)[0] / 2
let t_done = -1
let err_end = -1
meas tran t_done when v(done)=$&half rise=1
meas tran err_end find v(err_code) at=358n

* No figure is printed unless the script finished
if t_done > 0
  let errors = floor(err_end + 0.5)
  let cycles = floor((t_done - 5n) / 10n)
  echo "errors = $&errors"
  echo "done_edge = $&cycles"
end
.endc
.end
