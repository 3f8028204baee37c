Operating point at slow_cold
============================

The first slow_cold runs of both the skip_driver and the pump benches stopped
at the operating point with "timestep too small" and printed no figures,
while the same skip_driver bench ran at typical.

The operating point had to resolve the latches and the floating pump nodes at
full supply and -40 C.

Both benches now ramp their supplies from zero over 10 ns, so the operating
point is all zero and the circuit settles in the transient.
