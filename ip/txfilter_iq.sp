* txfilter_iq: matched I and Q filters
.subckt txfilter_iq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q ibias pd trim4 trim3 trim2 trim1 trim0
+ vdd vss

* shared bias
* One tree feeds both channels, so that their bias currents come from one reference and
* both take one vcm. Their bias and common mode then track.
xbias ibias ib1_i ib2_i ib1_q ib2_q vcm pd vdd vss bias_tree

* I channel with its loops closed
xcore_i inp_i inn_i outp_i outn_i ib1_i ib2_i vcm pd trim4 trim3 trim2 trim1 trim0 vdd vss
+ g1p_i g1n_i g1p_i g1n_i g2p_i g2n_i g2p_i g2n_i cmo1_i cmo1_i cmo2_i cmo2_i txfilter_core

* Q channel with its loops closed
xcore_q inp_q inn_q outp_q outn_q ib1_q ib2_q vcm pd trim4 trim3 trim2 trim1 trim0 vdd vss
+ g1p_q g1n_q g1p_q g1n_q g2p_q g2n_q g2p_q g2n_q cmo1_q cmo1_q cmo2_q cmo2_q txfilter_core

* wire loads of the shared nets, which run from the tree between the channels to both
Cw_vcm vcm vss 20f ; about 100 um to each channel
Cw_ib1_i ib1_i vss 10f ; about 50 um
Cw_ib2_i ib2_i vss 10f ; about 50 um
Cw_ib1_q ib1_q vss 10f ; about 50 um
Cw_ib2_q ib2_q vss 10f ; about 50 um
Cw_pd pd vss 10f ; second channel's share of the pin
.ends txfilter_iq
