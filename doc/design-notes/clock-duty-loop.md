# ckbuf duty loop: offset and slow settling

**What failed.** duty_ck came out at 49.33 % with a 14 mV offset, and later the loop settled
with a time constant of about 100 ns, leaving 3 to 5 ps of hop error.

**Cause.** A plain pfet mirror put the OTA's diode node at 0.38 V and the lvt input pair in
triode. The OTA pair and the averaging RCs were too weak for a fast loop.

**Fix.** An lvt pfet mirror (W = 1, L = 2) and a stronger OTA pair with faster bias and
averaging RCs. duty_ck is 50.07 % (tt) and hops are within 1 ps (tt) in `benches/tb_ckpath.sp`.

The loop still creeps for over 100 ns after a start from its DC point (vbp 30 mV low at 30 ns,
then back with about 50 ns), so the lane no longer lets it settle in the long deck. It starts
from the running state of `running_state()` in `benches/ckpath.py` (see
`lane-operating-point.md`).

## Figures at half input swing

`clock_figures()` in `benches/ckpath.py` runs the clock path for 200 ns with 150 mV peak to
peak per side and measures over the last 50 ns. Jitter is taken stage by stage along each path:
every stage's own noise at its output node (`.noise` at the switching point, source held at
its crossing, 10 MHz to 20 GHz) divided by the slope of that node's edges in the transient, and
the stages of a block are summed in power. For ckbuf the stages are the CML pair with the
source and bias, the AC coupling with its bias and duty loop, and the two inverters. For ckdiv
they are the latch ring and the three buffer inverters of each phase. The worst path is
reported. Every figure is schematic, from `python3 benches/ckpath.py --corner C`.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| duty of ck/ckb, worst (%) | 50.08 | 50.05 | 50.18 | 50 ± 1 |
| worst single hop error (ps) | 0.09 | 2.34 | 0.01 | ± 10 |
| ckbuf jitter (ps rms) | 0.58 | 0.77 | 0.37 | 1.4 |
| ckdiv jitter (ps rms) | 0.12 | 0.22 | 0.11 | 1.4 |
| source crossing to ck0 (ps) | 477 | 603 | 353 | |
| ckbuf / ckdiv / bias power (mW) | 0.90 / 0.83 / 0.19 | 0.80 / 0.76 / 0.18 | 1.00 / 0.90 / 0.19 | 2.5 / 1.5 / 0.2 |
| CPU (s) | 62 | 69 | 64 | about 120 |

The first inverter of the ckbuf converter dominates the jitter (0.52 ps of 0.58 ps at tt), because
it switches from the AC-coupled node with the slowest edge of the path (4.3 mV/ps).
