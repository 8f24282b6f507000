# sbpll

sbpll is a self-biased ring PLL on SKY130 that clocks the sampling of a data converter. It multiplies a 25 MHz crystal reference by an integer N of 16 to 28 and delivers 400 to 700 MHz from a 1.8 V ±5% supply over -40 to 125 °C. It follows Maneatis' self-biased technique (J. Maneatis, "Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques"), so every bias is derived from the control voltage and the loop's damping and bandwidth-to-reference ratio are set by a capacitor ratio and current ratios, not by the process. No bandgap or external bias current is needed.

## 1. Block diagram

```
            +-----+  up/dn   +------+         C1 (MIM, to vdd)
 ref --buf--+ pfd +--------->+ cp1  +----+----||---- vdd
            |     |          +------+    |VCTRL
 fb ------->+     |                      +---> biasgen --VBN--+----------------+
            +--+--+  up/dn   +------+    |       (replica)    |                |
               +------------>+ cp2  +-+  +---> vbuf ---VBP----+--> ring (4) ---+--> d2s --+--> outbuf --> clk_out
                             +------+ |        (1/gm)  ^                                  |
                                      +----------------+                                  +--> divider (4 x TSPC 2/3) --> fb
 band[2:0] ----> ring, biasgen, vbuf, cp1, cp2 fingers          clk_out --> dutymon --> duty_lo, duty_hi
 lockdet: early, late (lock window) and hold (missing reference), hold gates the PFD at once
```

The leaf cells are xschem schematics in `xschem/`, netlisted by the Makefile into `build/netlist/`. The ring is also drawn, by the Magic script `layout/ring.tcl` (`make layout` writes `build/layout/ring.gds`), signed off on its own by `signoff/ring.toml`, and simulated from its extracted netlist in every bench. `make extract` writes that netlist with each group of parallel fingers merged into one multiplied device and the dummies dropped (`sbpll/fingers.py`), which runs the ring alone twice as fast and the whole loop 1.2 times as fast with the same waveforms. The analog top `spice/sbpll_core.spice` is hand-written SPICE. The benches are ngspice decks in `benches/` and Python scripts in `sbpll/`. The controller `sbpll_ctrl` is SystemVerilog in `rtl/`, with its Icarus reset test and cocotb bench in `tests/logic/`. The sampled z-domain loop model is `sbpll/model.py`, fitted to the blocks at each corner by `sbpll/fit.py` (see `doc/model.rst`).

The ring's tails take their current from a copy of its load held at VBP, so the second pump's kick on VBP moves the ring along its own tuning curve and the proportional path is linear. The loop plan after its review is in `doc/notes/loop-linear-plan.rst`, and the review tables are in `doc/design_review.rst`.

## 2. Results

The ring is drawn (`layout/ring.tcl`) and every bench simulates its extracted netlist, with capacitance only. The other blocks are simulated from their schematics with estimated wire loads. The figures below were printed by the sign-off run of `.ci/run` on a fresh clone of commit 4819fe8 (`doc/results.rst` gives every row of that run). The rows on cold start, relock, bandwidth and peaking come from the sampled model, fitted at each corner to the blocks by the model bench, and the jitter is an estimate from simulated sensitivities and device noise. The datasheet (`doc/datasheet.rst`, section 5) gives every row of the specification and of the project.

