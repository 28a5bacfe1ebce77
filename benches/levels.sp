.include $ROOT/spice/carm_row.sp
.include $ROOT/spice/carm_core.sp
.include $ROOT/spice/carm_column.sp
.include $ROOT/spice/carm_macro.sp
.include $ROOT/spice/carm_macro_loads.sp
