carm_cell write through the access device and read disturb

* DRIVERS
.subckt inverter a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0
.ends

.param tper=10n
vsup vdd 0 {vdd}

* LINES
* Both lines are precharged through 2 um PMOS, then BL is held at 0 by a
* 2 um NMOS write driver while WL opens. The second WL pulse is a read
* of the written cell with both lines precharged and floating.
vpch_in pch_in 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 3.0n 0 3.05n {vdd} 5.0n {vdd} 5.05n 0)
xpch_drv pch_in pch_b vdd 0 inverter wn=0.42 wp=0.84
xpch_bl bl pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xpch_blb blb pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vwde_in wde_in 0 pwl(0 {vdd} 1.1n {vdd} 1.15n 0 2.8n 0 2.85n {vdd})
xwde_drv wde_in wde vdd 0 inverter wn=0.42 wp=0.84
xwrite bl wde 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cbl bl 0 35f
cblb blb 0 35f

* WORD LINE
vwl_in wl_in 0 pwl(0 {vdd} 1.3n {vdd} 1.35n 0 2.5n 0 2.55n {vdd} 5.3n {vdd} 5.35n 0 6.5n 0 6.55n {vdd})
xwl_drv wl_in wl vdd 0 inverter wn=1 wp=2
cwl wl 0 30f

* MATCH LINE
* Precharge off, as in a read or a write.
xpchml ml vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
cml ml 0 20f

x1 bl blb wl ml vdd 0 carm_cell
.ic v(x1.q)={vdd} v(x1.qb)=0

.option num_threads=1
.control
set num_threads=1
save v(vdd) v(wl) v(bl) v(x1.q) v(x1.qb)
tran 5p 7n uic
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t_wl when v(wl)=half rise=1
meas tran t_flip when v(x1.q)=v(x1.qb) fall=1
meas tran q_written find v(x1.q) at=3.2n
meas tran q_read find v(x1.q) at=6.9n
meas tran bl_read find v(bl) at=6.0n
let write_ns = (t_flip - t_wl)*1e9
let write_errors = (q_written gt half) + (q_read gt half)
let bl_drop_mv = (supply - bl_read)*1000
echo "write_ns = $&write_ns"
echo "write_errors = $&write_errors"
echo "read_bl_drop_mv = $&bl_drop_mv"
quit
.endc
.end
