* mlsense_path: match-line precharge, sense and flag latch
.option num_threads=1

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLS THROUGH 1 KOHM
vpch pch_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 9.5n 0 9.6n {vdd})
rpch pch_src pchml_b 1k
vflag flag_src 0 pwl(0 0 2.5n 0 2.6n {vdd} 6n {vdd} 6.1n 0)
rflag flag_src flagen 1k

* SEARCH LINES
* Line 1 rises in E and makes a one-bit miss. Line 2 stays low (a match) until
* the flag latch has closed, then rises to check that MATCH 2 holds.
vsl1 sl1_src 0 pwl(0 0 3.5n 0 3.6n {vdd} 7n {vdd} 7.1n 0)
rsl1 sl1_src sl1 1k
vsl2 sl2_src 0 pwl(0 0 6.5n 0 6.6n {vdd} 7.5n {vdd} 7.6n 0)
rsl2 sl2_src sl2 1k

* MISS WORD
x1 ml1 pchml_b flagen match1 vdd vss carm_mlsense
cml1 ml1 0 30f
cmatch1 match1 0 10f
xs1a ml1 vdd n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs1b n1 sl1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* MATCHING WORD
x2 ml2 pchml_b flagen match2 vdd vss carm_mlsense
cml2 ml2 0 30f
cmatch2 match2 0 10f
xs2a ml2 vdd n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2b n2 sl2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* Match lines start discharged and both flags start low, so the opening of the
* latch shows as a rising MATCH.
.ic v(ml1)=0 v(ml2)=0 v(match1)=0 v(match2)=0

.control
set num_threads=1
save v(vdd) v(ml1) v(ml2) v(match1) v(match2) v(pchml_b)
tran 5p 10.5n

meas tran vd find v(vdd) at=1n
let half = vd/2
let high = 0.9*vd
let low = 0.1*vd
let top = 0.95*vd
let nerr = 0

* FIGURES
meas tran t_pch when v(pchml_b)=$&half fall=1
meas tran t_ml95 when v(ml1)=$&top rise=1
let pch = (t_ml95 - t_pch)*1e9
meas tran t_ml when v(ml1)=$&half fall=1
meas tran t_match when v(match1)=$&half fall=1
let ml_to_match = (t_match - t_ml)*1e9

* LEVELS
meas tran m1_open find v(match1) at=3.4n
meas tran m2_open find v(match2) at=3.4n
meas tran m1_eval find v(match1) at=5.9n
meas tran m2_eval find v(match2) at=5.9n
meas tran ml2_low find v(ml2) at=7.5n
meas tran m1_hold find v(match1) at=10.4n
meas tran m2_hold find v(match2) at=10.4n
meas tran ml1_again find v(ml1) at=10.4n

if m1_open < high
  let nerr = nerr + 1
end
if m2_open < high
  let nerr = nerr + 1
end
if m1_eval > low
  let nerr = nerr + 1
end
if m2_eval < high
  let nerr = nerr + 1
end
if m1_hold > low
  let nerr = nerr + 1
end
if m2_hold < high
  let nerr = nerr + 1
end
* the holding checks mean nothing unless both lines really moved
if ml2_low > low
  let nerr = nerr + 1
end
if ml1_again < high
  let nerr = nerr + 1
end
if pch <= 0
  let nerr = nerr + 1
end
if ml_to_match <= 0
  let nerr = nerr + 1
end

if ml_to_match > 0
  echo "ml_to_match_ns = $&ml_to_match"
end
if pch > 0
  echo "pch_ns = $&pch"
end
echo "errors = $&nerr"
.endc
.end
