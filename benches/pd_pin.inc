* power-down pin at a static level

* The pin is low, so the filter runs, unless a bench or a row sets the parameter. It follows
* the bench's supply, so it stays a valid CMOS level through a supply ramp.
.param pd=0
epd pd 0 vdd 0 {pd}
