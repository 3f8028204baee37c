Time step stall in a comparator decision of the trim check
===========================================================

In the CI run of commit 584d8da the trim check of fast_hot sample 3 stopped at 0.3226 us with "timestep too small" and no recorded cause, so the row post_trim_valley_error got 29 of its 30 values and the run failed. The other 29 checks ran through. The check had changed since the last passing run in two ways: the cascoded load sink and the breakpoint that halts it after the first no-load burst.

A copy of the deck with every node saved stopped at the same time. Over its last five time points DECIDE fell from 1.32 to 0.43 V, OUTN rose from 0.24 to 0.95 V and both drains of the comparator's pair fell to 0.05 V, so the stall lies in a comparator decision, about 5 ns after the end of a pump cycle. Nothing moved in the load sink. The deck ran through to 0.4 us without the breakpoint lines (still stalled, so the breakpoint is not the cause), and it ran through with reltol=1e-4, with method=trap, with gmin=1e-12, with 20 fF on each inner node of the sink, and with the earlier plain mirror. Any small change of the trajectory moves the decision off the point where the Newton iterations fail, so the stall is numerical.

The trim testbench now runs a deck that stops with the time step too small once more at reltol=1e-4, the setting that the kit's notes give for such stalls, and says so in its log. Any other ngspice failure, and a second stall, still stop the bench. A scratch run of the repeated check of fast_hot sample 3 took 140 s and gave +11.5 mV at no load and -14.9 mV at 40 uA. In the CI run of commit 2f3c523 the same check stalled again at the same point, ran once more at reltol=1e-4 and printed +11.482 and -14.916 mV, and no other trim run stalled. The regular runs keep reltol=1e-3, because a tighter setting for every run would cost far more CPU time than the CI budget has.
