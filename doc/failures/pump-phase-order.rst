Dead time at the end of the transfer phase
==========================================

With non-overlapping phases (CK1 falling 0.3 ns before CK2 rises) the
slow_cold deck gave a reverse charge of 29 % of the forward charge from VOUT,
against 8.5 % with CK2 rising 0.3 ns before CK1 falls.

During the gap both clocks are low. The output inverter's pull-down then
sees N3 minus N2 of about VDD and holds the output CTM on while the top node
has already fallen below VOUT. With CK2 rising first, the bootstrapped rail
lifts the CTM gate before the top node falls.

The driver makes CK2 lead CK1 at both edges. The gap before the transfer
keeps CTM1 and CTM3 off when CK1 rises, and the overlap at its end turns the
output CTM off first. The inner stages lose a little charge backwards during
that overlap, which the output current figures include.
