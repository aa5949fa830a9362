* norma_yneg with a small wiring network, for the lumping tests
* ta: pin, 10 ohm to n1, then 20 ohm to each M4 drain: 20 ohm in all, n1 at half
* ga: Cc plate, 100 ohm to each M4 gate: 50 ohm; sa: Cs plate, 8 ohm to each
* M4 source: 4 ohm, with the M5 drain on an M4 source piece
.subckt norma_yneg ta tb vdd vss vbp vg4 en
R1 ta ta__n1 10
R2 ta__n1 ta__d1 20
R3 ta__n1 ta__d2 20
R4 ga__c ga__g1 100
R5 ga__c ga__g2 1.0e2
R6 sa__c sa__s1 8
R7 sa__c sa__s2 8
X1 ta__d1 ga__g1 sa__s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X2 sa__s2 ga__g2 ta__d2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X3 tb gb sb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X4 sa__s1 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X5 sb g5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X6 tb ga__c sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X7 ta__n1 gb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X8 sa__c sb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X9 ga__c vg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
X10 gb vg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
C1 ta__n1 vss 4f
C2 ga__g1 tb 1e-15
C3 vdd vss 10f
.ends norma_yneg
