* wire capacitance of the estimated loads, nominal
.param wire_scale=1
