# A balanced sampler at the operating point shorted V_HI to V_LO

**What failed.** `benches/unit_tb_sampler.sp` holds a copy of the sampler with its clock high
and both inputs equal at the operating point, as a lane sees when it starts from the DC
solution. At ff its StrongARM latch sat balanced at 0.78 V on both sides, both outputs went
low, both weight switches of the next mux conducted and 162 uA flowed from V_HI into V_LO
(`python3 benches/run_deck.py benches/unit_tb_sampler.sp --corner ff --cells bias wmux summer
sampler srlatch`, schematic). The lines then need 20 ns or more to recover, which is the
start-up the first lane had to wait out. At tt and ss the solver happened to find a resolved
latch.

**Cause.** A symmetric latch always has a balanced DC solution. The output buffer's first
inverter trips near 0.92 V to be fast, so a latch node resting at 0.78 V reads as a decision,
on both sides at once.

**Fix.** First attempt: an output inverter that trips below the balanced level (hvt PMOS,
lvt NMOS, trip 0.68 V). The balanced state then gave both outputs high, but the loop at ss
grew from 479 to 550 to 571 ps, so it was dropped. The mux is now interlocked instead: the
weight-high switch opens only while seln is high, through a NOR with a small inverter of seln,
and its PMOS half is driven from that NOR through one more inverter. A balanced sampler now
selects V_LO alone. At the operating point with the clock high the line current is 0.7 pA
(tt), 20 pA (ss) and 0.8 pA (ff); at ff both selects still rest low and vth sits at V_LO. The
interlock also moved the weight-high side's timing; the loop figures after it are in
dfe-loop-speed.md. The divider's own balanced state is not addressed here.
