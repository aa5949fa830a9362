* known admittance in place of norma_yneg: 1 mS and 50 fF between the tails,
* 20 fF from ta and 40 fF from tb to ground, 0.25 mA pushed into each tail
.param vdd = 1.8
.subckt norma_yneg ta tb vdd vss vbp vg4 en
Rab ta tb 1k
Cab ta tb 50f
Ca ta vss 20f
Cb tb vss 40f
Ia vdd ta 0.25m
Ib vdd tb 0.25m
.ends norma_yneg
