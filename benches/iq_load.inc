* DAC source impedance and mixer loads of the I/Q pair

* DAC output impedance of each channel, as in dac_load.inc
rdacp_i emfp_i inp_i 200 noisy=0
cdacp_i inp_i 0 1p
rdacn_i emfn_i inn_i 200 noisy=0
cdacn_i inn_i 0 1p
rdacp_q emfp_q inp_q 200 noisy=0
cdacp_q inp_q 0 1p
rdacn_q emfn_q inn_q 200 noisy=0
cdacn_q inn_q 0 1p

* mixer input of each channel, as in dac_load.inc
rload_i outp_i outn_i 2k noisy=0
cload_i outp_i outn_i 2p
rload_q outp_q outn_q 2k noisy=0
cload_q outp_q outn_q 2p
