* stub of norma_yneg for the enable deck: 0.5 mA from vdd to vss, 0.15 mA into
* ta and 0.25 mA into tb while en is high; 0.25 uA from vdd to vss, 1 nA into
* ta and 3 nA into tb while it is low
.subckt norma_yneg ta tb vdd vss vbp vg4 en
Bload vdd vss I = v(en) > 0.9 ? 500u : 0.25u
Ba vdd ta I = v(en) > 0.9 ? 150u : 1n
Bb vdd tb I = v(en) > 0.9 ? 250u : 3n
.ends norma_yneg
