* wldrv_gate: word-line gating, XSEL latch and drive
.option num_threads=1

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS THROUGH 1 KOHM
* Each 4 ns slot opens the latch, sets PA, PB and XSEL, then pulses WLEN or DW.
* Slots 6 and 7 change XSEL after the latch has closed.
vpa pa_src 0 pwl(0 0 0.3n 0 0.4n {vdd} 8.3n {vdd} 8.4n 0 20.3n 0 20.4n {vdd} 24.3n {vdd}
+ 24.4n 0 32.3n 0 32.4n {vdd})
vpb pb_src 0 pwl(0 0 0.3n 0 0.4n {vdd} 4.3n {vdd} 4.4n 0 8.3n 0 8.4n {vdd} 12.3n {vdd}
+ 12.4n 0 20.3n 0 20.4n {vdd} 24.3n {vdd} 24.4n 0 32.3n 0 32.4n {vdd})
vxsel xsel_src 0 pwl(0 0 12.3n 0 12.4n {vdd} 20.3n {vdd} 20.4n 0 25.5n 0 25.6n {vdd}
+ 29.5n {vdd} 29.6n 0 32.3n 0 32.4n {vdd})
vinlat inlat_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.2n {vdd} 1.3n 0 4.2n 0 4.3n {vdd}
+ 5.2n {vdd} 5.3n 0 8.2n 0 8.3n {vdd} 9.2n {vdd} 9.3n 0 12.2n 0 12.3n {vdd} 13.2n {vdd}
+ 13.3n 0 16.2n 0 16.3n {vdd} 17.2n {vdd} 17.3n 0 20.2n 0 20.3n {vdd} 21.2n {vdd} 21.3n 0
+ 24.2n 0 24.3n {vdd} 25.2n {vdd} 25.3n 0 28.2n 0 28.3n {vdd} 29.2n {vdd} 29.3n 0 32.2n 0
+ 32.3n {vdd} 33.2n {vdd} 33.3n 0)
vwlen wlen_src 0 pwl(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 6n 0 6.05n {vdd} 7n {vdd}
+ 7.05n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0)
vdw dw_src 0 pwl(0 0 18n 0 18.05n {vdd} 19n {vdd} 19.05n 0 22n 0 22.05n {vdd} 23n {vdd}
+ 23.05n 0 26n 0 26.05n {vdd} 27n {vdd} 27.05n 0 30n 0 30.05n {vdd} 31n {vdd} 31.05n 0)
rpa pa_src pa 1k
rpb pb_src pb 1k
rxsel xsel_src xsel 1k
rinlat inlat_src inlat 1k
rwlen wlen_src wlen 1k
rdw dw_src dw 1k

* DRIVER
x1 pa pb xsel wlen dw inlat wl vdd vss carm_wldrv

* WORD-LINE LOAD
* 17 fF of wire and 16 access gates, half of them on cells at 0
cwl wl 0 17f
xa0 0 wl 0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa1 0 wl 0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa2 0 wl 0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa3 0 wl 0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa4 0 wl 0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa5 0 wl 0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa6 0 wl 0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa7 0 wl 0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa8 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa9 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa10 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa11 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa12 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa13 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa14 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xa15 vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

.control
set num_threads=1
save v(vdd) v(wl) v(wlen) v(dw)
tran 5p 36n

meas tran vd find v(vdd) at=1n
let half = vd/2
let nerr = 0

* DELAYS
meas tran t_wlen_up when v(wlen)=$&half rise=1
meas tran t_wl_up when v(wl)=$&half rise=1
meas tran t_wlen_down when v(wlen)=$&half fall=1
meas tran t_wl_down when v(wl)=$&half fall=1
meas tran t_dw_up when v(dw)=$&half rise=1
meas tran t_wl_dw_up when v(wl)=$&half rise=2
meas tran t_dw_down when v(dw)=$&half fall=1
meas tran t_wl_dw_down when v(wl)=$&half fall=2
let rise_wlen = (t_wl_up - t_wlen_up)*1e9
let fall_wlen = (t_wl_down - t_wlen_down)*1e9
let rise_dw = (t_wl_dw_up - t_dw_up)*1e9
let fall_dw = (t_wl_dw_down - t_dw_down)*1e9
let rise = rise_wlen
if rise_dw > rise
  let rise = rise_dw
end
let fall = fall_wlen
if fall_dw > fall
  let fall = fall_dw
end

* LEVELS
* A raising slot needs WL high at 2.9 ns and low at 3.9 ns; any other slot
* needs WL below 0.1 VDD throughout.
compose want values 1 0 0 0 1 0 0 1 0
let slot = 0
while slot < 9
  let t_start = slot*4e-9
  let t_high = t_start + 2.9e-9
  let t_low = t_start + 3.9e-9
  let t_end = t_start + 3.99e-9
  if want[slot] = 1
    meas tran level_high find v(wl) at=$&t_high
    meas tran level_low find v(wl) at=$&t_low
    if level_high < 0.9*vd
      let nerr = nerr + 1
    end
    if level_low > 0.1*vd
      let nerr = nerr + 1
    end
  else
    meas tran peak max v(wl) from=$&t_start to=$&t_end
    if peak > 0.1*vd
      let nerr = nerr + 1
    end
  end
  let slot = slot + 1
end

if rise <= 0
  let nerr = nerr + 1
end
if fall <= 0
  let nerr = nerr + 1
end

echo "rise_ns = $&rise"
echo "fall_ns = $&fall"
echo "rise_wlen_ns = $&rise_wlen"
echo "fall_wlen_ns = $&fall_wlen"
echo "errors = $&nerr"
.endc
.end
