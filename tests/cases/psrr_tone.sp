Tone through a known attenuator
* vout = vin * rbottom / (rtop + rbottom) / (1 + j f / fpole) at the tone, so a
* 100:1 divider with its pole at the tone reads 20 log10(100 sqrt(2)) = 43.01 dB.

.param twopi=6.283185307179586 rtop=99k rbottom=1k fpole=100k
.param cbottom={(rtop+rbottom)/(twopi*rtop*rbottom*fpole)}

vin vin 0 dc 2.5 sin(2.5 20m 100k)
vref ref 0 dc 1.2
rtop vin vout {rtop}
rbottom vout ref {rbottom}
cbottom vout ref {cbottom}

.save v(vin) v(vout)
.control
set num_threads=1
tran 20n 100u 0 20n
wrdata psrr_tone.txt v(vin) v(vout)
.endc
.end
