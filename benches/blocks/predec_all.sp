* predec_all: address latches and predecoders over all 16 addresses
.option num_threads=1

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* ADDRESS AND LATCH CLOCK THROUGH 1 KOHM
* Slot n starts at 1 + 2n ns with address n on the pins; the latch is open
* from 0.2 to 1.2 ns into the slot, and the pins flip to the complement at
* 1.5 ns to check that the closed latch holds.
va0 a0_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0 6.5n 0
+ 6.6n {vdd} 8.5n {vdd} 8.6n 0 10.5n 0 10.6n {vdd} 12.5n {vdd} 12.6n 0 14.5n 0 14.6n {vdd}
+ 16.5n {vdd} 16.6n 0 18.5n 0 18.6n {vdd} 20.5n {vdd} 20.6n 0 22.5n 0 22.6n {vdd}
+ 24.5n {vdd} 24.6n 0 26.5n 0 26.6n {vdd} 28.5n {vdd} 28.6n 0 30.5n 0 30.6n {vdd}
+ 32.5n {vdd} 32.6n 0)
va1 a1_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.5n 0 2.6n {vdd} 3n {vdd} 3.1n 0 4.5n 0
+ 4.6n {vdd} 6.5n {vdd} 6.6n 0 7n 0 7.1n {vdd} 8.5n {vdd} 8.6n 0 10.5n 0 10.6n {vdd}
+ 11n {vdd} 11.1n 0 12.5n 0 12.6n {vdd} 14.5n {vdd} 14.6n 0 15n 0 15.1n {vdd} 16.5n {vdd}
+ 16.6n 0 18.5n 0 18.6n {vdd} 19n {vdd} 19.1n 0 20.5n 0 20.6n {vdd} 22.5n {vdd} 22.6n 0
+ 23n 0 23.1n {vdd} 24.5n {vdd} 24.6n 0 26.5n 0 26.6n {vdd} 27n {vdd} 27.1n 0 28.5n 0
+ 28.6n {vdd} 30.5n {vdd} 30.6n 0 31n 0 31.1n {vdd} 32.5n {vdd} 32.6n 0)
va2 a2_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.5n 0 2.6n {vdd} 3n {vdd} 3.1n 0 4.5n 0
+ 4.6n {vdd} 5n {vdd} 5.1n 0 6.5n 0 6.6n {vdd} 7n {vdd} 7.1n 0 8.5n 0 8.6n {vdd}
+ 10.5n {vdd} 10.6n 0 11n 0 11.1n {vdd} 12.5n {vdd} 12.6n 0 13n 0 13.1n {vdd} 14.5n {vdd}
+ 14.6n 0 15n 0 15.1n {vdd} 16.5n {vdd} 16.6n 0 18.5n 0 18.6n {vdd} 19n {vdd} 19.1n 0
+ 20.5n 0 20.6n {vdd} 21n {vdd} 21.1n 0 22.5n 0 22.6n {vdd} 23n {vdd} 23.1n 0 24.5n 0
+ 24.6n {vdd} 26.5n {vdd} 26.6n 0 27n 0 27.1n {vdd} 28.5n {vdd} 28.6n 0 29n 0 29.1n {vdd}
+ 30.5n {vdd} 30.6n 0 31n 0 31.1n {vdd} 32.5n {vdd} 32.6n 0)
va3 a3_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.5n 0 2.6n {vdd} 3n {vdd} 3.1n 0 4.5n 0
+ 4.6n {vdd} 5n {vdd} 5.1n 0 6.5n 0 6.6n {vdd} 7n {vdd} 7.1n 0 8.5n 0 8.6n {vdd} 9n {vdd}
+ 9.1n 0 10.5n 0 10.6n {vdd} 11n {vdd} 11.1n 0 12.5n 0 12.6n {vdd} 13n {vdd} 13.1n 0
+ 14.5n 0 14.6n {vdd} 15n {vdd} 15.1n 0 16.5n 0 16.6n {vdd} 18.5n {vdd} 18.6n 0 19n 0
+ 19.1n {vdd} 20.5n {vdd} 20.6n 0 21n 0 21.1n {vdd} 22.5n {vdd} 22.6n 0 23n 0 23.1n {vdd}
+ 24.5n {vdd} 24.6n 0 25n 0 25.1n {vdd} 26.5n {vdd} 26.6n 0 27n 0 27.1n {vdd} 28.5n {vdd}
+ 28.6n 0 29n 0 29.1n {vdd} 30.5n {vdd} 30.6n 0 31n 0 31.1n {vdd} 32.5n {vdd} 32.6n 0)
vinlat inlat_src 0 pwl(0 0 0.1n 0 0.2n {vdd} 0.6n {vdd} 0.7n 0 1.2n 0 1.3n {vdd}
+ 2.2n {vdd} 2.3n 0 3.2n 0 3.3n {vdd} 4.2n {vdd} 4.3n 0 5.2n 0 5.3n {vdd} 6.2n {vdd}
+ 6.3n 0 7.2n 0 7.3n {vdd} 8.2n {vdd} 8.3n 0 9.2n 0 9.3n {vdd} 10.2n {vdd} 10.3n 0 11.2n 0
+ 11.3n {vdd} 12.2n {vdd} 12.3n 0 13.2n 0 13.3n {vdd} 14.2n {vdd} 14.3n 0 15.2n 0
+ 15.3n {vdd} 16.2n {vdd} 16.3n 0 17.2n 0 17.3n {vdd} 18.2n {vdd} 18.3n 0 19.2n 0
+ 19.3n {vdd} 20.2n {vdd} 20.3n 0 21.2n 0 21.3n {vdd} 22.2n {vdd} 22.3n 0 23.2n 0
+ 23.3n {vdd} 24.2n {vdd} 24.3n 0 25.2n 0 25.3n {vdd} 26.2n {vdd} 26.3n 0 27.2n 0
+ 27.3n {vdd} 28.2n {vdd} 28.3n 0 29.2n 0 29.3n {vdd} 30.2n {vdd} 30.3n 0 31.2n 0
+ 31.3n {vdd} 32.2n {vdd} 32.3n 0)
ra0 a0_src a0 1k
ra1 a1_src a1 1k
ra2 a2_src a2 1k
ra3 a3_src a3 1k
rinlat inlat_src inlat 1k

