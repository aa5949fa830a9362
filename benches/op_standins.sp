* Bias stand-ins of the op deck, until norma_bias exists
* The deck sets n3, nsw and m5 from the sizes and vtail to the tail target.
* No behavioural source here servoes a node voltage with high gain, because
* that left ngspice with operating points that were not converged.
.param vgate4 = 0.1
.param iyneg = 12.5u
.param k3 = 0.87

* gate bias of M4
Vg4 vg4 0 {vgate4}

* Yneg reference, PTAT, into one leaf_pfet_long diode as in the admittance bench
Byref vbp 0 I = iyneg * (temper + 273.15) / 300.15
XMyref vbp vbp vdd vdd leaf_pfet_long

* constant-gm current: beta multiplier with one leaf_rload segment and an
* ideal mirror. The mirror passes positive current only, since the kit's
* junctions otherwise give a second solution with both devices reversed.
XMbeta_a nba nba 0 0 leaf_nfet_long
XMbeta_b1 nbd nba nbs 0 leaf_nfet_long
XMbeta_b2 nbd nba nbs 0 leaf_nfet_long
XMbeta_b3 nbd nba nbs 0 leaf_nfet_long
XMbeta_b4 nbd nba nbs 0 leaf_nfet_long
XRbeta nbs 0 0 leaf_rload
Ebeta nbdx 0 nba 0 1
Vbeta nbdx nbd 0
Bbeta 0 nba I = max(i(vbeta), 0)
Ibeta_start 0 nba 100n

* M3 gate: a diode-connected replica unit carrying k3 times the beta current.
* Its Vds is its Vgs, near 0.9 V, where M3 sits at the tail voltage, so k3
* carries the difference that channel-length modulation makes at tt.
F3 0 d3 Vbeta {k3}
V3 d3 g3 0
XM3rep g3 g3 0 0 leaf_nfet

* LO common mode: a diode-connected replica switch unit at the current of one
* switch unit at the crossing, its source held at the tail target. That
* current is half of what an M3 unit carries with its drain at the tail
* target, a second replica, less the Yneg share, over the switch units.
Vtail vt 0 {vtail}
Vm3r vt m3r 0
XM3cur m3r g3 0 0 leaf_nfet
Blo vdd locm I = max(n3 * i(vm3r) - m5 * iyneg * (temper + 273.15) / 300.15, 0) / (2 * nsw)
XMlorep locm locm vt 0 leaf_nfet
