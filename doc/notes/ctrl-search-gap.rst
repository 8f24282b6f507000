=======================================
sbpll_ctrl: reference gap in the search
=======================================

1. Failure
==========

The divider-edge counter in the fb_clk domain runs on while the reference
is missing, and the reference domain, which is stopped, sees the whole gap
as one count on its first cycle after the reference returns, taken modulo
32. That count was added to the search step under way. With the model's
nominal fit and a 5 us gap in the middle of a step, the search kept band 1
instead of band 0 at N = 16 (gap at step 3), band 0 instead of band 1 at
N = 22 (step 2), and band 2 instead of band 3 at N = 28 (steps 1 and 2). A
clean fb 10% below the reference, which keeps every trial bit and ends in
band 7, ended in band 5 after a gap of 12 cycles and after one of 145.
Those are the cases search_dropout_n*_step*, search_gap_short and
search_gap_wraps_low of the logic bench, run on the controller before the
fix (logic bench on a scratch copy of the controller of commit 7f1691c,
model figures).

2. Fix
======

A step is restarted, with its trial band kept, when either of two signs
of a gap is seen:

- a reference cycle whose count exceeds 4 edges, more than the fastest fb
  can give (band 7's top at ff over N = 16 is 3.4 edges a cycle);
- a stall flag of the fb_clk domain, set after 16 fb edges in which a 3-bit
  Gray tick of the reference domain did not change, and brought back
  through the flag synchroniser. It catches a gap whose count wraps to 4
  or fewer.

With a live reference neither trips, because the tick changes between any
two fb edges less than 8 reference cycles apart and the slowest fb is one
edge in about 3 cycles. The search takes exactly 80 cycles with a clean fb
at 83.9 MHz and at 7 MHz and in every cold start of the logic bench, on
the nominal fit and on the model bench's fits at tt, ss and ff.

After the fix, every gap case keeps the band of the undisturbed search and
then locks with cal_fail clear. The search then takes 94 to 96 reference
cycles in all, because a step that the gap spoils starts again. Each sign
was also removed alone in a scratch copy, and the case aimed at it failed
(search_gap_wraps_low without the stall flag, search_gap_short without the
count limit), so each case covers its own path.

The stall flag stays set while the divider is held, so a restart right
after holdover (in HOLD, or early in RELOCK) repeats its first step once,
which costs 2 cycles in the restart cases.
