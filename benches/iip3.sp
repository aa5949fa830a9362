* norma_mixer iip3: two RF tones at 0.92 and 0.925 GHz, cell on
* Each tone is -30 dBm, referred to 50 ohm: a differential peak of 10 mV, half
* on each RF pin with opposite signs, AC-coupled from ideal sources. The LO is
* a differential sine at 0.9 GHz, 0.3 V peak on each pin, AC-coupled. The IF
* tones sit at 20 and 25 MHz and the third-order products at 15 and 30 MHz,
* all whole multiples of the 2.5 MHz bin of the 400 ns window, which follows
* a settle of 300 ns (the M4 gates recover through Rg and Cc after the LO
* starts, slowest at ss, -40 C, 1.6 V). The post step, benches/iip3_post.tcl, takes the
* bins of the differential IF output and of the differential source from the
* linearized samples written here. Settle, step and level were chosen from the
* sensitivity runs that the design document gives (section "The iip3 bench").
.include $ROOT/netlist/bench_sizes.spice
.include $ROOT/benches/standins.sp
.param en_state = 1
* tone power (dBm, 50 ohm) and the second tone's scale (0 for one tone)
.param p_tone = -30
.param tone2 = 1
.param vtone = {sqrt(2 * 50 * 1e-3 * pwr(10, p_tone / 10))}
* settle before the 400 ns window, and the fixed maximum step
.param settle = 300n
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

* RF tones, AC-coupled; rfpx - rfnx is the differential source
Vrf1p rfp1 0 sin(0 {vtone / 2} 0.92e9)
Vrf2p rfpx rfp1 sin(0 {tone2 * vtone / 2} 0.925e9)
Vrf1n rfn1 0 sin(0 {-vtone / 2} 0.92e9)
Vrf2n rfnx rfn1 sin(0 {-tone2 * vtone / 2} 0.925e9)
Crfp rfpx rfp 10p
Crfn rfnx rfn 10p

Xdut vdd vss rfp rfn lop lon lo1a ifp ifn yneg_en g3 locm vbp vg4 norma_mixer
Cifp ifp 0 100f
Cifn ifn 0 100f

* Starting guesses for the operating point, as in the leak bench
.nodeset v(g3)=0.88 v(locm)=1.2 v(lop)=1.2 v(lon)=1.2 v(lo1a)=1.2 v(rfp)=0.88 v(rfn)=0.88
.nodeset v(xdut.ta)=0.3 v(xdut.tb)=0.3 v(ifp)=1.3 v(ifn)=1.3

* Gear integration at a fixed maximum step of 20 ps (55 points an LO period)
.option method=gear klu
.control
set num_threads=1
save v(ifp) v(ifn) v(rfpx) v(rfnx) v(xdut.ta) @m.xdut.xyneg.xm4a_1.x0.msky130_fd_pr__pfet_01v8[id]
let t_end = t_settle + 400n
tran $&t_step $&t_end 0 $&t_step
let t_m4 = t_settle - 1.111n
meas tran i4 avg @m.xdut.xyneg.xm4a_1.x0.msky130_fd_pr__pfet_01v8[id] from=$&t_m4 to=$&t_settle
meas tran vt avg v(xdut.ta) from=$&t_settle to=$&t_end
let i_m4_ma = i4 * n4 * 1e3
let v_tail_v = vt
print i_m4_ma v_tail_v
let vif = v(ifp) - v(ifn)
let vin = v(rfpx) - v(rfnx)
linearize vif vin
wrdata iip3_if.txt vif
wrdata iip3_in.txt vin
.endc
.end
