* differential RC pole for the model's measurements
.param pole_hz=3meg

vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
r1p inp midp 1k
c1p midp 0 {1/(6.283185307179586*1k*pole_hz)}
r1n inn midn 1k
c1n midn 0 {1/(6.283185307179586*1k*pole_hz)}

* output buffers, outp then outn
e1p outp 0 midp 0 1
e1n outn 0 midn 0 1

.control
ac dec 100 1k 200meg
let response = v(outp,outn)/v(inp,inn)
set filetype=ascii
write pole.raw response
.endc
.end
