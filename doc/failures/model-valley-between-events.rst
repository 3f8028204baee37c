Model output between clock events
=================================

The first closed-loop runs of the model trim read the valley from VOUT as the
bench saw it at each clock edge. On one instance at fast_hot and 40 uA the
valley furthest from 3.000 V read +10.1 mV, where the true lowest point gave
-12.3 mV, and the loaded valleys at typical and slow_cold read 7 mV high.

The model updates VOUT only on an event (a clock edge, TEST or vforce). At the
falling edge it drains the output and adds the pump charge in one step, so the
lowest point before a transfer never appears on the port, and between edges
the port holds the level of the last edge.

The bench now moves the probe level on vforce by 1 uV 2 ps before every clock
edge. In normal mode vforce has no other effect, so the model brings VOUT up
to date, and the row written 1 ps before the edge holds the true lowest point.
A model that drives VOUT between events would not need this.
