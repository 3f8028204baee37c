Second stage starved of gate drive
==================================

With the output CTM fixed, the same slow_cold deck gave about 47 uA at 3.0 V.
N2 rose only 0.2 V during the transfer phase and ended it 0.25 V below N1.

The pull-down of the CTM2 gate had its source on VDD, so CTM2 got only N1
minus VDD (about 0.95 V) of gate drive on a thick-oxide device at -40 C.

The pull-down now returns to CK2, which is low exactly while CTM2 conducts
and high while its gate sits at N2, so the drive is about 2 x VDD and no
terminal pair exceeds 2 x VDD. N1 and N2 then settled together within the
transfer phase.
