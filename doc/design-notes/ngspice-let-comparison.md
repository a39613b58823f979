# Comparisons inside ngspice `let` wrote files

**What failed.** `let x = a > b` in a control block wrote files named after its operands, and
the deserialiser check compared garbage.

**Cause.** ngspice reads `<` and `>` in a control line as redirection.

**Fix.** Every control block uses `gt`, `lt` and `eq`.
