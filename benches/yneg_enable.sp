* norma_yneg enable: cell current with en high and with en low
* the Yneg reference of the stand-ins in benches/standins.sp, PTAT, per M5 unit
.param itail_ref = 17.2u
.param vtail = 0.3
.param vgate4 = 0.1
.param ven = {vdd}

* the cell has its own supply source so that the reference diode is not counted
Vdd vdd 0 {vdd}
Vddcell vddcell 0 {vdd}
Vss vss 0 0
Ven en 0 {ven}
Vg4 vg4 0 {vgate4}
Bref vbp 0 I = itail_ref * (temper + 273.15) / 300.15
XMref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vta ta 0 {vtail}
Vtb tb 0 {vtail}

Xdut ta tb vddcell vss vbp vg4 en norma_yneg

.control
op
let i_on_ma = -i(vddcell) * 1e3
let i_tail_on_ma = (i(vta) + i(vtb)) * 1e3
print i_on_ma i_tail_on_ma
alter ven dc = 0
op
let i_off_ua = -i(vddcell) * 1e6
let i_tail_off_ua = (i(vta) + i(vtb)) * 1e6
print i_off_ua i_tail_off_ua
.endc
.end
