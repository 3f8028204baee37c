TEST low in the controller testbench
====================================

The first version of the controller testbench held TEST low for 12 cycles in
the middle of a search. A copy of the controller whose search ran on with TEST
low (the enable written as ``!done`` alone) passed every check, because the
search could not finish within 12 cycles and DONE stayed low.

The testbench now holds TEST low for 48 cycles from the second bit, long
enough for a search that runs on to raise DONE, which the testbench flags. A
test in tests/ applies that copy and expects failed checks.

Per-case runs
-------------

The model reads its figures from the file that its PARAMS string names, and
Icarus 13 does not elaborate a string parameter built from a generate index,
so one simulation cannot give each case's model a file of its own. The
testbench is compiled once and run once per case, in a folder of its own that
holds that case's model.params.
