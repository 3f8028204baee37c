Comparisons in the controller testbench
=======================================

The first ``signoff sim`` run of the controller bench at typical was voided
with "ambiguous output redirect", and a stray file named ``half)`` appeared in
the run folder.

In an ngspice ``.control`` block the characters ``>``, ``<`` and ``|`` on a
``let`` or ``if`` line are taken as shell-style redirects and pipes before the
expression is read, so ``(s0 > half)`` wrote output to a file.

The bench uses the word operators ``gt``, ``lt``, ``ne`` and ``or`` instead.
