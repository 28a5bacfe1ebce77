carm_cell bit-line write margin through its access device and a line driver

* DRIVER
* The line driver of carm_prewr (3.5 um PMOS, 1.5 um NMOS, two fingers each)
* takes BL from VDD to ground as its gate ramps over 200 ns from a 1 kOhm
* source, so the line falls at under 0.1 V/ns and the flip is quasi-static.
.param tramp=200n
vsup vdd 0 {vdd}
vramp s_drive 0 pwl(0 0 2n 0 {2n+tramp} {vdd})
rdrive s_drive drive 1k
xdrive_p bl drive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0
xdrive_n bl drive 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0

* The other line is held at VDD by its own driver pull-up.
xhold_p blb 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0
cbl bl 0 35f
cblb blb 0 35f

* WORD LINE
* Open for the whole ramp, from a word-line driver sized as carm_wldrv's.
xwl_p wl 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
cwl wl 0 17f

* MATCH LINE
* Precharge off, as in a write.
xpchml ml vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
cml ml 0 20f

x1 bl blb wl ml vdd 0 carm_cell
.ic v(x1.q)={vdd} v(x1.qb)=0 v(bl)={vdd} v(blb)={vdd} v(wl)={vdd}

.option num_threads=1
.control
set num_threads=1
save v(vdd) v(bl) v(x1.q) v(x1.qb)
tran 50p 210n
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran q_start find v(x1.q) at=1.5n
meas tran t_flip when v(x1.q)=v(x1.qb) fall=1
meas tran bl_flip find v(bl) when v(x1.q)=v(x1.qb) fall=1
meas tran q_end find v(x1.q) at=208n
let margin_mv = bl_flip*1000
let margin_vdd = bl_flip/supply
let errors = (q_start lt half) + (q_end gt half)
echo "margin_mv = $&margin_mv"
echo "margin_vdd = $&margin_vdd"
echo "errors = $&errors"
quit
.endc
.end
