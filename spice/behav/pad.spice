* pad, behavioural view
.subckt pad pad vddq vss
C1 pad vss 250f
.ends pad
