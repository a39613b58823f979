# Sizing tables: three traps

**m on a wrapper subcircuit.** An inverter subcircuit of kit devices called with `m=4`
simulated as m = 1 in one deck and multiplied in another. Multiples are therefore put on the
kit device lines themselves (a size parameter passed down as `m={size}`).

**fT from [cgg] alone.** The device's `[cgg]` output leaves out the overlap capacitances, and
fT read 1.6 times too high at L = 0.15 um. The tables add cgso, cgdo and cgbo back, which
agrees with an AC measurement of the gate current within 2.4 %.

**pfet gm/ID is not monotonic.** Below threshold the pfet's gm/ID dips and plateaus, so a
lookup from the weak-inversion peak found the wrong crossing. Lookups take the highest VGS
that still reaches the target.
