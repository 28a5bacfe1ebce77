carm_macro search energy by block
.option num_threads=1 klu
.param tclk=10n t0=1n tin=0.3n tedge=100p

* The column and macro levels come from build/benches/metered.sp, a copy with a
* 0 V meter in the supply of every block (make energy).
.include $ROOT/spice/carm_row.sp
.include $ROOT/spice/carm_core.sp
.include $ROOT/build/benches/metered.sp
.include $ROOT/spice/carm_macro_loads.sp
.include $ROOT/benches/frame.sp

* PINS AND WORDS
.include $ROOT/build/benches/search.stim
.include $ROOT/build/benches/search.ic
.include $ROOT/build/benches/energy.save

.tran 25p {t0+8*tclk+0.5n}
.control
set num_threads=1
run
set filetype=ascii
write energy.raw
.endc
.end
