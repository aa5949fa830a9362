* stand-ins with the Yneg reference set twice
.param iyneg = 12.5u
.param iyneg = 20u
Byref vbp 0 I = iyneg
