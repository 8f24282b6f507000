=======================================================
ring: the VBP mirror doubled the supply step's effect
=======================================================

1. Failure
==========

The supply bench (``signoff sim signoff/sbpll.toml supply --corner tt``,
schematic) steps VDD by 50 mV with VCTRL held on C1. The frequency now
shifts by 2.67% at 565 MHz (sign-off run of .ci/run on a fresh clone of
commit ad91869), against 1.23% for the first ring and the project's row
of 2%. At ff the same run gave 3.4%. The tails used to take VBN from the
replica loop, which corrected the tail current for the step. They now
take vbnr from an open mirror (MRP into the diode MRN) whose PFET sits at
VSD = VDD - vbnr, so a step of VDD moves the mirror current through the
PFET's output conductance at L = 0.15 um.

2. Attempts
===========

The following attempts were made on the tt supply bench deck of that
sign-off run, copied to a scratch folder and run with ngspice alone.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - No.
     - Change
     - Result
   * - 1
     - Diagnostic only, never part of the cell: a controlled source in
       series with MRP's drain cancels the step, so MRP sees a constant
       VSD while everything else steps
     - 1.37% (from 2.67%), so MRP's output conductance causes half of the
       shift and the rest of the core gives about the first ring's figure
   * - 2
     - DC study of a cascoded copy: a PFET cascode (L = 0.15 um,
       W = 19.2 um) under MRP, its gate at a level that tracks VDD, made
       by a PFET diode (W = 4 um, L = 0.5 um) fed by an NFET on vbnr
       (W = 2.4 um, L = 0.5 um)
     - copy current moves by 0.85% for 50 mV against 3.2% for the plain
       copy (VBP stepped with VDD, tt), but the copy carries 47% less
       current at the same VBP, so the tail current over VBP, the bands
       and r = 1 would all have to be re-established

Attempt 2 was not put into the ring. It changes every tuning curve and the
kick that the loop's gains and the pumps' finger base were set from, and
the ring is the block that is drawn next, so the cascode is carried into
that redesign with the extracted ring's tuning, kick and loop benches.
The row stays open.
