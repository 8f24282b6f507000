==================================================
cp2: up driver and the charge at zero error
==================================================

1. Failure
==========

With vbuf at 0.6 of a ring stage, cp2 put -10.22 fC on VBP in each
reference cycle at zero phase error in band 7 at VCTRL 0.45 V at ss, against
the project's 10 fC (pfd bench, sign-off run on commit 959ba2c). The
product's vbuf gave -9.80 fC at the same point. Its other points at ss lay
between -1.5 and +2.5 fC.

2. Cause
========

cp2's own charge crosses zero about 28 ps before zero phase error at that
point, where its gain is about 0.36 fC/ps, so up acts on out a little
longer than dn does. The wider vbuf raised the charge there by 4%. Which
part of the switching sets the 28 ps was not separated.

3. Fix
======

MPsu, the pull-up of the driver that turns on up's output switch, is 3 um
instead of 4 um, so up's switch turns on later. The other drivers are
unchanged, and so is the make-before-break order. Scratch runs of the pfd
deck at ss on the extracted ring are given in the following table.

.. table:: cp2 charge at zero error, ss, pfd deck (fC)

   ==================================  =========  =========  =========
   Point                               MPsu 4 um  MPsu 3 um  MPsu 2 um
   ==================================  =========  =========  =========
   band 7, VCTRL 0.45 V                -10.22     -6.87      -1.20
   band 7, VCTRL 0.58 V                -0.05      +2.02      
   band 0, VCTRL 0.57 V                +2.53      +3.05      
   ==================================  =========  =========  =========

A stronger pull-down on dn's output switch driver (1 um instead of 0.42 um)
moved the first two points to +5.26 and +8.22 fC, so the smaller change on
the up side was kept.

With MPsu at 3 um the same points lie between +0.65 and +3.36 fC at tt and
between +1.34 and +5.14 fC at ff (pfd deck, extracted ring).
