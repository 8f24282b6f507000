===================================
sbpll_ctrl: cal_fail on a good lock
===================================

1. Failure
==========

cal_fail was set at the end of the search when the kept band's count at
the preset lay more than 2 edges from 16. The bands tune far wider than
that, so cal_fail was set at N = 16 at tt while the loop locked, and
firmware would have reported a failed calibration on a good lock. At ff
band 0 runs near 520 MHz at the preset and still pulls in N = 16 to 18,
so no rule on the preset counts alone can decide the case.

The logic bench did not see it. A scratch copy of the controller with
cal_fail forced to 1, restart tied to 0 and lock_lost and ref_lost never
cleared passed all 24 cases of the bench of commit 7f1691c, because no
case wrote restart, cleared a sticky flag, checked cal_fail after a normal
start or read STATUS over the register port.

2. Fix
======

cal_fail is set only when the kept band does not lock within the
256-cycle acquisition. It stays set while the search runs again, and it
is cleared when lock rises, by an accepted DIV write and in RESET. The
logic bench gained the cases that such a copy fails: cal_fail clear after
cold starts at N = 16, 22 and 28 on the nominal fit and on the model
bench's fits at tt, ss and ff, CTRL.restart written in every state, each
sticky flag set and then cleared by a written one (a written zero must
not clear it), and STATUS polled over the register port through a cold
start and a dropout. The same scratch mutations of the new controller
fail 39 of the bench's 64 cases, and the controller passes all 64.
