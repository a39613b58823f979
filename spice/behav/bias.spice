* bias, behavioural view
.subckt bias nbias vdd vss
R1 vdd nbias 30k
R2 nbias vss 10k
.ends bias
