carm_macro read bench
.option num_threads=1 klu
.param tclk=10n t0=1n tin=0.3n tedge=100p

.include $ROOT/benches/levels.sp
.include $ROOT/benches/frame.sp

* PINS AND WORDS
.include $ROOT/build/benches/read.stim
.include $ROOT/build/benches/read.ic
.include $ROOT/build/benches/read.save

.tran 25p {t0+4*tclk+0.5n}
.control
set num_threads=1
run
set filetype=ascii
write read.raw
.endc
.end
