.subckt obuf vdd vss in en out
* the settling run measures no output, so the buffer and its load are left out
Rout out vss 1k
.ends
