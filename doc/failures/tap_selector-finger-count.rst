Extracted pass gates doubled the macro's CPU time
=================================================

The first drawing of the selector gave each pass PMOS 14 fingers of 2 um. It
passed DRC, LVS and its own row, but the regulation testbench at typical took
4 min 39 s with the extracted selector against 2 min 44 s with the schematic
(1.4 us simulated, one thread each, same working tree). The extracted netlist
holds one device for each finger, 424 MOS in place of the schematic's 200,
and 1049 coupling capacitors.

The pass PMOS is now drawn as two fingers of 14 um (w=28u ng=2 in the
schematic), which takes the extracted selector to 232 devices. The junction
area on the tap and on TAP stays about the same, because the drain strips are
shared in both drawings. The selector resistance at slow_cold is 4.21 kOhm
(extracted, analog configuration of the selector).

Replaced
--------

The pass PMOS is now one finger of 10 um with its body on T0, as described in
"Supply step kicked the taps through the selector", and later on VREF (see
"Trim search returned codes one or two steps low").
