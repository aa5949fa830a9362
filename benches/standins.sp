* Bias stand-ins of op and the benches, until norma_bias exists
* Nodes: g3 (M3 gate bias), locm (LO common mode), vbp (Yneg reference),
* vg4 (M4 gate bias); input yneg_en. The deck includes the unit counts
* n3, nsw and m5 first (netlist/bench_sizes.spice, or op's own .param line).
* No behavioural source here servoes a node voltage with high gain, because
* that left ngspice with operating points that were not converged. Every
* replica is four units, because the mismatch of one-unit replicas dominated
* the leakage spread over mismatch samples (design document, "Design point").
.param vtail = 0.3
.param vgate4 = 0.1
.param iyneg = 17.2u
.param i3 = 67.1u
.param rsh_nom = 325
.param vsa = 1.1

* gate bias of M4
Vg4 vg4 0 {vgate4}

* Yneg reference, PTAT, iyneg a unit into four leaf_pfet_long diodes
Byref vbp 0 I = 4 * iyneg * (temper + 273.15) / 300.15
XMyref_1 vbp vbp vdd vdd leaf_pfet_long
XMyref_2 vbp vbp vdd vdd leaf_pfet_long
XMyref_3 vbp vbp vdd vdd leaf_pfet_long
XMyref_4 vbp vbp vdd vdd leaf_pfet_long

* M3 gate: four diode-connected replica units on a current that does not
* move with temperature or supply, a voltage over a res_high_po resistor with
* its temperature coefficient cancelled, so it follows that resistor's process
* corner alone (rsh_nom over the corner's sheet resistance). A constant-gm
* current here raised the M3 current 1.8 times from tt nominal to ff, 125 C,
* and the leakage null about as its square (design document, "The core
* decision"). The replica's Vds is its Vgs, near 0.9 V, so i3 a unit puts
* 1.71 mA a side into M3 at the tail voltage at tt, 27 C.
I3 0 d3 {4 * i3 * rsh_nom / sw_sky130_fd_pr__res_high_po_rs}
V3 d3 g3 0
XM3rep_1 g3 g3 0 0 leaf_nfet
XM3rep_2 g3 g3 0 0 leaf_nfet
XM3rep_3 g3 g3 0 0 leaf_nfet
XM3rep_4 g3 g3 0 0 leaf_nfet

* Yneg share as the switches see it: four M5 units behind a copy of the cell's
* enable switch, their drains held near the cell's source node. With yneg_en
* low the copy pulls their gates to vdd and the share is zero, as in the cell.
XMrinvp renb yneg_en vdd vdd leaf_pfet_long
XMrinvn renb yneg_en 0 0 leaf_nfet_long
XMrpassn rg5 yneg_en vbp 0 leaf_nfet_long
XMrpassp rg5 renb vbp vdd leaf_pfet_long
XMrpullup rg5 yneg_en vdd vdd leaf_pfet_long
XM5rep_1 rd5 rg5 vdd vdd leaf_pfet_long
XM5rep_2 rd5 rg5 vdd vdd leaf_pfet_long
XM5rep_3 rd5 rg5 vdd vdd leaf_pfet_long
XM5rep_4 rd5 rg5 vdd vdd leaf_pfet_long
Vm5r rd5 rs5 0
Vsa5 rs5 0 {vsa}

* LO common mode: four diode-connected replica switch units at the current of
* a switch unit at the crossing, their sources held at the tail target. That
* current is half of what an M3 unit carries with its drain at the tail
* target, four more replicas, less the Yneg share of the M5 copies above, over
* the switch units. Both senses carry four units and the replica takes four
* units' current, so the ratios of one unit stand.
Vtail vt 0 {vtail}
Vm3r vt m3r 0
XM3cur_1 m3r g3 0 0 leaf_nfet
XM3cur_2 m3r g3 0 0 leaf_nfet
XM3cur_3 m3r g3 0 0 leaf_nfet
XM3cur_4 m3r g3 0 0 leaf_nfet
Blo vdd locm I = max(n3 * i(vm3r) - m5 * i(vm5r), 0) / (2 * nsw)
XMlorep_1 locm locm vt 0 leaf_nfet
XMlorep_2 locm locm vt 0 leaf_nfet
XMlorep_3 locm locm vt 0 leaf_nfet
XMlorep_4 locm locm vt 0 leaf_nfet
