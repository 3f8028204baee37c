* Macro on its own supply

* supplies, the macro on its own source for its current
* The supplies start at full level. A ramp from zero lets the tap selector's
* gates kick the taps by about 0.2 V, which the speed-up capacitors then hold
* for some 400 ns.
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}

* macro, every supply strap on VDDA
XDUT vdda vdda vdda vdda 0 clk vref en test ctrlclk decide sel0 sel1 sel2 sel3 vout chargepump
