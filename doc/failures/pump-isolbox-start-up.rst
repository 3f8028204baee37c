Isolation box stopping the start-up transient
=============================================

The pump bench stopped at fast_hot 26 ns into the no-load start-up ("timestep
too small", trouble with node ck2), and at slow_cold 121 ns into it, so the
start-up figures (voc_v, stress_v) were missing.

At start-up the output and the upper pump nodes begin below their
neighbours, so the junctions of the kit's isolbox between each lifted p-well
and its n-well are forward-biased. Scratch copies of the fast_hot deck ran
past that point once the isolbox on CK2 and the one on VOUT were both
removed, and stopped when either one was kept.

The pump keeps the isolated pull-downs with their p-wells on their sources,
and stands in for each box with its junction capacitance. The forward
conduction of the box during start-up is not simulated.
