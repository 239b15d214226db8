Ditlok dump buffer, loop gain with its real load
* ---------------------------------------------------------------------------
* cpbuf.sp -- dump buffer phase margin with the filter on its output
* ---------------------------------------------------------------------------

* ---- Filter, open, on the pump and on its closed-loop copy ----------------

xlf      out      vcal     trk      cal      calb     vdd      0        ditlok_lf
xlfc     outc     vcal     trkc     cal      calb     vdd      0        ditlok_lf

.include benches/vco_receivers.inc
.include benches/cpbuf_loop.inc
.end
