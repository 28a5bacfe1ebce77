* prewr_drive: column precharge, grounding, write and search drivers
.option num_threads=1

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS THROUGH 1 KOHM
* 0 ns precharge from ground, 2.5 ns write 0, 6.5 ns write 1, 8.5 ns search
* of key 1 (D flips after the latch closes), 13 ns search of key 0, 17 ns
* masked search, 23 ns write-back of 0 over D = 1, 27 ns write-back of 1
* over D = 0, 29 ns precharge and idle.
vin_d d_src 0 pwl(0 0 4.3n 0 4.4n {vdd} 9.6n {vdd} 9.7n 0 16.8n 0 16.9n {vdd} 24.8n {vdd}
+ 24.9n 0)
vin_m m_src 0 pwl(0 0 16.8n 0 16.9n {vdd} 20.8n {vdd} 20.9n 0)
vin_wback wback_src 0 pwl(0 0 25n 0 25.1n {vdd})
vin_pch_b pch_b_src 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0
+ 6n 0 6.05n {vdd} 21n {vdd} 21.05n 0 22.5n 0 22.55n {vdd} 25n {vdd} 25.05n 0 26.5n 0
+ 26.55n {vdd} 29n {vdd} 29.05n 0 30.5n 0 30.55n {vdd})
vin_gnd_bl gnd_bl_src 0 pwl(0 0 8.5n 0 8.55n {vdd} 10.5n {vdd} 10.55n 0 13n 0 13.05n {vdd}
+ 14.5n {vdd} 14.55n 0 17n 0 17.05n {vdd} 18.5n {vdd} 18.55n 0)
vin_sen sen_src 0 pwl(0 0 10.5n 0 10.55n {vdd} 12.5n {vdd} 12.55n 0 14.5n 0 14.55n {vdd}
+ 16.5n {vdd} 16.55n 0 18.5n 0 18.55n {vdd} 20.5n {vdd} 20.55n 0)
vin_wde wde_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 4n {vdd} 4.05n 0 6.5n 0 6.55n {vdd} 8n {vdd}
+ 8.05n 0 23n 0 23.05n {vdd} 24.5n {vdd} 24.55n 0 27n 0 27.05n {vdd} 28.5n {vdd} 28.55n 0)
vin_selwb selwb_src 0 pwl(0 0 21n 0 21.1n {vdd} 28.7n {vdd} 28.8n 0)
vin_inlat inlat_src 0 pwl(0 0 0.1n 0 0.2n {vdd} 1.5n {vdd} 1.6n 0 4.2n 0 4.3n {vdd}
+ 5.2n {vdd} 5.3n 0 8.2n 0 8.3n {vdd} 9.2n {vdd} 9.3n 0 12.7n 0 12.8n {vdd} 13.7n {vdd}
+ 13.8n 0 16.7n 0 16.8n {vdd} 17.7n {vdd} 17.8n 0 20.7n 0 20.8n {vdd} 21.7n {vdd} 21.8n 0
+ 24.7n 0 24.8n {vdd} 25.7n {vdd} 25.8n 0)
rd d_src d 1k
rm m_src m 1k
rwback wback_src wback 1k
rpch_b pch_b_src pch_b 1k
rgnd_bl gnd_bl_src gnd_bl 1k
rsen sen_src sen 1k
rwde wde_src wde 1k
rselwb selwb_src selwb 1k
rinlat inlat_src inlat 1k

* COLUMN
x1 bl blb d m wback pch_b gnd_bl sen wde selwb inlat vdd vss carm_prewr

* LINE LOADS
* 50 fF each for wire, access junctions and XOR gates, split about 70 ohm of
* metal to the far end
cbl bl 0 25f
rbl bl bl_far 70
cbl_far bl_far 0 25f
cblb blb 0 25f
rblb blb blb_far 70
cblb_far blb_far 0 25f

.ic v(bl)=0 v(bl_far)=0 v(blb)=0 v(blb_far)=0

.control
set num_threads=1
save v(vdd) v(bl_far) v(blb_far) v(pch_b) v(gnd_bl) v(sen) v(wde)
tran 5p 33n

meas tran vd find v(vdd) at=0.1n
let half = vd/2
let high = 0.9*vd
let low = 0.1*vd
let top = 0.95*vd
let bottom = 0.05*vd
let nerr = 0

* PRECHARGE FROM GROUND
meas tran t_pch when v(pch_b)=$&half fall=1
meas tran t_bl_pch when v(bl_far)=$&top rise=1
meas tran t_blb_pch when v(blb_far)=$&top rise=1
let pch = (t_bl_pch - t_pch)*1e9
if t_blb_pch > t_bl_pch
  let pch = (t_blb_pch - t_pch)*1e9
