* leak bench stand-in: known differential IF without kit models
* Each side is a stack of sources (DC, tone, LO at 0.9 and 1.8 GHz) halved by
* a 1k/1k divider. At vif the tone is 1 mV at 5 MHz, sin(wt + phase), with
* 25 mV DC and LO feedthrough of 40 mV at 0.9 GHz and 10 mV at 1.8 GHz.
* The second run shifts the tone by 90 degrees.
.param phase = 30

* side p
Vdcp ap 0 0.2
Vtonep bp ap sin(0 1m 5e6 0 0 {phase})
Vlo1p cp bp sin(0 50m 0.9e9)
Vlo2p dp cp sin(0 20m 1.8e9)
Rtopp dp ifp 1k
Rbotp ifp 0 1k

* side n
Vdcn an 0 0.15
Vtonen bn an sin(0 -1m 5e6 0 0 {phase})
Vlo1n cn bn sin(0 -30m 0.9e9)
Rtopn cn ifn 1k
Rbotn ifn 0 1k

.control
set num_threads=1

* first run
tran 20p 250n 0 20p
let vif = v(ifp) - v(ifn)
fourier 5e6 vif
linearize vif
wrdata leak_off.txt vif

* tone 90 degrees later
alterparam phase = 120
reset
tran 20p 250n 0 20p
let vif = v(ifp) - v(ifn)
fourier 5e6 vif
linearize vif
wrdata leak_on.txt vif
.endc
.end
