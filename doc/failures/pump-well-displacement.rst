Well junction counted as reverse charge
=======================================

After the isolation boxes were replaced by their junction capacitance, the
pump bench at slow_cold gave a reverse charge of 5.43 % of the forward
charge, above the 5 % budget.

The box of the output pull-down had its n-well on VOUT and its p-well on N2,
so 25 fF coupled each swing of N2 into the output port. That displacement
current nets to zero over a cycle, but its negative half was counted with the
charge flowing back through the output CTM.

The n-well of that box now sits on VB, which is above N2 at all times. The
next slow_cold run gave a reverse charge of 1.98 % and fast_hot 1.06 %.
