carm_timing and carm_replica phase sequence
.option num_threads=1

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 500

* OPERATIONS: read, search, compact, write
vrd rd_src 0 pwl(0 0 0.3n 0 0.35n {vdd} 10.3n {vdd} 10.35n 0)
vsr sr_src 0 pwl(0 0 10.3n 0 10.35n {vdd} 20.3n {vdd} 20.35n 0)
vcp cp_src 0 pwl(0 0 20.3n 0 20.35n {vdd} 30.3n {vdd} 30.35n 0)
vwr wr_src 0 pwl(0 0 30.3n 0 30.35n {vdd} 40.3n {vdd} 40.35n 0)
rrd rd_src op_rd 1k
rsr sr_src op_sr 1k
rcp cp_src op_cp 1k
rwr wr_src op_wr 1k

xtiming clk op_rd op_wr op_sr op_cp vdd rwl_low rbl_ready inlat rpch_b pch_b gnd_bl pchml_b flagen sen wlen sae strobe wde selwb dw vdd 0 carm_timing
xreplica wlen dw rpch_b rwl_low rbl_ready rwl rbl vdd 0 carm_replica

* WIRE AND GATE LOADS
crwl rwl 0 17f
crbl rbl 0 45f
cinlat inlat 0 80f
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

.tran 10p 45n
.control
set num_threads=1
run
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran p_start trig v(clk) val=$&half rise=1 targ v(inlat) val=$&half rise=1
meas tran rwl_rise trig v(clk) val=$&half fall=1 targ v(rwl) val=$&half rise=1
meas tran d1_read trig v(clk) val=$&half fall=1 targ v(strobe) val=$&half rise=1
meas tran sae_to_strobe trig v(sae) val=$&half rise=1 targ v(strobe) val=$&half rise=1
meas tran p_after_read trig v(clk) val=$&half rise=2 targ v(inlat) val=$&half rise=2
meas tran pchml_on trig v(clk) val=$&half rise=2 targ v(pchml_b) val=$&half fall=1
meas tran flag_on trig v(clk) val=$&half rise=2 targ v(flagen) val=$&half rise=1
meas tran sen_on trig v(clk) val=$&half fall=2 targ v(sen) val=$&half rise=1
meas tran strobe_cp trig v(clk) val=$&half fall=3 targ v(strobe) val=$&half rise=2
meas tran wde_cp trig v(clk) val=$&half fall=3 targ v(wde) val=$&half rise=1
meas tran dw_cp trig v(clk) val=$&half fall=3 targ v(dw) val=$&half rise=1
meas tran wde_wr trig v(clk) val=$&half fall=4 targ v(wde) val=$&half rise=2
meas tran dw_max max v(dw) from=36n to=45n

* ORDER
* The flags open after match precharge, DW follows WDE, and DW stays low
* through the write cycle that follows the compact.
let errors = (flag_on lt pchml_on) + (dw_cp lt wde_cp) + (dw_max gt half)
let p_start_ns = p_start*1e9
let d1_read_ns = d1_read*1e9
let sae_to_strobe_ns = sae_to_strobe*1e9
let dw_compact_ns = dw_cp*1e9
echo "p_start_ns = $&p_start_ns"
echo "d1_read_ns = $&d1_read_ns"
echo "sae_to_strobe_ns = $&sae_to_strobe_ns"
echo "dw_compact_ns = $&dw_compact_ns"
echo "errors = $&errors"
.endc
.end
