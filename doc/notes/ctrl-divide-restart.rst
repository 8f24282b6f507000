=====================================
sbpll_ctrl: DIV written during search
=====================================

1. Failure
==========

enable resets to 1, so the search starts 8 reference cycles after reset.
A DIV write after that took effect on the divider at once but left the
search running, so the steps before the write had counted at the old
ratio. With the model's nominal fit, DIV = 16 written in step 2 or step 3
of a search at N = 28 kept band 3 instead of band 0, and a write in steps 0
and 1 ran the search on for only 68 and 48 more cycles (cases
divide_write_search_step0 to step3 of the logic bench, on a scratch copy
of the controller of commit 7f1691c, model figures). The old bench wrote
DIV at the third cycle after reset, inside the bias wait, so it never saw
this.

2. Fix
======

An accepted DIV write outside RESET restarts the sequence like
CTRL.restart, so a search never runs on the old ratio. A write in RESET
needs no restart, because the search has not started. A refused write
changes nothing. After the fix the search runs 80 whole cycles after each
write and keeps band 0, the band of an undisturbed search at N = 16, and
the loop locks with cal_fail clear. The restart is not a loss of lock, so
lock_lost stays clear, and the case that lowers arm on a loss of lock now
loses lock by a 13% step of the oscillator's frequency in place of a DIV
write.
