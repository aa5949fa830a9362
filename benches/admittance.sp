* norma_yneg admittance: AC probe between the tail pins at 0.9 GHz
.param itail_ref = 12.5u
.param vtail = 0.3
.param vgate4 = 0.1

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vg4 vg4 0 {vgate4}

* M5 gate bias: one leaf_pfet_long unit as the reference diode
Iref vbp 0 {itail_ref}
XMref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5

* tails held at the tail target, driven differentially
Vta ta 0 dc {vtail} ac 0.5
Vtb tb 0 dc {vtail} ac 0.5 180

Xdut ta tb vdd vss vbp vg4 en norma_yneg

.control
op
let i4_ma = i(vta) * 1e3
print i4_ma
ac lin 1 0.9e9 0.9e9
* both pin currents, so that each side's parasitics count alike
let y = (i(vtb) - i(vta)) / 2 / (v(ta) - v(tb))
let g_neg_ms = real(y) * 1e3
let c_neg_ff = imag(y) / (2 * pi * 0.9e9) * 1e15
print g_neg_ms c_neg_ff
.endc
.end
