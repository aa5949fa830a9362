* norma_yneg two-port admittance at 0.9 GHz, one tail driven at a time
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vg4 vg4 0 0.1
Iref vbp 0 17.2u
XMref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Vta ta 0 dc 0.3 ac 1
Vtb tb 0 dc 0.3 ac 0
Xdut ta tb vdd vss vbp vg4 en norma_yneg

.control
* column of ta: Y11 and Y21, with tb held at AC ground
ac lin 1 0.9e9 0.9e9
let w = 2 * pi * 0.9e9
let g11_ms = -real(i(vta)) * 1e3
let c11_ff = -imag(i(vta)) / w * 1e15
let g21_ms = -real(i(vtb)) * 1e3
let c21_ff = -imag(i(vtb)) / w * 1e15
print g11_ms c11_ff g21_ms c21_ff

* column of tb
alter @vta[acmag] = 0
alter @vtb[acmag] = 1
ac lin 1 0.9e9 0.9e9
let w = 2 * pi * 0.9e9
let g12_ms = -real(i(vta)) * 1e3
let c12_ff = -imag(i(vta)) / w * 1e15
let g22_ms = -real(i(vtb)) * 1e3
let c22_ff = -imag(i(vtb)) / w * 1e15
print g12_ms c12_ff g22_ms c22_ff
.endc
.end
