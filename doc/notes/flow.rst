==============================================
sbpll_ctrl: stock OpenROAD flow and its timing
==============================================

1. Design
=========

The controller is taken from ``rtl/sbpll_ctrl.sv`` to a routed layout by the
stock OpenROAD flow for sky130hd (``flow/config.mk``), with Yosys reading the
RTL through its built-in slang front end. ``python3 -m sbpll.flow`` (``make
flow``, bench ``flow``) empties ``build/flow``, runs the whole flow there and
then times the routed database at each corner in its own OpenROAD session.
Its violation count adds three figures: the router's DRC violations after its
last pass, the nets that the antenna check flags after the last repair, and
the markers of the stock flow's KLayout DRC deck (``make drc``, 145 rules) on
``6_final.gds``. The routed block is given in the following table.

====================  ======================================================
Item                  Value
====================  ======================================================
Die                   200 um by 200 um
Core                  180 um by 180 um, inset 10 um
Standard cells        1040 (fill and tap cells left out)
Flip-flops            177 after synthesis
Cell area             11709 um\ :sup:`2`, 37% of the core
Violations            0 (routing DRC, antenna nets and layout DRC)
====================  ======================================================

Synthesis merges the top bit of the Gray count with the top bit of the
binary count (``fb_gray[4]`` equals ``fb_count[4]``), so the crossing's bit 4
is launched from ``fb_count[4]``. The crossing is still Gray coded.

2. Clocks and constraints
=========================

The constraints are in ``flow/sbpll_ctrl.sdc``. Their clocks are given in the
following table.

=======  ==========  =========  ==============================================
Clock    Frequency   Period     Origin
=======  ==========  =========  ==============================================
ref_clk  25 MHz      40 ns      the crystal reference
fb_clk   83.9 MHz    11.92 ns   band 7's top at ff, 1342 MHz (bench ringosc,
                                ff, extracted ring), divided by 16
=======  ==========  =========  ==============================================

The divider-edge count crosses from fb_clk to ref_clk Gray coded through two
flip-flops, so the two clocks are not timed against each other. The crossing
keeps a bound instead: a maximum delay of one fb_clk period without clock
latency, so that the bits of one count reach the first stage within one
count of each other, and no hold check. rst_n is not timed into the fb_clk
domain, because div_rst holds the divider while rst_n rises.

Every other input and every output is timed against ref_clk with a delay of
a fifth of its period (8 ns), and with a least delay of 0 for hold. Inputs are
driven by a ``sky130_fd_sc_hd__buf_2`` and outputs carry 10 fF. The clocks
have 0.2 ns of setup and 0.05 ns of hold uncertainty.

3. Corners
==========

The flow repairs both corners at once (CORNERS = slow fast) with 0.1 ns of
setup and hold margin. The Liberty of each corner is given in the following
table. The kit has no 125 C Liberty, so the slow corner is taken at 100 C and
1.60 V, 0.11 V under the specification's least supply.

======  ======================================  =========  =======
Corner  Liberty                                 Supply     Temp.
======  ======================================  =========  =======
slow    ``sky130_fd_sc_hd__ss_100C_1v60.lib``   1.60 V     100 C
fast    ``sky130_fd_sc_hd__ff_n40C_1v95.lib``   1.95 V     -40 C
======  ======================================  =========  =======

Each corner is timed alone, from ``6_final.odb`` and the flow's OpenRCX
parasitics (``6_final.spef``), with the committed SDC, propagated clocks and
a 5% derate (0.95 early, 1.05 late, on cell and net delays). check_setup
reports nothing at either corner. Recovery and removal of the reset count
with setup and hold.

4. Results
==========

The slacks of the routed block are given in the following table. They come
from ``signoff sim signoff/sbpll.toml flow`` (bench ``flow``, its slow and
fast corners, routed layout with extracted parasitics). Two earlier runs of
the same flow gave the same figures.

======  ===========  ==========  =================================================
Corner  Setup (ns)   Hold (ns)   Least-slack paths
======  ===========  ==========  =================================================
slow    8.8945       0.3428      setup in the fb_clk counter, hold as removal of
                                 the released reset at ``ferr_timer``
fast    10.8677      0.1090      setup in the fb_clk counter, hold from
                                 ``reg_wdata`` into ``manual_band``
======  ===========  ==========  =================================================

The least setup slack is 8.8945 ns and the least hold slack 0.1090 ns, so the
rows flow_setup, flow_hold and flow_routing are met. The crossing's bound is
met with 10.76 ns of slack at slow. The fast hold path is the register port's
input with its least delay of 0 against a clock tree of 0.43 ns, which the
flow covers with a delay buffer (``clkdlybuf4s15_1``).

5. Run time
===========

The bench took 11 min 0 s of wall time and 13.7 CPU minutes with two
threads, on a machine whose load average was 11 to 13 on 8 cores. Pin access
(118 s) and detailed routing (327 s, clean after the fourth pass) take most
of it, and the layout DRC 41 s. The bench's limit is 40 minutes. No
failure was met in the flow. The final layout was not checked with Magic's
deck.
