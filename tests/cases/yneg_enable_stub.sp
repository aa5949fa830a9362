* stub of norma_yneg for the enable deck: 0.5 mA from vdd to vss and 0.2 mA into
* each tail while en is high, 0.25 uA from vdd to vss while it is low
.param vdd = 1.8
.subckt norma_yneg ta tb vdd vss vbp vg4 en
Bload vdd vss I = v(en) > 0.9 ? 500u : 0.25u
Ba vdd ta I = v(en) > 0.9 ? 200u : 0
Bb vdd tb I = v(en) > 0.9 ? 200u : 0
.ends norma_yneg
