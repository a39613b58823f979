# Blocks bench rerun whole for each circuit fault

**What failed.** CI took about 200 CPU-minutes against 180. signoff reruns a fault's bench at
every corner after the main run, and both circuit faults were aimed at rows of the blocks bench
(`crossed_selects` at `w_step_min`, `summer_load` at `train_timeouts`), so each fault reran all
of it, 7 to 8 CPU-minutes a corner, three times. The bench itself cost 7.2, 7.1 and 7.8
CPU-minutes at tt, ss and ff against about 5 planned, before its pulse deck clocked the
samplers (`blocks-pulse-clocked.md`), which costs more again.

**Cause.** One bench measured everything, and the weight mux's fault needs only the weight
tables.

**Fix.** The measurements are now one module each, and `benches/rx.py` runs two benches from
them. A fault in the weight mux reruns the short one.

| bench | command | what it runs | rows | CPU a corner, tt / ss / ff |
|---|---|---|---|---|
| `blocks` | `rx.py blocks` | arrival and clocked pulse decks, summer and sampler noise, ladder lines and thresholds, trim, clock path, three loop decks, the model and the training | the locked `blocks.*` rows | 6.7 to 8.6 / 5.4 to 7.5 / 7.2 to 9.0 min |
| `weights` | `rx.py weights` | ladder lines at the 16 weight codes, then the threshold sweeps on them | `weights_zero`, `weights_full`, `weights_step_min`, `weights_step_max` in `signoff/dq.toml`, the weight limits again | 24 to 36 / 30 / 63 s |

| fault | row | bench rerun at each corner |
|---|---|---|
| `crossed_selects` | `weights_step_min` (was `w_step_min`) | `weights`, about 0.4 to 1 CPU-minute |
| `summer_load` | `summer_gain_high_trim` (was `train_timeouts`) | `summer`, about 0.5 CPU-minute |
| `logic_classes` | `logic_failures` | `logic` |

With the crossed selects applied the weights bench gives `w_step_min_mv` of -8.77 mV and
`w_full_mv` of -131.6 mV at tt, so `weights_step_min` fails as `w_step_min` did. The blocks
bench still prints every weight figure, since the model needs the tables.

## Why `blocks` stays whole

The locked rows name their figures `blocks.*` (the weights, `trim_range_mv`, `loop_ps`,
`train_w_error_codes`, `train_timeouts` and `asym_margin_gain_pct`), so a bench named `blocks`
must print all of them. The model's rows need the slice of the same run, which holds the pulse
responses, the summer's gain and lag, the weight tables, the trim's step and trip, the line's
time constant and the clock path's jitter, and benches share no results. The `summer_load`
fault first had to move a model row and reran `blocks`. It is now aimed at the short `summer`
bench, whose gain with the trim at its ends falls to 1.33 at ss with the mistyped load (1.52 at
tt, a copy with the patch applied and `signoff sim signoff/dq.toml summer`). Trim and loop benches of their own would
only add their CPU, because no fault or row of `signoff/dq.toml` asks for them alone, and the
loop on the drawn unit with resistance is already `signoff/dfe_unit.toml`'s bench.

## Steps and their CPU

