* Study element of benches/im3_study.tcl: an ideal linear Y_neg between the tails
* Bench-only, and no block includes it. g_dm and c_dm are Y_dm as
* benches/admittance.sp reads it, a tail's current over the difference of the
* tails, so the element between ta and tb is Y_dm itself and each tail sees
* twice that under a balanced drive, as (6) has it.
.subckt im3_study_yneg_ideal ta tb params: g_dm=0 c_dm=0 f_pole=0
* conductance
Gneg ta tb ta tb {g_dm}
* A negative capacitor is built as a copy of the tail difference across a
* positive one, whose current is fed back reversed, so ngspice never
* integrates a negative C. With f_pole above zero a series resistor rolls
* the capacitor off there. A negative C past the tails' own at the LO
* crossing makes them unstable within picoseconds, and the roll-off keeps
* the element from acting at the frequencies where that happens.
Ecopy copy 0 ta tb 1
Vsense copy sense 0
Rsense sense plate {f_pole > 0 ? 1 / (6.283185307179586 * f_pole * max(abs(c_dm), 1e-21)) : 1e-6}
Csense plate 0 {max(abs(c_dm), 1e-21)}
Fneg ta tb Vsense {sgn(c_dm)}
.ends im3_study_yneg_ideal
