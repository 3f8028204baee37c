Measurement results read as figures
===================================

The second run of the controller bench at typical passed its checks, but
``signoff sim`` listed ``s0``, ``release``, ``donetime``, ``c0`` and the other
intermediate results as figures of the bench beside ``code_result`` and
``errors``.

Every ``meas`` in a ``.control`` block prints its result as ``name = value``,
and signoff judges each value printed under a name.

The bench now reads levels and edges with vector expressions that print
nothing. A level is the mean over the 1 ns after a time, and an edge is the
first sample above half supply after a time. Only the figures are echoed.
