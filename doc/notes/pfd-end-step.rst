=============================================
pfd testbench: vanishing last step of a run
=============================================

1. Failure
==========

Through signoff at tt, some runs of the pfd testbench aborted with
"Timestep too small" at exactly their end time (80.3 ns), with a time step
of 2.5e-23 s. The node named in the message changed with the netlist (the
clear source, then the enable source once the sources were given series
resistance), so no circuit node was at fault. Every source edge sat on a
5 ps grid and, once the circuit was quiet, the simulator took steps of
exactly the 20 ps maximum. The sum of those steps landed two ULP short of
the end time, and the last step of 2.5e-23 s could not converge. A run
ending at 80.37 ns passed, as did the same run with a 5 ps maximum step
(scratch runs of the signoff deck at tt, schematic).

2. Fix
======

Every transient of the testbench now ends 3.7 ps off the 5 ps grid
(80.3037 ns and 120.0037 ns), so the last step is at least a picosecond
long. The clear input was made a pulse source, and every bench input now
has a series resistance. After the change the whole testbench ran at tt
through signoff with no error.
