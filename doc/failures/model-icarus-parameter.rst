Model testbench in Icarus
=========================

The model testbench first took the name of the parameter file as a string parameter and passed it on to the model instance. Icarus 13 stopped at elaboration with "Unable to bind variable" for that parameter, with or without a -P override, and a three-line case showed that a string parameter passed on to an instance fails in the same way. The same override with a string literal works, so the file name now comes in as the macro MODEL_FIGURES at compile time, and the wave file name as a plusarg.

The first agreement run then failed because the model's record ended at 1399.75 ns, short of the 1.4 us window, since the testbench wrote its last sample before the stop time. The testbench now writes samples up to the stop time, and the bench stops the model at 1401 ns. The window mean refuses a window outside its record, so a short record can never pass as a figure.
