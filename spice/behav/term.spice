* term, behavioural view
.subckt term pad vddq
R1 pad vddq 60
.ends term
