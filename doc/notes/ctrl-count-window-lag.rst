======================================
sbpll_ctrl: count window after release
======================================

1. Failure
==========

Every relock case of the logic bench searched again at the edge where lock
rose. At N = 22 with the reference stopped at point 8 of the count window,
lock rose 0.76 us after the reference returned, and the 16-cycle count that
closed on the same edge held 14 divider edges, so the loss rule fired and a
band search started (logic bench, cases relock_n22_window*, model with the
stand-in parameters built from the architecture's tt figures).

The divider-edge count reaches the reference domain through a two-stage
synchroniser, so each cycle's count arrives two cycles late. The window
restarted on the release edge and took the counts of the two cycles before
it, in which div_rst held the divider, and it therefore closed on 14 edges
instead of 16.

2. Fix
======

On a release the count window now skips the two late counts before it
starts, so it counts exactly the 16 cycles from the release edge. All nine
relock cases then relocked in 0.72 to 0.80 us with the band unchanged and
no search state entered (same bench and parameters).

3. Note on the bench
====================

The same two-cycle synchroniser holds the register port in reset for two
reference edges after rst_n rises. The cocotb bench first wrote DIV on the
first edge, the write was lost, and every cold start ran at N = 28. The
bench now waits two reference cycles after reset before its first access.
