* Bench link from the TX die to the receiver's pad, ideal board elements outside the IP
.subckt link txdie rxpad vss
Cpad txdie vss 200f
Lbond_tx txdie line_a 1n
Xline line_a line_b vss channel
Lbond_rx line_b rxpad 1n
.ends link
