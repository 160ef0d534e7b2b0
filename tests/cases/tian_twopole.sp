Tian probe on an ideal two-pole loop
* T(s) = T0 / ((1 + s/w1) (1 + s/w2)) with T0 = gm1 r1 * gm2 (r2 || (rtop + rbottom)) * 1/2
* = 100 * 66.67 * 0.5 = 3333, so f1 = 1 kHz and f2 = 5 MHz give 60.0 deg at 2.886 MHz.

.param twopi=6.283185307179586 f1=1k f2=5meg
.param gm1=1m r1=100k gm2=10m r2=10k rtop=10k rbottom=10k
.param r2load={r2*(rtop+rbottom)/(r2+rtop+rbottom)}
.param c1={1/(twopi*r1*f1)} c2={1/(twopi*r2load*f2)}

* two stages
vref ref 0 dc 0.6
g1 0 n1 ref fb {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 a n1 0 {gm2}
r2 a 0 {r2}
c2 a 0 {c2}

* probe between driver a and load b
vprobe b a dc 0 ac 1
iprobe 0 b dc 0 ac 0

* feedback divider
rtop b fb {rtop}
rbottom fb 0 {rbottom}

.save v(b) i(vprobe)
.control
set num_threads=1
ac dec 20 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
wrdata loop_tian.txt ac1.v(b) ac1.i(vprobe) ac2.v(b) ac2.i(vprobe)
.endc
.end
