vlnggen output name with SystemVerilog sources
==============================================

The first build of the d_cosim library ran ``vlnggen`` on
``logic/trim_controller.sv`` and ``logic/trim_controller_cosim.sv``. Verilator
and g++ finished without error and ngspice exited 0, but no
``trim_controller_cosim.so`` appeared in ``build/logic``. The library had been
written as a hidden file named ``.so``.

The script takes the output name from the first argument that ends in ``.v``.
With only ``.sv`` arguments it keeps an empty name, so the object folder
became ``_obj_dir`` and the library ``.so``.

The Makefile now links the wrapper into ``build/logic`` as
``trim_controller_cosim.v`` and passes that link first, which gives
``trim_controller_cosim.so``. Because ngspice exits 0 even when the script
stops early, the rule ends with a test that the library exists.
