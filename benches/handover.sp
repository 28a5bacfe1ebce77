carm_macro hand-over bench
.option num_threads=1 klu
.param tclk=10n t0=1n tin=0.05n tedge=100p

.include $ROOT/benches/levels.sp
.include $ROOT/benches/frame.sp

* PINS AND WORDS
.include $ROOT/build/benches/handover.stim
.include $ROOT/build/benches/handover.ic
.include $ROOT/build/benches/handover.save

.tran 25p {t0+10*tclk+0.5n}
.control
set num_threads=1
run
set filetype=ascii
write handover.raw
.endc
.end
