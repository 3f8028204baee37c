Output CTM conducting backwards through the refill
==================================================

In the first pump deck at slow_cold (clock phases from pulse sources through
20 Ohm, VOUT held at 3.0 V), the pump took 11 uA net from VOUT. During the
whole refill half the output CTM carried about 140 uA backwards.

The output inverter's pull-up had its source on VOUT and its gate on the top
node, so it saw only VOUT minus the top node, about 0.5 V at slow_cold. Both
inverter devices were off and the CTM gate floated at the low level of the
transfer phase, holding the CTM on.

The pull-up now runs from a bootstrapped rail (VB). A 1 pF capacitor on CK2
lifts VB about VDD above the top node while the output CTM has to be off, and
a small PMOS refreshes it from the top node while CK1 is high. The idle
current into VOUT went to zero in the same deck.
