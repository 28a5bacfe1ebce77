carm_sense latched value of a 100 mV line split in both polarities

* DRIVERS
.subckt inverter a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0
.ends

.subckt pswitch d g s b w=1
xp d g s b sky130_fd_pr__pfet_01v8 L=0.15 W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0
.ends

vsup vdd 0 {vdd}

* TIMING
* Each read releases the precharge, starts the 100 mV split and raises SAE
* together, as the macro raises SAE with its word line. STROBE follows 0.6 ns
* later, under the shortest SAE-to-STROBE interval of the macro (0.64 ns at
* ff_hot in the timing_phases block run). Read 1 (BLB falls, Q = 1) strobes at
* 1.6 ns, read 2 (BL falls, Q = 0) at 4.6 ns, and each ends at 3.0 or 6.0 ns,
* where SAE and STROBE fall and the lines are precharged again.
* The dc values set the sense bias of the offset sweeps: SAE on, STROBE and
* precharge off, BL held at VDD and BLB at the reference.
vpch_in pch_in 0 dc 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 3.0n 0 3.05n {vdd} 4.0n {vdd} 4.05n 0 6.0n 0 6.05n {vdd})
vsae_in sae_in 0 dc 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 3.0n 0 3.05n {vdd} 4.0n {vdd} 4.05n 0 6.0n 0 6.05n {vdd})
vstrobe_in strobe_in 0 dc {vdd} pwl(0 {vdd} 1.6n {vdd} 1.65n 0 3.0n 0 3.05n {vdd} 4.6n {vdd} 4.65n 0 6.0n 0 6.05n {vdd})
vsplit_blb_in split_blb_in 0 dc {vdd} pwl(0 0 1.05n 0 1.1n {vdd} 3.0n {vdd} 3.05n 0)
vsplit_bl_in split_bl_in 0 dc 0 pwl(0 0 4.05n 0 4.1n {vdd} 6.0n {vdd} 6.05n 0)
xpch_drv pch_in pch_b vdd 0 inverter wn=0.42 wp=0.84
xsae_drv sae_in sae vdd 0 inverter wn=1 wp=2
xstrobe_drv strobe_in strobe vdd 0 inverter wn=1 wp=2
xsplit_blb_drv split_blb_in split_blb_b vdd 0 inverter wn=0.42 wp=0.84
xsplit_bl_drv split_bl_in split_bl_b vdd 0 inverter wn=0.42 wp=0.84

* LINES
* 35 fF each, precharged and equalised through PMOS between reads. During a
* read one line is held at VDD and the other at a reference 100 mV below it,
* each through a 2 um PMOS, so the split is exactly 100 mV at every corner
* and both lines keep a real source resistance.
vref ref 0 {vdd - 0.1}
xpch_bl bl pch_b vdd vdd pswitch w=2
xpch_blb blb pch_b vdd vdd pswitch w=2
xeq bl pch_b blb vdd pswitch w=1
xhold_bl bl split_blb_b vdd vdd pswitch w=2
xsplit_blb blb split_blb_b ref vdd pswitch w=2
xhold_blb blb split_bl_b vdd vdd pswitch w=2
xsplit_bl bl split_bl_b ref vdd pswitch w=2
cbl bl 0 35f
cblb blb 0 35f

* SENSE STAGE
x1 bl blb sae strobe q wback vdd 0 carm_sense
cq q 0 10f
cwback wback 0 3f
.ic v(x1.held)=0 v(x1.held_b)={vdd}

* OFFSET FORCING
* Open (1 TOhm) except in the offset sweeps, where they hold OUT and OUTB at
* half the supply, or set OUT - OUTB.
rhold_out x1.out hold 1T
rhold_outb x1.outb hold 1T
vhold hold 0 {vdd/2}
rforce_latch x1.out force_latch 1T
vforce_latch force_latch x1.outb 0

.option num_threads=1
.control
set num_threads=1

* PREAMPLIFIER BALANCE
* BL stays at VDD while BLB is swept through it, so the line split is VDD - BLB.
* Both outputs are held at half the supply, where the latch trips, and the
* balance is where the two preamplifiers drive equal currents into them. Left
* free, each output rails and the balance falls anywhere between the two
* amplifiers' own offsets. Both sweeps are smooth through their zero, so their
* coarse steps place it within 0.02 mV of a 0.5 mV step.
let supply_dc = @vsup[dc]
let low = supply_dc - 0.2
let high = supply_dc + 0.2
alter rhold_out = 1
alter rhold_outb = 1
dc vref $&low $&high 5m
alter rhold_out = 1T
alter rhold_outb = 1T
let split_out = v(x1.out) - v(x1.outb)
meas dc balance_ref find v(ref) when split_out=0
let pre_offset = supply_dc - balance_ref
set pre_offset = $&pre_offset

