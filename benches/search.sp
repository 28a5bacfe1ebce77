carm_macro search bench
.option num_threads=1 klu
.param tclk=10n t0=1n tin=0.3n tedge=100p

.include $ROOT/benches/levels.sp
.include $ROOT/benches/frame.sp

* PINS AND WORDS
.include $ROOT/build/benches/search.stim
.include $ROOT/build/benches/search.ic
.include $ROOT/build/benches/search.save

.tran 25p {t0+11*tclk+0.5n}
.control
set num_threads=1
run
set filetype=ascii
write search.raw
.endc
.end
