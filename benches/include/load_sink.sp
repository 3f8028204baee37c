* Cascoded load sink

* The current set into REF flows into OUT. The cascodes hold the lower pair at
* equal drain voltages, so the sink draws its setting within 0.1 % from about
* 1.5 V up, and it still collapses near 0 V as a real load does. REF sits about
* two gate-source voltages up (1.6 to 2.2 V), which an ideal bench source feeds.
.subckt load_sink OUT REF VSS
XREFCASCODE REF REF REFBOTTOM VSS sg13_hv_nmos w=20u l=1u
XREFBOTTOM REFBOTTOM REFBOTTOM VSS VSS sg13_hv_nmos w=20u l=4u ; 80 um2 each, so mismatch moves the current by a few tenths of a percent
XOUTCASCODE OUT REF OUTBOTTOM VSS sg13_hv_nmos w=20u l=1u
XOUTBOTTOM OUTBOTTOM REFBOTTOM VSS VSS sg13_hv_nmos w=20u l=4u
.ends load_sink
