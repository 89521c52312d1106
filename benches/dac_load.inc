* DAC source and mixer load

* DAC output impedance, noiseless so that only the filter's own noise counts
rdacp emfp inp 200 noisy=0
cdacp inp 0 1p
rdacn emfn inn 200 noisy=0
cdacn inn 0 1p

* mixer input, noiseless for the same reason
rload outp outn 2k noisy=0
cload outp outn 2p
