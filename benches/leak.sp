* norma_mixer leak: 1 mV tone at 5 MHz in series with lo1a, cell off then on
* The tone stands in for the flicker of one switch gate. No RF. The LO is a
* differential sine at 0.9 GHz, 0.3 V peak on each pin, AC-coupled. Each state
* runs its own transient from its own operating point with its own settle
* (50 ns off, 100 ns on), and its window is the last 200 ns, one 5 MHz period
* and 180 LO periods. The post step, benches/leak_post.tcl, takes the 5 MHz bin
* of the differential IF output of each window from the samples written here;
* ngspice's fourier on the same window is a second computation in the log.
* Settle and step were chosen from the sensitivity runs that the design
* document gives (section "The leak bench").
.include $ROOT/netlist/bench_sizes.spice
.include $ROOT/benches/standins.sp
.param en_state = 0
.param tone = 1m

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven yneg_en 0 {en_state * vdd}

* LO, AC-coupled; the tone sits between lop and lo1a
Vlop lopx 0 sin(0 0.3 0.9e9)
Vlon lonx 0 sin(0 -0.3 0.9e9)
Clop lopx lop 10p
Clon lonx lon 10p
Vtone lo1a lop sin(0 {tone} 5e6)

* RF inputs AC-coupled to 50 ohm, no RF
Crfp rfp rfpx 10p
Rrfp rfpx 0 50
Crfn rfn rfnx 10p
Rrfn rfnx 0 50

Xdut vdd vss rfp rfn lop lon lo1a ifp ifn yneg_en g3 locm vbp vg4 norma_mixer
Cifp ifp 0 100f
Cifn ifn 0 100f

* Starting guesses for the operating point. Without them, Newton's first
* steps overflowed a bias resistor's model in some mismatch samples, and
* ngspice reported an error before gmin stepping found the point. vbp has
* none, since it moves from 0.31 V at ss, -40 C, 1.6 V to over 1 V, and a
* guess of 0.6 V sent that vertex into gmin and source stepping.
.nodeset v(g3)=0.88 v(locm)=1.2 v(lop)=1.2 v(lon)=1.2 v(lo1a)=1.2 v(rfp)=0.88 v(rfn)=0.88
.nodeset v(xdut.ta)=0.3 v(xdut.tb)=0.3 v(ifp)=1.3 v(ifn)=1.3

* Gear integration at a fixed maximum step of 20 ps (55 points an LO period)
.option method=gear klu
.control
set num_threads=1

* cell off: 50 ns settle, window 50 to 250 ns
save v(ifp) v(ifn) v(xdut.ta) @m.xdut.xyneg.xm4a_1.x0.msky130_fd_pr__pfet_01v8[id]
tran 20p 250n 0 20p
meas tran i4_off avg @m.xdut.xyneg.xm4a_1.x0.msky130_fd_pr__pfet_01v8[id] from=48.889n to=50n
meas tran vt_off avg v(xdut.ta) from=50n to=250n
let i_m4_off_ma = i4_off * n4 * 1e3
let v_tail_off_v = vt_off
print i_m4_off_ma v_tail_off_v
let vif = v(ifp) - v(ifn)
fourier 5e6 vif
linearize vif
wrdata leak_off.txt vif

* cell on, from its own operating point: 100 ns settle, window 100 to 300 ns
alterparam en_state = 1
reset
save v(ifp) v(ifn) v(xdut.ta) @m.xdut.xyneg.xm4a_1.x0.msky130_fd_pr__pfet_01v8[id]
tran 20p 300n 0 20p
meas tran i4_on avg @m.xdut.xyneg.xm4a_1.x0.msky130_fd_pr__pfet_01v8[id] from=98.889n to=100n
meas tran vt_on avg v(xdut.ta) from=100n to=300n
let i_m4_on_ma = i4_on * n4 * 1e3
let v_tail_on_v = vt_on
print i_m4_on_ma v_tail_on_v
let vif = v(ifp) - v(ifn)
fourier 5e6 vif
linearize vif
wrdata leak_on.txt vif
.endc
.end