The rows of the specification are given in the following table. The loop bench runs in every band that the search keeps at N = 28, and its rows name the band and the VCTRL of the lock point that gave each figure (note on lock in the kept bands).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency of band 0 | at most 400 MHz | 230 MHz | 270 MHz | 290 MHz | tuning |
| Highest frequency of band 7 | at least 700 MHz | 1659 MHz | 1426 MHz | 2096 MHz | tuning |
| Least overlap of adjacent bands | at least 10% | 82.5% | 87.9% | 82.3% | tuning |
| Cold start with band search (model) | at most 10 us | 6.65 us | 8.21 us | 7.25 us | model |
| Relock after a 5 us reference loss (model) | at most 2 us | 0.76 us | 0.84 us | 0.72 us | model |
| fref over closed-loop bandwidth, every band and N in its window (model) | 12 to 30 | 12.6 to 20.0 | 12.3 to 25.4 | 14.1 to 18.5 | model |
| Greatest peaking, every band and N in its window (model) | at most 2 dB | 1.56 dB | 2.20 dB | 1.81 dB | model |
| Integrated jitter, 10 kHz to 12.5 MHz at 700 MHz (estimate) | at most 15 ps | | 34.0 ps | | jitter |
| Output duty cycle, 20 mismatch samples, 400 and 700 MHz | 47 to 53% | 48.5 to 50.9% | 49.3 to 51.7% | 48.5 to 51.2% | duty |
| Duty monitor low trip at 400 MHz, rising and falling | 44 to 46% | 45.40 to 45.45% | 45.00 to 45.77% | 45.20 to 45.52% | dutymon |
| Duty monitor high trip at 400 MHz, rising and falling | 54 to 56% | 55.38 to 55.70% | 54.94 to 55.61% | 55.26 to 55.57% | dutymon |
| Supply power of the locked loop in the kept band with the lowest VCTRL (held check run on transistors) | at most 28 mW | 11.23 mW (band 6, 0.781 V) | | | loop |
| Lock cycle, 3 ns step of either sign, N = 28, 700 MHz, worst band that the search keeps (settling runs) | at most 30 | 23 (band 6, 0.781 V) | 27 (band 6, 0.758 V) | 29 (bands 3 and 4, 0.793 and 0.847 V) | loop |
| Model against the whole transistor runs of 12 cycles, share of the step, kept band with the lowest VCTRL | at most 20% | 13.5% (band 6) | 12.0% (band 6) | 10.8% (band 3) | loop |
| Self-checking logic bench, failed cases | 0 | 0 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | reset |
| Routing violations of the stock OpenROAD flow | 0 | 0 | | | flow |
| Least setup slack, slow and fast Liberty corners, 5% derate | at least 0 ns | 8.95 ns | | | flow |
| Least hold slack, slow and fast Liberty corners, 5% derate | at least 0 ns | 0.118 ns | | | flow |
| Reference spur (stretch) | at most -35 dBc | -56.0 dBc | -54.6 dBc | -56.3 dBc | spur |
| Peak-to-peak jitter under 50 mV of 1 MHz supply ripple (stretch) | at most 10 ps | lock lost | | | ripple_run, outside CI |
| Highest frequency of band 7 of the drawn ring | at least 700 MHz | 1659 MHz | 1426 MHz | 2096 MHz | ringosc |

Whole 40-cycle transistor runs of both signs in every band that the search keeps would take over the 30 minutes a corner after which the specification asks for two runs: a 12-cycle run took 553 CPU seconds at ff in band 3 (loop bench through `signoff sim` on commit 23b982f), so both signs of 40 cycles in both kept bands would take about 7400 CPU seconds there. The loop bench therefore takes the two-run arrangement at every corner. The settling runs replace the ring, d2s, outbuf and divider by an oscillator and divider fitted at that corner, whose frequency is a table in VBP measured on the ring (pfd, lockdet, pumps, lpf, biasgen and vbuf as transistors). The first 12 cycles after the step also run on transistors alone, and both the model and the settling runs are compared with them. Three check runs on transistors then start from a trimmed preset, show N clock edges in every fb period and a correction of at least half of what the model's a predicts, and give the power from the run held in lock. In the sign-off run on commit 4819fe8 the settling runs agree with the whole runs within 5.8, 3.0 and 6.3% of the step, and the held run's VBP ripple is 19.55, 20.49 and 20.86 mV (tt and ss in band 6, ff in band 3), so the project's 20 mV row misses at ss and ff and is pending. The whole 40-cycle transistor run is `make loop-full`, outside CI (loop whole-run note).

