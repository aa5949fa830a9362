* norma_yneg admittance: AC probe of the tail pins at 0.9 GHz
* the Yneg reference of the stand-ins in benches/standins.sp, PTAT, per M5 unit
.param itail_ref = 17.2u
.param vtail = 0.3
.param vgate4 = 0.1

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vg4 vg4 0 {vgate4}

* M5 gate bias: one leaf_pfet_long unit as the reference diode
Bref vbp 0 I = itail_ref * (temper + 273.15) / 300.15
XMref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5

* tails held at the tail target, driven in antiphase, then in phase
Vta ta 0 dc {vtail} ac 0.5
Vtb tb 0 dc {vtail} ac 0.5 180

Xdut ta tb vdd vss vbp vg4 en norma_yneg

.control
op
let i4a_ma = i(vta) * 1e3
let i4b_ma = i(vtb) * 1e3
print i4a_ma i4b_ma

* Differential mode: the admittance each tail sees under a balanced drive,
* Y_dm = Y_float + Y_cm/2, which is the Y_neg that (6) adds to g_ds3 twice.
* Both pin currents are read so that each side's parasitics count alike.
ac lin 1 0.9e9 0.9e9
let ydm = (i(vtb) - i(vta)) / 2 / (v(ta) - v(tb))
let g_neg_ms = real(ydm) * 1e3
let c_neg_ff = imag(ydm) / (2 * pi * 0.9e9) * 1e15
print g_neg_ms c_neg_ff

* Common mode: the admittance of one tail, as the mean of both, with both
* tails moving together. It loads the tails' 2f_LO swing.
alter @vtb[acphase] = 0
ac lin 1 0.9e9 0.9e9
let ycm = -(i(vta) + i(vtb)) / 2 / v(ta)
let g_cm_ms = real(ycm) * 1e3
let c_cm_ff = imag(ycm) / (2 * pi * 0.9e9) * 1e15
print g_cm_ms c_cm_ff
.endc
.end
