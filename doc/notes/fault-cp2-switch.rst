================================================
fault: cp2's finger switch patch was never built
================================================

1. Failure
==========

The circuit fault ``tests/faults/cp2_switch_leak.patch`` puts cp2's finger switch
PFETs back to L = 0.15 um, which must fail the relock row at ss. In the sign-off run
of ``.ci/run`` on a fresh clone of commit 0b7cd90 signoff reported that no item of
spec:relock went from pass to fail. The patched copy's model runs read a leakage of
1.04 nA and a relock of 0.84 us at ss, the clean figures, and their cells still held
L = 0.5 um. The patch edits the schematic, and signoff simulates the netlists under
build/, which the copy does not make again unless the fault says how.

2. Fix
======

The fault entry now carries ``build = "make netlists"``. A faults-only run of signoff
on the same clone with that entry (run by hand after CI, outside ``.ci/run``) netlisted
the patched copy, and its model runs read a leakage into C1 of 11.7 nA and a relock of
10.48 us at ss (0.41 nA and 0.76 us at tt, 0.05 nA and 0.72 us at ff), against the
row's 2 us. That run's own verdict was not waited for, because it also repeats the
clean runs of the rows it needs, and the next sign-off run of ``.ci/run`` is the one
that shows the fault caught.
