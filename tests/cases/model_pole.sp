* single RC pole for the model's measurements
.param pole_hz=3meg sign=1

vin in 0 dc 0 ac 1
r1 in mid 1k
c1 mid 0 {1/(6.283185307179586*1k*pole_hz)}
e1 out 0 mid 0 {sign}

.control
ac dec 100 1k 200meg
let response = v(out)/v(in)
set filetype=ascii
write pole.raw response
.endc
.end
