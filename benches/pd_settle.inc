* settling after one release of pd

* Include in the control block of pd.sp once a phase's end values over its last microsecond,
* release and finish are set. A phase that never settles, ends away from VDD/2 or ends with a
* tail out of its window reads as its whole length.

* flag every point away from the end values
let off1 = abs(cm1 - cm1_end) gt 0.01
let off2 = abs(cm2 - cm2_end) gt 0.01
let offd = abs(vod - vod_end) gt 0.005
let unsettled = off1 or off2 or offd

* last time the flags clear
let settle_us = (finish - release)*1e6
unlet still settle
let near_end = finish - 50e-9
meas tran still max unsettled from=$&near_end to=$&finish
if still < 0.5
  meas tran settle when unsettled=0.5 fall=last from=$&release to=$&finish
  let settle_us = (settle - release)*1e6
end

* end state away from VDD/2, or tails out of their window
if abs(cm1_end - vdd_end/2) > 0.1*vdd_end
  let settle_us = (finish - release)*1e6
end
if abs(cm2_end - vdd_end/2) > 0.1*vdd_end
  let settle_us = (finish - release)*1e6
end
if tail1_low < 180e-6 or tail1_high > 220e-6
  let settle_us = (finish - release)*1e6
end
if tail2_low < 180e-6 or tail2_high > 220e-6
  let settle_us = (finish - release)*1e6
end
