* I/Q pair stand-in with power-down: two channels of pd_filter.sp on one bias pin
* Needs the parameters of pd_filter.sp.
.include pd_filter.sp

.subckt txfilter_iq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q ibias pd trim4 trim3 trim2 trim1 trim0
+ vdd vss
xcore_i inp_i inn_i outp_i outn_i ibias pd vdd vss pd_core
xcore_q inp_q inn_q outp_q outn_q ibias pd vdd vss pd_core
.ends txfilter_iq