* LATCH BALANCE
* STROBE on, so the preamplifier tails are off and the latch holds OUT - OUTB
* against the forcing source; its metastable point is where that source
* carries no current.
alter vstrobe_in dc = 0
alter rforce_latch = 1
dc vforce_latch -0.25 0.25 10m
let forced = v(force_latch) - v(x1.outb)
meas dc latch_offset find forced when i(vforce_latch)=0
set latch_offset = $&latch_offset
alter rforce_latch = 1T
alter vstrobe_in dc = $&supply_dc

save v(vdd) v(bl) v(blb) v(strobe) v(q) v(wback) v(x1.out) v(x1.outb)
tran 2p 7.5n
meas tran supply find v(vdd) at=0.5n
let half = supply/2

* PREAMP AT THE STROBE
meas tran t_strobe_one when v(strobe)=half rise=1
meas tran t_strobe_zero when v(strobe)=half rise=2
meas tran out_one find v(x1.out) when v(strobe)=half rise=1
meas tran outb_one find v(x1.outb) when v(strobe)=half rise=1
meas tran out_zero find v(x1.out) when v(strobe)=half rise=2
meas tran outb_zero find v(x1.outb) when v(strobe)=half rise=2
meas tran line_one find v(blb) when v(strobe)=half rise=1
meas tran line_zero find v(bl) when v(strobe)=half rise=2
let split_one = out_one - outb_one
let split_zero = outb_zero - out_zero
let out_high = (out_one + outb_zero - abs(out_one - outb_zero))/2
let out_low = (outb_one + out_zero + abs(outb_one - out_zero))/2
let split = (split_one + split_zero - abs(split_one - split_zero))/2
let line_split = supply - (line_one + line_zero + abs(line_one - line_zero))/2

* LATCHED VALUES
* Each read is judged just after its strobe and again after STROBE has
* fallen and the lines have been precharged, just before the next strobe.
meas tran q_one_strobed find v(q) at=2.9n
meas tran q_one_held find v(q) at=4.45n
meas tran wback_one find v(wback) at=4.45n
meas tran q_zero_strobed find v(q) at=5.9n
meas tran q_zero_held find v(q) at=7.45n
meas tran wback_zero find v(wback) at=7.45n
let q_one = (q_one_held gt half)
let q_zero = (q_zero_held gt half)
let wrong_one = (q_one_strobed lt half) + (q_one_held lt half) + (wback_one lt half)
let wrong_zero = (q_zero_strobed gt half) + (q_zero_held gt half) + (wback_zero gt half)
let errors = (wrong_one gt 0) + (wrong_zero gt 0)

* DELAY
* Printed only where Q has switched both ways, so a latch that never resolves
* shows in errors rather than voiding the run.
let t_q_rise = 0
let t_q_fall = 0
meas tran t_q_rise when v(q)=half rise=1
meas tran t_q_fall when v(q)=half fall=1
let delay_one = t_q_rise - t_strobe_one
let delay_zero = t_q_fall - t_strobe_zero
let q_delay_ns = (delay_one + delay_zero + abs(delay_one - delay_zero))/2*1e9

echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
echo "split_v = $&split"
echo "line_split_v = $&line_split"
echo "q_one = $&q_one"
echo "q_zero = $&q_zero"
if delay_one > 0
  if delay_zero > 0
    echo "q_delay_ns = $&q_delay_ns"
  end
end
echo "errors = $&errors"

* INPUT-REFERRED OFFSET
* The latch's balance is referred to the lines through the preamplifier's
* gain at the strobe, taken from the two reads with the offset cancelled.
let strobe_gain = (split_one + split_zero) / (2*supply - line_one - line_zero)
let offset_mv = ($pre_offset + $latch_offset/strobe_gain)*1000
let pre_offset_mv = $pre_offset*1000
let latch_offset_mv = $latch_offset*1000
echo "pre_offset_mv = $&pre_offset_mv"
echo "latch_offset_mv = $&latch_offset_mv"
echo "strobe_gain = $&strobe_gain"
echo "offset_mv = $&offset_mv"
quit
.endc
.end