end

* WRITE FROM PRECHARGE
meas tran t_wde0 when v(wde)=$&half rise=1
meas tran t_bl_fall when v(bl_far)=$&half fall=1 td=2.5n
meas tran t_bl_low when v(bl_far)=$&low fall=1 td=2.5n
meas tran t_wde1 when v(wde)=$&half rise=2
meas tran t_blb_fall when v(blb_far)=$&half fall=1 td=6.5n
meas tran t_blb_low when v(blb_far)=$&low fall=1 td=6.5n
let bl_fall = (t_bl_fall - t_wde0)*1e9
if t_blb_fall - t_wde1 > t_bl_fall - t_wde0
  let bl_fall = (t_blb_fall - t_wde1)*1e9
end
let swing_fall = (t_bl_low - t_wde0)*1e9
if t_blb_low - t_wde1 > t_bl_low - t_wde0
  let swing_fall = (t_blb_low - t_wde1)*1e9
end

* GROUNDING FROM VDD
meas tran t_gnd0 when v(gnd_bl)=$&half rise=1
meas tran t_bl_gnd when v(bl_far)=$&bottom fall=1 td=8.5n
meas tran t_gnd2 when v(gnd_bl)=$&half rise=3
meas tran t_blb_gnd when v(blb_far)=$&bottom fall=1 td=17n
let ground = (t_bl_gnd - t_gnd0)*1e9
if t_blb_gnd - t_gnd2 > t_bl_gnd - t_gnd0
  let ground = (t_blb_gnd - t_gnd2)*1e9
end

* SEARCH FROM GROUND
meas tran t_sen0 when v(sen)=$&half rise=1
meas tran t_bl_rise when v(bl_far)=$&half rise=1 td=10.5n
meas tran t_bl_high when v(bl_far)=$&high rise=1 td=10.5n
meas tran t_sen1 when v(sen)=$&half rise=2
meas tran t_blb_rise when v(blb_far)=$&half rise=1 td=14.5n
meas tran t_blb_high when v(blb_far)=$&high rise=1 td=14.5n
let bl_rise = (t_bl_rise - t_sen0)*1e9
if t_blb_rise - t_sen1 > t_bl_rise - t_sen0
  let bl_rise = (t_blb_rise - t_sen1)*1e9
end
let swing_rise = (t_bl_high - t_sen0)*1e9
if t_blb_high - t_sen1 > t_bl_high - t_sen0
  let swing_rise = (t_blb_high - t_sen1)*1e9
end

* FINAL LINE LEVELS
* times and wanted BL, BLB: write 0, write 1, key 1, key 0, masked,
* write-back 0, write-back 1, idle
compose t_check values 3.9e-9 7.9e-9 12.4e-9 16.4e-9 20.4e-9 24.4e-9 28.4e-9 32.9e-9
compose want_bl values 0 1 1 0 0 0 1 1
compose want_blb values 1 0 0 1 0 1 0 1
let i = 0
while i < 8
  let t = t_check[i]
  meas tran level_bl find v(bl_far) at=$&t
  meas tran level_blb find v(blb_far) at=$&t
  if want_bl[i] = 1
    if level_bl < high
      let nerr = nerr + 1
    end
  else
    if level_bl > low
      let nerr = nerr + 1
    end
  end
  if want_blb[i] = 1
    if level_blb < high
      let nerr = nerr + 1
    end
  else
    if level_blb > low
      let nerr = nerr + 1
    end
  end
  let i = i + 1
end

* masked lines must stay grounded through the whole search phase
meas tran peak_bl max v(bl_far) from=18.3n to=20.5n
meas tran peak_blb max v(blb_far) from=18.3n to=20.5n
if peak_bl > low
  let nerr = nerr + 1
end
if peak_blb > low
  let nerr = nerr + 1
end

if pch <= 0
  let nerr = nerr + 1
end
if ground <= 0
  let nerr = nerr + 1
end
if bl_rise <= 0
  let nerr = nerr + 1
end
if bl_fall <= 0
  let nerr = nerr + 1
end

echo "bl_rise_ns = $&bl_rise"
echo "bl_fall_ns = $&bl_fall"
echo "swing_rise_ns = $&swing_rise"
echo "swing_fall_ns = $&swing_fall"
echo "gnd_ns = $&ground"
echo "pch_ns = $&pch"
echo "errors = $&nerr"
.endc
.end
