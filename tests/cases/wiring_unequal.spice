* norma_yneg with unequal wiring, for the lumping tests
.subckt norma_yneg ta tb vdd vss vbp vg4 en
* ta: pin to M4 drain through a mid piece, Cc plate on a piece of its own
R1 ta ta__m 8
R2 ta__m ta__d 12
R3 ta ta__c 5
R4 ta__c ta__d 40
* tb: Cc plate on the pin
R5 tb tb__d 12
* ga: Rg on a mid piece
R6 ga__c ga__m 30
R7 ga__m ga__g 60
* sa: an M5 drain on each of two mid pieces
R8 sa__c sa__p 2
R9 sa__p sa__q 3
R10 sa__q sa__s 5
* sb: M5 drain on the M4 source, and an island that no terminal reaches
R11 sb__c sb__s 8
R12 sb__x sb__y 4
* vdd: three M5 sources, two of them also joined to each other
R13 vdd vdd__1 10
R14 vdd vdd__2 20
R15 vdd vdd__3 20
R16 vdd__2 vdd__3 7
X1 ta__d ga__g sa__s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X2 sb__s gb tb__d vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X3 sa__p g5 vdd__1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X4 sa__q g5 vdd__2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X5 sb__s g5 vdd__3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X6 tb ga__c sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X7 ta__c gb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X8 sa__c sb__c sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X9 ga__m vg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
X10 gb vg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
C1 vss ta__m 5f
C2 ga__m sa__p 9f
C3 sb__c vdd 2f
C4 sb__y vss 1f
.ends norma_yneg
