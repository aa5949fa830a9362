* known, unequal admittances in place of norma_yneg: 1 mS and 50 fF between
* the tails; 20 fF and, at AC only, 0.2 mS from ta to ground; 40 fF and 0.4 mS
* from tb; 0.25 mA pushed into ta and 0.35 mA into tb
.subckt norma_yneg ta tb vdd vss vbp vg4 en
Rab ta tb 1k
Cab ta tb 50f
Ca ta vss 20f
Cb tb vss 40f
Ra ta na 5k
Cda na vss 1u
Rb tb nb 2.5k
Cdb nb vss 1u
Ia vdd ta 0.25m
Ib vdd tb 0.35m
.ends norma_yneg
