* wire capacitance of the estimated loads, heavy
.param wire_scale=1.15