The ring's schematic carries the drawn ring's wiring as wire loads, which `make wireloads` generates from the extracted drawing (`sbpll/wireloads.py`), and LVS reads `build/netlist/ring_lvs.spice`, the same netlist without them. The ring was reworked and redrawn: its tail copy is held at VBP by a small amplifier, so it follows a supply step as the loads do (2.23% at ff, 1.29% at tt, 0.77% at ss in the sign-off run of .ci/run on commit 4819fe8, against 1.69 to 3.49% on the former ring in the sign-off run of .ci/run on commit e0cd5d7), and each stage's pair is a 9/0.3 um base with band fingers on their own tails, so band 7 reaches 1426 MHz at ss on the extracted ring (note on the reworked ring). The tap that presets C1 sits at 6/13 of VDD, so the bands that the search keeps at N = 28 (6 or 7 at tt and ss, 3 or 4 at ff) lock at 0.76 to 0.85 V, high in their windows, and the loop draws 11.23 mW at tt in band 6 (note on lock in the kept bands). The held tail copy follows a step on VBP with a few ns of lag, so the model's fit reads the ring's gain from VBP after it has settled, and vbuf is 0.66 of a ring stage, so that cp2's kick keeps the bandwidth inside fref/12 (`doc/notes/model-kvbp-settling.rst`, `doc/notes/vbuf-stage-share.rst`). d2s's tail is twice as wide and filtered from VBN (`doc/notes/duty-d2s-tail.rst`). With the settled gain, a rises from about 0.15 to 0.22 at the replica floor to 0.31 to 0.35 near the top of each band's window, so the loop peaks by 2.20 dB at ss at the floor in the model (1.56 and 1.81 dB at tt and ff), and the gain box's rows still miss. The bands are not re-based on the faster ring. The jitter estimate misses (34.0 ps at ss against 15, of which 31.1 ps is bias noise) because the noise of biasgen's amplifier mirror and replica tail (53.3 nV/rtHz on VBP at 1 MHz at ss, broken down by device in `doc/notes/bias-noise-breakdown.rst`) reaches VBP, now through the reworked ring's higher gain from VBP (`doc/notes/jitter-estimate.rst`, `doc/notes/biasgen-amplifier.rst`). d2s toggles up to the extracted ring's own stop, which the d2s_range and kick benches now search with 120 ns runs. At 700 MHz the duty monitor's trips move outside their limits in six of nine runs (up to 56.14% and 46.10%), because its averager's error grows with frequency (`doc/notes/dutymon-trips.rst`). Under 50 mV of 1 MHz supply ripple the loop lost lock at tt on the former ring (`doc/notes/ripple.rst`). The pending list (`signoff/pending`) gives every row that is missed, with its reason, and the crossings of the corners are recorded in `doc/notes/crossings.rst`.

The tuning and lock plots are written by `sbpll/plots.py` through `make tuning` and `make lock`, the phase noise plot through `make phase-noise`, the monitor plots through `make ferr` and `make dutymon-trips`, and the layout plot by `layout/plot.py` through `make layout-plot`. The tuning, phase noise and lock plots come from the extracted reworked ring (`make tuning`, `make phase-noise` and `make lock` on commit 556bd43; the lock plot is the whole transistor loop at tt).

![Tuning curves of the extracted ring](doc/img/tuning.png)

![Phase noise by source at ss](doc/img/phase_noise.png)

![Drawn ring](doc/img/ring_layout.png)

![Lock transient at tt](doc/img/lock_tt.png)


## 3. Use

The project needs ngspice, xschem, Magic, Netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`, which are installed on the design machine, and the Python packages of `pyproject.toml` (cocotb among them). Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run ends in `SIGNOFF OPEN`.

Set-up and the two main commands are:

```
pip install -e ".[test]"
make lock      # whole transistor lock runs at tt (make loop-full), both step signs, writes doc/img/lock_tt.png
make test      # netlists every schematic, lints and synthesises the controller, and runs the project's own tests
```

`make crossings` runs the short block benches at the crossings of the corners (slow and cold, fast and hot at low supply, and passives against transistors) through `crossings/crossings.toml`, outside CI. Its last run is recorded in `doc/notes/crossings.rst`. `make rtl` lints the controller with Verilator and synthesises it with Yosys, failing on an inferred latch. `make flow` takes the controller through the stock OpenROAD flow (`flow/config.mk`, `flow/sbpll_ctrl.sdc`) into `build/flow` and times the routed layout at the slow and fast corners, as the flow bench does (flow note). `make ferr` sweeps the frequency monitor on the model in Icarus, checks three points on the extracted ring and transistor divider at tt, and writes `doc/ferr_table.txt` and `doc/img/ferr.png` (frequency monitor note). `make dutymon-trips` runs the duty monitor's bench at tt, ss and ff, each with its nominal run and two mismatch samples, outside CI, and writes the table `doc/dutymon_trips.rst` and the plot `doc/img/dutymon_trips.png` (duty monitor trips note).

`make signoff` draws and extracts the ring and runs `signoff run signoff/sbpll.toml`, which simulates every bench at the typical, slow and fast corners and holds each figure to its limit. `.ci/run` installs what the project uses, builds everything from source, runs `make test` and then `signoff run` on each configuration in `signoff/`.
