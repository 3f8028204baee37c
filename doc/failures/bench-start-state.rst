Start state of the closed-loop benches
======================================

The first regulation runs at typical (schematic) gave a mean valley of 2.87 V and
2.85 V, and the pump ran in only two or three of every ten cycles while the output
sat 300 mV low. TAP stood at 0.777 V with the output at 2.97 V, 180 mV above its
share of the output, and took some 400 ns to relax.

The supplies were ramped from zero over 10 ns. While the supply was low every
transmission gate of the tap selector conducted, and when it rose the gates of
the unselected PMOS pass devices kicked charge into the taps. The speed-up
capacitors held that charge with a time constant of about 400 ns, so the
comparator saw a tap far above its settled level.

The harness now starts the supplies at full level, so the operating point holds
the settled taps. At slow_cold that operating point failed in gmin and source
stepping. A 1 TOhm shunt from every node (rshunt=1e12 in the spice options,
3 pA at 3 V against the divider's 4 uA) lets it converge.

Time step in the trim check
---------------------------

The trim bench's check run at fast_hot, sample 1 (schematic), stopped at 1.0 us
with "timestep too small" and no recorded cause, while sample 2 ran. The same
deck ran through with gmin and abstol at 1e-11 in place of the default 1e-12,
and gave post-trim errors of -4.8 mV (no load) and -29.4 mV (40 uA). Both
options are set for every bench in the spice options.
