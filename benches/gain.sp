* norma_mixer gain: one RF tone at 0.92 GHz, -40 dBm, cell on
* The tone is -40 dBm, referred to 50 ohm: a differential peak of 3.16 mV, half
* on each RF pin with opposite signs, AC-coupled from ideal sources. The LO is
* a differential sine at 0.9 GHz, 0.3 V peak on each pin, AC-coupled. The
* window is 50 ns, one period of the 20 MHz IF, 46 of the RF and 45 of the LO,
* after a settle that the design document gives (section "The gain bench").
* The IF loads are 100 fF, so the gain is into high impedance. The post step,
* benches/gain_post.tcl, takes the 20 MHz bin of the differential IF output and
* the 0.92 GHz bin of the differential source; ngspice's fourier on the same
* window is a second computation in the log.
.include $ROOT/netlist/bench_sizes.spice
.include $ROOT/benches/standins.sp
.param en_state = 1
.param p_rf = -40
.param vrf = {sqrt(2 * 50 * 1e-3 * pwr(10, p_rf / 10))}
.param settle = 100n
.param step = 20p
.csparam t_settle = {settle}
.csparam t_step = {step}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven yneg_en 0 {en_state * vdd}

* LO, AC-coupled
Vlop lopx 0 sin(0 0.3 0.9e9)
Vlon lonx 0 sin(0 -0.3 0.9e9)
Clop lopx lop 10p
Clon lonx lon 10p
Vlo1a lo1a lop 0

* RF tone, AC-coupled; rfpx - rfnx is the differential source
Vrfp rfpx 0 sin(0 {vrf / 2} 0.92e9)
Vrfn rfnx 0 sin(0 {-vrf / 2} 0.92e9)
Crfp rfpx rfp 10p
Crfn rfnx rfn 10p

Xdut vdd vss rfp rfn lop lon lo1a ifp ifn yneg_en g3 locm vbp vg4 norma_mixer
Cifp ifp 0 100f
Cifn ifn 0 100f

* Starting guesses for the operating point, as in the leak bench
.nodeset v(g3)=0.88 v(locm)=1.2 v(lop)=1.2 v(lon)=1.2 v(lo1a)=1.2 v(rfp)=0.88 v(rfn)=0.88
.nodeset v(xdut.ta)=0.3 v(xdut.tb)=0.3 v(ifp)=1.3 v(ifn)=1.3

* Gear integration at a fixed maximum step of 20 ps
.option method=gear klu
.control
set num_threads=1
save v(ifp) v(ifn) v(rfpx) v(rfnx) v(xdut.ta) @m.xdut.xyneg.xm4a_1.x0.msky130_fd_pr__pfet_01v8[id]
let t_end = t_settle + 50n
tran $&t_step $&t_end 0 $&t_step
let t_m4 = t_settle - 1.111n
meas tran i4 avg @m.xdut.xyneg.xm4a_1.x0.msky130_fd_pr__pfet_01v8[id] from=$&t_m4 to=$&t_settle
meas tran vt avg v(xdut.ta) from=$&t_settle to=$&t_end
let i_m4_ma = i4 * n4 * 1e3
let v_tail_v = vt
print i_m4_ma v_tail_v
let vif = v(ifp) - v(ifn)
let vin = v(rfpx) - v(rfnx)
set fourgridsize = 2500
fourier 20e6 vif
linearize vif vin
wrdata gain_if.txt vif
wrdata gain_in.txt vin
.endc
.end
