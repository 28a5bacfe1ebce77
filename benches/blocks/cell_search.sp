carm_cell match line discharge of a one-bit miss

* DRIVERS
.subckt inverter a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0
.ends

vsup vdd 0 {vdd}

* SEARCH LINES
* Key 0 on the column: BL stays grounded, BLB rises from ground at 1 ns.
* The driver is sized for a 0.15 ns rise of the 35 fF line at tt.
vbl bl 0 0
vkey key_b 0 pulse({vdd} 0 1n 50p 50p 3n 10n)
xkey key_b blb vdd 0 inverter wn=1 wp=3.5
cblb blb 0 35f

* MATCH LINE
* Precharged in P with both lines grounded, released before the key.
vpchml pchml_b 0 pwl(0 0 0.8n 0 0.85n {vdd})
xpchml ml pchml_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
cml ml 0 20f

* WORD
* Cell 0 stores 1 against the key 0, the other seven store 0 and match.
x0 bl blb 0 ml vdd 0 carm_cell
x1 bl blb 0 ml vdd 0 carm_cell
x2 bl blb 0 ml vdd 0 carm_cell
x3 bl blb 0 ml vdd 0 carm_cell
x4 bl blb 0 ml vdd 0 carm_cell
x5 bl blb 0 ml vdd 0 carm_cell
x6 bl blb 0 ml vdd 0 carm_cell
x7 bl blb 0 ml vdd 0 carm_cell
.ic v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)=0 v(x3.qb)={vdd}
.ic v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)=0 v(x6.qb)={vdd} v(x7.q)=0 v(x7.qb)={vdd}

.option num_threads=1
.control
set num_threads=1
save v(vdd) v(blb) v(ml) v(x0.q) v(x1.q)
tran 2p 3n uic
meas tran vdd_level find v(vdd) at=0.9n
let half = vdd_level/2
let lo = vdd_level*0.1
let hi = vdd_level*0.9
meas tran t_key when v(blb)=half rise=1
meas tran t_key_lo when v(blb)=lo rise=1
meas tran t_key_hi when v(blb)=hi rise=1
meas tran t_ml when v(ml)=half fall=1
let key_rise_ns = (t_key_hi - t_key_lo)*1e9
let ml_fall_ns = (t_ml - t_key)*1e9
echo "key_rise_ns = $&key_rise_ns"
echo "ml_fall_ns = $&ml_fall_ns"
quit
.endc
.end
