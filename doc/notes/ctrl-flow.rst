Test controller through OpenROAD
================================

Design
------

fd_test_ctrl is the production-test sequencer of field-doubler, clocked by the tester's 20 ns test clock.
Synthesis in sg13g2_stdcell gives 52 registers and about 210 other cells, 4460 um2 before timing repair.
It goes through the kit's stock OpenROAD-flow-scripts to a routed, filled layout with `bash flow/ctrl/run_flow.sh`.
The run works in build/ctrl_flow and prints the worst setup slack, the worst hold slack and the detailed-route violations, which the ctrl_flow bench hands to sign-off.

The figures come from the project's own step on the final database.
It loads the slow and fast Liberty, reads the project's SDC with its derate, and extracts the routing with the platform's OpenRCX rules.
Its slacks agree with the flow's own final report.

Constraints
-----------

The tester launches sen, sdi and rst_n on the test clock and samples the outputs on it.
The input delays are 5 ns at most and 1 ns at least, and the output delays 5 ns and 0 ns.
Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.
The 5% derate (early 0.95, late 1.05) is set in the SDC, because the flow writes it into the SDC of every stage and keeps it in force through repair and the final report.
Removing it raised the setup slack by 0.10 ns and the hold slack by 0.016 ns.

Settings that mattered
----------------------

=====================  ==============================================  =============================================================
Setting                Value                                           Reason
=====================  ==============================================  =============================================================
CORNERS                slow (1.08 V, 125 C) and fast (1.32 V, -40 C)   repair sees setup and hold together
DIE_AREA, CORE_AREA    141.12 by 147.42 um, core 100.8 by 102.06 um    the power ring needs a 100 um core, 20 um in
HOLD_SLACK_MARGIN      0.1 ns                                          room for sign-off's own extraction
CTS_CLUSTER_SIZE       8                                               Liberty fanout limit of 8 on the clock nets
CTS_BUF_DISTANCE       100 um                                          the same limit at the root of the tree
MAKE_TRACKS            0.48 um in x, 0.42 um in y on Metal1 to Metal5  the platform's tracks miss the cell pins
FASTROUTE_TCL          layer adjustment 0.3 on Metal2 to Metal5
FILL_CELLS             sg13g2_fill_1 to sg13g2_fill_8                  decap cells are not clean after routing
TMPDIR                 /tmp                                            Yosys's abc hangs on a long path
=====================  ==============================================  =============================================================

The core must start on a multiple of the 3.78 um row height, or the floorplan moves it up by a row and the core falls short of 100 um.
The tracks had the largest effect on run time.
On the same floorplan with the platform's own tracks, pin access took 164 s and detailed routing 300 s, against 17 s and 80 s with ours.

Results
-------

=======================================  =========================
Figure                                   Value
=======================================  =========================
setup_slack_ns, worst of both corners    13.1523
hold_slack_ns, worst of both corners     0.1215
route_violations                         0
standard cells after repair              291
core utilization                         46%
flow run time                            164 to 247 s
whole bench, direct or `signoff sim`     2 min 49 s to 4 min 10 s
=======================================  =========================

The worst setup path runs from sen into the shift register at the slow corner.
The worst hold path is in the shift register itself (shift[9] to shift[10]) at the fast corner, held at the margin by hold buffers.
The detailed router ended its first pass with 60 violations and cleared them in three more.
The machine was shared with other jobs, and the run time followed their load.
About a third of the run is the detailed router (55 to 85 s), and much of the rest is the start-up of make and OpenROAD for each of the 19 steps.
Two runs of the same configuration gave identical databases.

Synthesis merges bias_off and rd_if into one register, because the RTL sets both from the same condition.
rd_if is then driven from the bias_off register through a buffer.
The platform's LVS target does not run as installed, so the flow stops at the final report and the GDS.
