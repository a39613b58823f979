# word8's hold budget at the logic

**What failed.** The logic's constraint let `word8` change no earlier than 0.3 ns after the
mean clock arrival at the logic's registers. The routed logic of commit 27b60f5 has that
arrival 0.200 ns after the `clk_word` port at the fast corner, so the budget placed the earliest
word change 0.50 ns after the port. The lane runs of commit 0b3d3ce
(`signoff sim signoff/dq.toml lane --corner tt,ss,ff`, extracted DFE unit, other blocks
schematic) saw the word ports change 0.279 ns after the port's rising edge at ff, 0.377 ns at
tt and 0.519 ns at ss. The budget was 0.22 ns optimistic at ff, and even without the clock
tree the lane's `word_hold_margin` row came out at -0.021 ns there. No word was lost, because
the flow's hold repair had put a delay cell on every `word8` input, but a routed result that
met the budget by less than 0.22 ns would have passed with a real hold violation.

**Cause.** `word8` and the logic's clock both leave the deserialiser on the same `clk_word`
edge. The word register runs two inverters after `clk_word`, and at ff those inverters, the
flops and the word drivers are fast. The budget was counted from the registers' clock, a clock
tree after the edge that launches both. No bench timed the word ports against `clk_word`: the
deserialiser bench ran outside sign-off, the flow timed `word8` against the budget alone, and
the lane reads each word half a word after its capture edge.

**Fix.** `flow/constraint.sdc` counts `word8` from the `clk_word` port, with a minimum of
0.2 ns and a maximum of 2.0 ns. The deserialiser is unchanged, so its lane figures are those
above, 0.079 ns inside the minimum at ff. The lane prints the earliest and latest word change
after the port's edge and the margins to the budget that it reads from the constraint, and
`signoff/dq.toml` holds both margins at zero or more at every corner.

The flow was run again on the new constraint (`python3 flow/run.py --dir build/flow-B` on the
constraint of commit 71c0bdd, 4 threads). It placed 7,783 cells. The worst hold
slack from `word8` at the fast corner is 0.454 ns, with a `dlygate4sd3_1` on each word input,
and the worst setup slack from `word8` at the slow corner 1.158 ns. The whole logic has
0.325 ns of setup slack and 0.094 ns of hold slack, against 0.330 and 0.091 ns in the CI run
of commit abbdbbb.
