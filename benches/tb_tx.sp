* POD transmitter: drive resistance at 0.7 VDDQ, VOL and edges into 60 ohm
* tx_cal.spice holds the driver calibrated for the corner (subcircuit tx_cal), written by
* benches/txcal.py, which also runs this deck and measures it.
.include header.spice
.include cells.spice
.include tx_cal.spice

Vvddqt vddq_tx 0 {vddq}

* pull-up and pull-down with dq held at 0.7 VDDQ
Xup vddq_tx dq_up vddq_tx 0 tx_cal
Vup dq_up 0 {0.7*vddq}
Xdown 0 dq_down vddq_tx 0 tx_cal
Vdown dq_down 0 {0.7*vddq}

* edges and VOL into 60 ohm, din from a VDDQ pulse with 50 ps edges through 50 ohm
Vsrc src 0 pulse(0 {vddq} 0.2n 50p 50p 1.5n 4n)
Rsrc src din 50
Xedge din dq vddq_tx 0 tx_cal
Rterm dq vddq_tx 60

.control
set num_threads=1
tran 1p 3.2n 0 4p
write tb_tx.raw v(vddq_tx) v(din) v(dq) v(dq_up) v(dq_down) i(vup) i(vdown)
.endc
.end
