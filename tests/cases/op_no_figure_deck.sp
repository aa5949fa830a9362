* a figure that was never computed
V1 a 0 1
R1 a 0 1k
.control
echo "@op begin tt 1.8 27 cross"
op
print i_m3_ma
echo "@op end"
.endc
.end
