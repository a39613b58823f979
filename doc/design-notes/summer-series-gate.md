# Series gate on d had a dead zone

**What failed.** The summer's input time constant was 69 to 81 ps.

**Cause.** Regular-threshold devices passing 0.9 to 1.0 V are nearly off in both polarities.

**Fix.** lvt transmission gate. The series gate now costs 26 ps (tt) to 35 ps (ss) instead of
the planned 10 ps. Making it wider did not help, because its junction capacitance grows too.
