* Hand-written extracted cell for benches/fingers.py: X1 and X2 are two fingers of one device,
* X2 drawn the other way round; X3 is a finger of another width; X4 a resistor; X5 and X6 share
* their nets but not their model.
.subckt cell a b g vdd vss
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1
+ l=0.15
X4 a b vss sky130_fd_pr__res_high_po w=1 l=3.4
X5 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X6 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35
C1 a vss 1.5f
.ends cell
