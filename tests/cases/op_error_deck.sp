* deliberate error: an instance of a subcircuit that is not defined
V1 a 0 1
X1 a 0 nosuchcell
.control
echo "@op begin tt 1.8 27 cross"
op
print i_m3_ma
echo "@op end"
.endc
.end
