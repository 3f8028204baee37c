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

Retry with a tighter tolerance
------------------------------

A scratch copy of the pump with the sizes of "Open-circuit output short of
3.9 V at slow_cold" had the kit's isolbox restored (6 um square, p-well on the
pull-down's source, n-well on N2, N3 and VB, substrate on VSS) and ran the pump
bench alone with method=gear and reltol=1e-4. It ran through at typical and
slow_cold, with voc_v of 4.343 V and 3.918 V and stress_v of 2.590 V and
2.248 V (schematic, runs in build/work/pump/isolbox). At fast_hot both start-up
transients stopped at 31.46 ns with "Timestep too small; time = 3.14622e-08,
timestep = 6.25e-23: trouble with node "xpump.n1"". That is the first rising
edge of CK2. N1 then sits 0.5 V above N3 and N2 jumps 0.75 V above VB, so the
boxes of the CTM3 and output pull-downs are forward-biased. The held runs of
the same deck ran through (rout_kohm 12.37, iout3_ua 169.6), so only the
start-up figures are missing. The pump keeps the junction capacitors.
