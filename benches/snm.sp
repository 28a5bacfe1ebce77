carm_cell read static noise margin butterfly

* READ CONDITION
* Lines precharged and word line open. The match line is left to the cell's
* own stacks with the match precharge off, as in a read (it only loads drains
* of devices gated by q and qb, so it does not enter the DC curves).
.param rforce_on=1m rforce_off=1T
vsup vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xprecharge ml vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
cml ml 0 20f
x1 bl blb wl ml vdd 0 carm_cell

* FORCING SOURCES ON THE STORAGE NODES
* Each source reaches its node through a resistor that is either closed or
* open, so both curves come from the same cell and mismatch draw.
vforce_q force_q 0 0
rforce_q force_q x1.q {rforce_on}
vforce_qb force_qb 0 0
rforce_qb force_qb x1.qb {rforce_off}

.option num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vmax = v(vdd) + 0.1
set vmax = "$&vmax"

* q forced, qb read
dc vforce_q 0 $vmax 2m
wrdata snm_q_to_qb.txt v(x1.qb)

* qb forced, q read
alter rforce_q = 1T
alter rforce_qb = 1m
dc vforce_qb 0 $vmax 2m
wrdata snm_qb_to_q.txt v(x1.q)
quit
.endc
.end
