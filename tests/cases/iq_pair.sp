* I/Q pair stand-in: two single-pole channels of pole_filter.sp
* The Q channel is scaled by iq_gain and lags behind one more pole at iq_pole_hz, and each
* channel's output takes a known fraction of the other's (xtalk_iq into Q, xtalk_qi into I).
* Needs the parameters of pole_filter.sp and iq_gain, iq_pole_hz, xtalk_iq, xtalk_qi.
.include pole_filter.sp

.subckt txfilter_iq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q ibias pd trim4 trim3 trim2 trim1 trim0
+ vdd vss
xcore_i inp_i inn_i ci_p ci_n ibias vdd vss g1p_i g1n_i g1p_i g1n_i g2p_i g2n_i g2p_i g2n_i
+ cmo1_i cmo1_i cmo2_i cmo2_i pole_core
xcore_q inp_q inn_q cq_p cq_n ibias vdd vss g1p_q g1n_q g1p_q g1n_q g2p_q g2n_q g2p_q g2n_q
+ cmo1_q cmo1_q cmo2_q cmo2_q pole_core

* Q's own signal: scaled, then one more pole
eq qs vss cq_p cq_n {iq_gain}
rq qs qd 1k
cq qd vss {1/(6.283185307*1k*iq_pole_hz)}

* outputs about each channel's common mode, each with the other's own signal added
bop_i outp_i vss v = (v(ci_p) + v(ci_n))/2 + 0.5*(v(ci_p, ci_n) + {xtalk_qi}*v(qd))
bon_i outn_i vss v = (v(ci_p) + v(ci_n))/2 - 0.5*(v(ci_p, ci_n) + {xtalk_qi}*v(qd))
bop_q outp_q vss v = (v(cq_p) + v(cq_n))/2 + 0.5*(v(qd) + {xtalk_iq}*v(ci_p, ci_n))
bon_q outn_q vss v = (v(cq_p) + v(cq_n))/2 - 0.5*(v(qd) + {xtalk_iq}*v(ci_p, ci_n))
.ends txfilter_iq
