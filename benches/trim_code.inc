* trim pins at a static code

* The code is 13, the untrimmed state, unless a bench or a row sets the parameter. Each pin
* follows the bench's supply, so it stays a valid CMOS level through a supply ramp.
.param code=13
etrim4 trim4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
etrim3 trim3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
etrim2 trim2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
etrim1 trim1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
etrim0 trim0 0 vdd 0 {code - 2*floor(code/2)}
