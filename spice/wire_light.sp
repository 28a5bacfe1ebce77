* wire capacitance of the estimated loads, light
.param wire_scale=0.85
