carm_macro pin capacitance of every input, block inputs only
* Each macro input drives one block input: CLK, RST_B and OP_* carm_timing, A[3:0]
* carm_predec, XSEL[w] one carm_wldrv, D[i] and M[i] one carm_prewr. The wire
* between the pin and the block is not included. C = Im(I) / (2 pi f V) at
* 10 MHz, with every input held low and then high, input latches open.
.option num_threads=1 klu
.param level=0

vdd vdd 0 {vdd}
vinlat inlat 0 {vdd}

* PINS
vclk clk 0 dc {level*vdd} ac 1
vop_rd op_rd 0 dc {level*vdd} ac 1
vop_sr op_sr 0 dc {level*vdd} ac 1
vrst_b rst_b 0 dc {level*vdd} ac 1
va0 a0 0 dc {level*vdd} ac 1
vxsel xsel 0 dc {level*vdd} ac 1
vd d 0 dc {level*vdd} ac 1
vm m 0 dc {level*vdd} ac 1
vlow low 0 0
vop_wr op_wr 0 0
vop_cp op_cp 0 0

* BLOCKS
xtiming clk op_rd op_wr op_sr op_cp rst_b rwl_low rbl_ready tinlat rpch_b pch_b gnd_bl pchml_b flagen sen
+ wlen sae strobe wde selwb dw vdd 0 carm_timing
xreplica wlen dw rpch_b rwl_low rbl_ready rwl rbl vdd 0 carm_replica
crwl rwl 0 17f
crbl rbl 0 45f
ctinlat tinlat 0 80f
cpch pch_b 0 70f
cgnd gnd_bl 0 20f
cpchml pchml_b 0 50f
cflag flagen 0 40f
csen sen 0 20f
cwlen wlen 0 40f
csae sae 0 30f
cstrobe strobe 0 50f
cwde wde 0 20f
cdw dw 0 40f
cselwb selwb 0 15f
xpredec a0 low low low inlat pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd 0 carm_predec
cpa0 pa0 0 10f
cpa1 pa1 0 10f
cpa2 pa2 0 10f
cpa3 pa3 0 10f
cpb0 pb0 0 10f
cpb1 pb1 0 10f
cpb2 pb2 0 10f
cpb3 pb3 0 10f
xwldrv vdd vdd xsel low low inlat wl vdd 0 carm_wldrv
cwl wl 0 30f
xprewr bl blb d m low vdd low low low low inlat vdd 0 carm_prewr
cbl bl 0 35f
cblb blb 0 35f

.control
set num_threads=1
let f = 10e6
foreach state 0 1
  if $state = 1
    alterparam level = 1
    reset
  end
  ac lin 1 10meg 10meg
  let c_clk = -imag(i(vclk))/(2*pi*f)*1e15
  let c_op = -imag(i(vop_rd))/(2*pi*f)*1e15
  let c_op_sr = -imag(i(vop_sr))/(2*pi*f)*1e15
  let c_rst_b = -imag(i(vrst_b))/(2*pi*f)*1e15
  let c_a = -imag(i(va0))/(2*pi*f)*1e15
  let c_xsel = -imag(i(vxsel))/(2*pi*f)*1e15
  let c_d = -imag(i(vd))/(2*pi*f)*1e15
  let c_m = -imag(i(vm))/(2*pi*f)*1e15
  echo "clk_ff_$state = $&c_clk"
  echo "op_rd_ff_$state = $&c_op"
  echo "op_sr_ff_$state = $&c_op_sr"
  echo "rst_b_ff_$state = $&c_rst_b"
  echo "a_ff_$state = $&c_a"
  echo "xsel_ff_$state = $&c_xsel"
  echo "d_ff_$state = $&c_d"
  echo "m_ff_$state = $&c_m"
end
.endc
.end
