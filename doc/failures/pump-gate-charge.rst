Open-circuit output lost to gate charge
=======================================

With 24 um to 48 um charge-transfer devices the slow_cold deck gave 70 uA at
3.0 V but only 15 uA at 3.4 V, an open-circuit output near 3.5 V against the
3.9 V budget.

Every cycle each CTM gate swings between two pump nodes about 2 x VDD apart,
and that charge is carried down the chain and lost. With wide devices it was
comparable with the output charge.

CTM2, CTM3 and the output CTM were cut to 10 um and the gate inverters to
6 um and 1.5 um, which gave 88 uA at 3.0 V and 51 uA at 3.4 V. CTM1 stays
wide because it has only VDD of gate drive.