* PREDECODER
x1 a0 a1 a2 a3 inlat pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd vss carm_predec

* OUTPUT LOADS
* 20 fF of wire and the PA or PB gates of four word-line drivers
.subckt rowload in vdd vss
c1 in vss 20f
xn1 vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xn2 vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xn3 vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xn4 vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xp1 vdd in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23
xp2 vdd in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23
xp3 vdd in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23
xp4 vdd in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23
.ends
xla0 pa0 vdd vss rowload
xla1 pa1 vdd vss rowload
xla2 pa2 vdd vss rowload
xla3 pa3 vdd vss rowload
xlb0 pb0 vdd vss rowload
xlb1 pb1 vdd vss rowload
xlb2 pb2 vdd vss rowload
xlb3 pb3 vdd vss rowload

.control
set num_threads=1
save v(vdd) v(pa0) v(pa1) v(pa2) v(pa3) v(pb0) v(pb1) v(pb2) v(pb3)
tran 5p 33n

meas tran vd find v(vdd) at=0.5n
let half = vd/2
let nerr = 0
let settle = 0

* WALK
* Every output that moves in a slot is timed from the latch opening; every
* output is checked against the address after the pins have flipped.
let slot = 0
while slot < 16
  let t_start = 1e-9 + slot*2e-9
  let t_before = t_start + 0.1e-9
  let t_open = t_start + 0.25e-9
  let t_check = t_start + 1.9e-9
  let low_bits = slot - 4*floor(slot/4)
  let high_bits = floor(slot/4)
  let k = 0
  foreach out pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3
    meas tran before find v($out) at=$&t_before
    meas tran after find v($out) at=$&t_check
    let selected = 0
    if k < 4
      if k = low_bits
        let selected = 1
      end
    else
      if k - 4 = high_bits
        let selected = 1
      end
    end
    if selected = 1
      if after < 0.9*vd
        let nerr = nerr + 1
      end
    else
      if after > 0.1*vd
        let nerr = nerr + 1
      end
    end
    if (before > half) ne (after > half)
      meas tran t_cross when v($out)=$&half td=$&t_before cross=1
      let delay = t_cross - t_open
      if delay > settle
        let settle = delay
      end
    end
    let k = k + 1
  end
  let slot = slot + 1
end

let settle_ns = settle*1e9
if settle_ns <= 0
  let nerr = nerr + 1
end
echo "settle_ns = $&settle_ns"
echo "errors = $&nerr"
.endc
.end
