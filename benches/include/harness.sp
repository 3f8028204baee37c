* Bench harness of the whole macro

* The macro and its supplies are in supply.sp, or in the deck where it feeds
* them apart.

* clock through a kit buffer, 100 ps edges at the source
VCLK clksource 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
XCLKBUF clk clksource vdd 0 sg13g2_buf_4

* reference from 0.600 V through 10 kOhm and 1 pF
VREFSRC vrefsource 0 {vref}
RREF vrefsource vref 10k
CREF vref 0 1p

* control pins through kit buffers
XENBUF en ensource vdd 0 sg13g2_buf_1
XTESTBUF test testsource vdd 0 sg13g2_buf_1

* RST_N and TRIM reach only the controller's input bridges, so they are tied
* straight to their sources to keep 20 MOS out of every closed-loop run.
VRSTLINK rst_n rstsource 0
VTRIMLINK0 trim0 trimsource0 0
VTRIMLINK1 trim1 trimsource1 0
VTRIMLINK2 trim2 trimsource2 0
VTRIMLINK3 trim3 trimsource3 0

* load: 30 pF of cap_cmim, four 70.7 um squares (1.5 fF/um2 typical)
XCLOAD1 vout 0 cap_cmim w=70.7u l=70.7u
XCLOAD2 vout 0 cap_cmim w=70.7u l=70.7u
XCLOAD3 vout 0 cap_cmim w=70.7u l=70.7u
XCLOAD4 vout 0 cap_cmim w=70.7u l=70.7u

* load sink, a cascoded sg13_hv mirror of the current into loadref
.include load_sink.sp
VSENSE vout sinkdrain 0
XSINK sinkdrain loadref 0 load_sink

* start state
.ic v(vout)={vstart}