Each step runs in a process of its own on one of two workers (`benches/steps.py`), so the bench
prints the CPU of each step (`cpu_<step>_s`, the step's own process and its ngspice runs)
beside `cpu_s`, the bench's own CPU and its children's. A step's process costs about 0.5
CPU-seconds to start. These are whole runs of `signoff sim signoff/dq.toml blocks --corner C`
on the extracted unit, the old bench (commit afb97d9, which first printed the steps) and the
new one back to back on the shared machine, its load between 6 and 10:

| step (CPU-s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pulse | 100 | 134 | 104 | 113 | 117 | 142 |
| summer and sampler noise | 11 | 12 | 8 | 11 | 14 | 12 |
| ladder and weights | 38 | 31 | 45 | 37 | 71 | 61 |
| trim | 80 | 50 | 73 | 49 | 105 | 57 |
| clock | 79 | 54 | 65 | 46 | 81 | 50 |
| loop (unchanged) | 60 | 49 | 49 | 67 | 68 | 50 |
| model and training (unchanged) | 65 | 69 | 53 | 62 | 71 | 55 |
| bench (`cpu_s`) | 434 | 399 | 398 | 386 | 527 | 429 |

The two unchanged steps moved by up to 37 % between runs, so the machine's share decides the
totals more than the changes do. A second pair at tt gave 526 and 517 s, and over every whole
run on this machine the old bench took 434 to 526 s at tt, 398 to 495 s at ss and 463 to 527 s
at ff, the new one 399 to 517, 322 to 451 and 429 to 541 s. The deck pairs below
were therefore run side by side, one ngspice each, at tt unless named:

| change | CPU-s before, after | figures |
|---|---|---|
| pulse deck, trapezoidal steps of up to 20 ps and bypass against gear with 10 ps, unclocked | 115, 56 | responses within 0.8 mV, eyes within 0.1 mV |
| the same, clocked | 236, 142 | both within 2 mV of 6.25 ps steps, sub-eyes 1.7 and 2.0 mV off |
| clock path's running state for the pulse deck, trapezoidal against gear | 22, 18 | duty loop's bias within 0.6 mV, ck0 within 1.6 ps |
| ladder deck, KLU and 400 Newton iterations before gmin stepping | 37, 32 (ff 30, 28) | lines and line time constant unchanged |
| threshold sweeps, KLU | 8.7, 5.4 | thresholds unchanged |
| trim ramp and toggle decks, device bypass | 36 and 38, 28 and 28 | every decision unchanged at tt, ss and ff |
| trim static deck, the timed codes alone at 2 mV steps | 18, 6 | window centres moved by 2 uV |
| clock deck, 12.5 ps maximum step against 6.25 ps (runs apart) | 55, 32 | duty +0.002 %, hop error +0.01 ps, jitter -0.6 % |
| numpy's BLAS on one thread in every step's process | 0.56, 0.31 a start | none |

Clocking the samplers doubled the pulse deck on the old options (115 to 236 s), and the new
options took it to 142 s, 27 s above the old unclocked deck, before its running state (18 s)
and arrival deck (1 s). The trim, clock, ladder and threshold changes took 50 to 90 s off, so
the bench ended 3 to 19 % below where it began. Against the old bench at each corner the trim, loop and weight figures are the same,
the clock figures moved as in the table, and the pulse and model figures moved as
`blocks-pulse-clocked.md` gives them.

Tried and left out: gear with a tighter truncation tolerance (trtol 1) and 20 ps steps, three
times the CPU from rejected steps; trapezoidal steps of 25 and 30 ps on the pulse deck, the
sub-eyes 2.4 and 2.7 mV off; vntol 100 uV with abstol 1 nA, or reltol 2e-3, on the pulse deck,
no fewer iterations; device bypass in the clock deck, jitter 15 % off; KLU in the clock deck,
which broke its `.noise`; 400 Newton iterations in the threshold sweeps, 60 % slower at ff.

## Still over

The blocks bench stays above 5 CPU-minutes at every corner, best 5.4 minutes at ss (322 s in a
quieter run). Its two largest steps other than the pulse deck are the model's training
(`tb/train.py`, 50 to 70 s) and the three loop decks (`benches/loop.py`, 45 to 70 s), and the
clocked pulse deck alone is now 110 to 180 s. What CI saves is the faults: the crossed selects
rerun about 2 CPU-minutes in place of about 22, so the main run's blocks and weights benches and
both circuit faults come to about 43 CPU-minutes against 66.

The lane bench calls the same steps without the loop decks and the model. It can hand its own
running state the pulse deck's clock state (`blocks.measure(..., clock={})`, then
`ckpath.running_state(..., clock=that)`), which saves its second run of the clock path.
