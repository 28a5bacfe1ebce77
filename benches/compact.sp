carm_macro compact bench
.option num_threads=1 klu
.param tclk=10n t0=1n tin=0.3n tedge=100p

.include $ROOT/benches/levels.sp
.include $ROOT/benches/frame.sp

* PINS AND WORDS
.include $ROOT/build/benches/compact.stim
.include $ROOT/build/benches/compact.ic
.include $ROOT/build/benches/compact.save

.tran 25p {t0+8*tclk+0.5n}
.control
set num_threads=1
run
set filetype=ascii
write compact.raw
.endc
.end
