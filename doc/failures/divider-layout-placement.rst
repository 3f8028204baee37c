Divider layout kept one resistor unit
=====================================

The first extraction of the drawn divider found 16 rppd against 17 merged ones in the schematic. Of the 58 unit placements (45 top, 11 bottom and two dummies) only the first was in the GDS, and LVS reported T0, T15 and VSS each short of one resistor end.

Magic's getcell leaves the new cell use selected. The layout script then ran load and edit before the next placement, and edit with a use selected makes that use the edit cell, so every later getcell of the same unit failed with "The edit cell is already a descendant". The 15 tap segments are separate cells and were not affected.

The placement step now clears the selection before edit and after getcell. DRC is clean and LVS matches.
