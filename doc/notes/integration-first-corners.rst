==============================================
Rebuilt core: first sign-off run at the corners
==============================================

1. Model bench stopped by a slow cold start
===========================================

The first model run at ss on the rebuilt core stopped with no figure at all, because a cold start at N = 16 from the low side took 11.73 us and the scenario runner treated a missed time limit like a broken scenario. The cold start and relock scenarios now give their time whenever the time limit is their only miss, so the specification's rows judge it. A scenario that misses anything else (the band changed, a search ran, lock never rose) still stops the bench, because its time can't be trusted. The known-answer tests of ``scenario_figures`` cover both cases.

In the sign-off run the ss bench stopped on the second kind: after a 5 us holdover at N = 16 the ring had drifted from 399 to 396 MHz (0.75%), and the loop, with band 0's low b at ss, did not relock within the 64 cycles after which the controller starts a search. This is a loop fault of the corner, not of the runner, and it stands on the pending list.

2. Pumps moved to the ring's new base
=====================================

The pumps were built against the first ring's finger base (4 units with fingers of 1, 2 and 4), so with the rebuilt ring (2.5 units with fingers of 0.75, 1.5 and 3) x and y changed from band to band and y read 0.78 in band 6 at tt. The tails and loads of cp2 and the reference replica of cp1 were moved to the new base and cp2 was set to yr = 0.35. The pump bench then gave y of 0.33 to 0.39 and x of 0.0029 to 0.0041 over bands 0, 4 and 7 at every corner, and 1.9 to 2.5 mW for both pumps. With C1 at four units the model peaked by 2.12 dB at tt, because b reached 0.031, so a fifth MIM unit was added (14.4 pF), which gave 1.80 dB.

3. Lock runs at the slow and fast corners
=========================================

The whole transistor lock run takes 2123 CPU seconds at tt, so ss and ff take the two-run arrangement. Its first sign-off run failed at both corners, and neither cause is mended yet.

* ss: the settling run with the reference 3 ns late locks only at cycle 31, and the ten-cycle check run with the reference 0.2 ns early gives a first error of -0.023 ns, outside the 0 to step + 0.3 ns that the bench allows the early sign, so the bench exits before its figures count.
* ff: the fallback's alignment run holds VCTRL at 1.36 V instead of the 0.79 V it starts from, so the behavioural oscillator sits above its stop point and no fb edge comes.

Both causes were mended afterwards. The ff operating point needed more Newton iterations, and the reference edge is now placed so that the step lands at the PFD rather than at the source, as the loop corners note records. The ss relock was held off by cp2's finger switches leaking into C1, which the holdover leakage note records with its fix.
