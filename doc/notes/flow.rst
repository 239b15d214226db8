Band search layout
==================

1. Flow
-------

The band search (``rtl/ditlok_bandcal.sv``) is placed and routed on
sky130hd by the stock OpenROAD flow scripts. ``flow/flow.tcl`` copies the
RTL, ``flow/config.mk`` and the SDC into a run folder (``$SIGNOFF_DIR``, or
``build/flow``), runs the flow to its final stage, and then times the final
design once for each Liberty corner in an openroad session of its own. Each
session loads that corner's Liberty alone, the final database, the flow's
extracted SPEF and the same SDC with the same derate. The script prints six
figures, and it exits non-zero without printing any of them when a flow
step fails or a report is missing or cannot be read.

The flow settings are listed below.

======================================  ==================  ==========================================
Setting                                 Value               Reason
======================================  ==================  ==========================================
``CORNERS``                             slow fast           the flow repairs both corners
``SLOW_LIB_FILES``                      ss_100C_1v60        slow Liberty of sky130_fd_sc_hd
``FAST_LIB_FILES``                      ff_n40C_1v95        fast Liberty of sky130_fd_sc_hd
``SYNTH_HDL_FRONTEND``                  slang               the RTL is SystemVerilog
``DIE_AREA``, ``CORE_AREA``             100 x 100, 80 x 80  um, the core 10 um inside the die
``PLACE_DENSITY``                       0.50
``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``  1                   keeps conb_1 clear of rule npc.2
``SKIP_CTS_REPAIR_TIMING``              1                   repair runs in ``POST_CTS_TCL`` instead
``POST_CTS_TCL``                        ``flow.tcl``        reads the SDC again once the tree is built
``HOLD_SLACK_MARGIN``                   0.10 ns
``SETUP_SLACK_MARGIN``                  0.10 ns
``NUM_CORES``                           2
``OR_SEED``                             7                   the flow's only seed
======================================  ==================  ==========================================

Timing is repaired after the clock tree, with the SDC read again and
``::clock_tree_built`` set, so that the output budgets count from the mean
clock arrival of the built tree. The flow's own final slacks, timed with
both corners in one session, agreed with the single-corner sessions within
10 ps.

2. Constraints
--------------

``flow/ditlok_bandcal.sdc`` holds two clocks, which are listed below.

=========  ==========  ==================================================
Clock      Period      Basis
=========  ==========  ==================================================
ref_clk    125 ns      8 MHz reference
vco_clk    5.0 ns      200 MHz, above code 15 at every corner with VCTRL
                       up to 1.15 V (near 110 MHz, ``doc/notes/vco.rst``)
=========  ==========  ==================================================

Both clocks carry 0.20 ns of setup and 0.05 ns of hold uncertainty. A
derate of 5% (0.95 early, 1.05 late) applies to cell and net delays alike.
The two clocks are declared asynchronous, because the REF and VCO domains
meet only at the two-flop synchronisers (gate to gate_meta and gate_sync)
and at the over flag, which REF reads half a cycle after the count window
closes. The enable's release reaches the VCO registers while the next value
of each equals its reset value, so that crossing is safe as well.

EN is an asynchronous reset. It clears the enable synchroniser and is
never sampled, so every path from it is false. It has an input delay only
so that ``check_setup`` finds every input constrained. Every output is
read by an analog block in the REF domain, and the hold switches open on
the same REF edge that releases the PFD and the divider. Each output must
therefore settle within 10 ns of the REF edge (output delay of 115 ns max
and 0 ns min, against the mean register of the built tree). Inputs are
driven by sky130_fd_sc_hd__buf_2 and each output carries 10 fF.

3. Results
----------

The figures below come from ``make flow`` (``tclsh flow/flow.tcl`` into
``build/flow``) on 2026-12-24. The same six figures came from ``signoff
sim`` running the script as a command bench of a scratch configuration.
The run took about 1.5 minutes of wall time on two cores. The flow's own KLayout
deck (its ``drc`` target, run by hand in the same folder) found no violation
in the final GDS.

=====================================  ==========  =====
Figure                                 Value       Limit
=====================================  ==========  =====
Routing violations                     0           0
Antenna violations (nets)              0           0
Setup slack, ss_100C_1v60 (ns)         2.263       >= 0
Hold slack, ss_100C_1v60 (ns)          0.603       >= 0
Setup slack, ff_n40C_1v95 (ns)         3.988       >= 0
Hold slack, ff_n40C_1v95 (ns)          0.157       >= 0
=====================================  ==========  =====

Setup includes the recovery checks of the asynchronous resets and hold
includes their removal checks. The worst setup path at both corners lies
in the VCO domain (the edge counter at 200 MHz), and the worst hold path
at ff_n40C_1v95 is a REF-domain path. Before the repair after the tree, three
endpoints had less hold slack than the 0.10 ns margin, the least (67 ps)
at the removal check of a band register's reset from the enable
synchroniser. The repair inserted one hold buffer.

The cells of the final design are listed below (``report_cell_usage`` in
the slow session of the same run).

================================  =====  ==========
Cell type                         Count  Area (um²)
================================  =====  ==========
Sequential                        26     655.6
Combinational, several inputs     73     518.0
Inverters                         6      22.5
Clock buffers                     8      157.7
Repair and port buffers           11     105.1
Tap cells                         77     96.3
Fill cells                        706    4722.0
================================  =====  ==========

The 124 logic cells and 77 tap cells take 1,555 um², 25% of the 6,400 um²
core.
