CK2 lead too short
==================

The first skip_driver bench run at typical gave a lead of CK2 over CK1 of
only 0.055 ns (0.087 ns at slow_cold), against the 0.15 ns to 0.3 ns at which
the pump's reverse charge had been lowest.

The CK1 path differed from the CK2 path by a single buffer stage, which is
about 50 ps at typical.

The buffer in the CK1 path is now a kit delay cell (sg13g2_dlygate4sd2_1),
which gave a lead of 0.216 ns at typical with a delay from CLK falling to CK1
rising of 0.49 ns.
