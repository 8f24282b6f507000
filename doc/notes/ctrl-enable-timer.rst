=================================
sbpll_ctrl: restart after disable
=================================

1. Failure
==========

With CTRL.enable cleared, the sequencer stayed in its reset state, but its
cycle timer kept counting. When enable was set again the timer was already
past the 8-cycle bias wait, so the search started only after the 9-bit timer
had wrapped, up to 512 cycles later. This was found by reading the code and
confirmed by the register case of the logic bench, which saw no search
within 12 cycles of setting enable again (stand-in model parameters).

2. Fix
======

The timer is held at zero while enable is low, so the bias wait restarts
from the edge that sets enable. The same case then found the search within
12 cycles.
