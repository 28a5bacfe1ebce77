carm_macro read bench, from power-up with the clock held low
.option num_threads=1 klu
* The first rising edge is at t0, after 20 ns with CLK low and RST_B asserted.
.param tclk=10n t0=21n tin=0.3n tedge=100p

.include $ROOT/benches/levels.sp
.include $ROOT/benches/frame.sp

* PINS AND WORDS
* The preload also sets every op latch and XSEL latch, the worst state that
* the macro can power up in.
.include $ROOT/build/benches/read.stim
.include $ROOT/build/benches/read.ic
.include $ROOT/build/benches/read.save

* The clock stops low after the search; the idle current is taken over the
* 5 ns that start 1 ns after its last fall.
.tran 25p {t0+6*tclk+tclk/2+6.5n}
.control
set num_threads=1
run
set filetype=ascii
write read.raw
.endc
.end
