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

The leaf cells are xschem schematics in `xschem/`, netlisted by the Makefile into `build/netlist/`. The analog top `spice/sbpll_core.spice` is hand-written SPICE. The benches are ngspice decks in `benches/` and Python scripts in `sbpll/`. The controller `sbpll_ctrl` is SystemVerilog in `rtl/`, with its Icarus reset test and cocotb bench in `tests/logic/`. The sampled z-domain loop model is `sbpll/model.py`, fitted to the blocks at each corner by `sbpll/fit.py` (see `doc/model.rst`).

The ring's tails take their current from a mirror of its load at VBP, so the second pump's kick on VBP moves the ring along its own tuning curve and the proportional path is linear. The loop plan after its review is in `doc/notes/loop-linear-plan.rst`, and the review tables are in `doc/design_review.rst`.

## 2. Results

The figures below come from the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. The rows on cold start, relock, bandwidth and peaking come from the sampled model, fitted at each corner to the blocks by the model bench. The tuning, duty and duty monitor figures were printed by the sign-off run of `.ci/run` on a fresh clone of commit ad91869, and the ring, d2s, outbuf and dutymon have not changed since. The model and loop figures come from `signoff sim` runs of those benches at tt, ss and ff: the loop bench on commit 6f0bf30 (cp1's rebuilt reference and cp2's longer finger switches), and the model bench on commit 62ff36f, which adds only the 5/14 preset that the loop bench does not use. CI repeats each of them in `signoff run`.

The rows of the specification are given in the following table.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency of band 0 | at most 400 MHz | 263 MHz | 299 MHz | 331 MHz | tuning |
| Highest frequency of band 7 | at least 700 MHz | 1320 MHz | 1131 MHz | 1643 MHz | tuning |
| Least overlap of adjacent bands | at least 10% | 85.6% | 87.4% | 95.2% | tuning |
| Cold start with band search (model) | at most 10 us | 8.73 us | 9.21 us | 9.09 us | model |
| Relock after a 5 us reference loss (model) | at most 2 us | 0.76 us | 0.84 us | 0.72 us | model |
| fref over closed-loop bandwidth, every band and N in its window (model) | 12 to 30 | 13.7 to 19.3 | 13.7 to 24.5 | 17.1 to 39.9 | model |
| Greatest peaking, every band and N in its window (model) | at most 2 dB | 1.74 dB | 1.61 dB | 2.29 dB | model |
| Output duty cycle, 20 mismatch samples, 400 and 700 MHz | 47 to 53% | 49.4 to 51.9% | 49.8 to 52.7% | 49.1 to 51.5% | duty |
| Duty monitor low trip, rising and falling | 44 to 46% | 45.62, 45.50% | 45.72, 45.30% | 45.51, 45.20% | dutymon |
| Duty monitor high trip, rising and falling | 54 to 56% | 55.77, 55.24% | 55.74, 55.26% | 55.63, 55.20% | dutymon |
| Lock cycle, 3 ns step of either sign, N = 28, 700 MHz (settling runs) | at most 30 | 24 (late 20, early 24) | 27 (late 27, early 26) | 27 (late 27, early 27) | loop |
| Supply power of the locked loop (check runs on transistors) | at most 28 mW | 11.86 mW | 11.20 mW | 11.83 mW | loop |
| Model against the settling runs, share of the step | at most 20% | 9.3% | 8.7% | 9.8% | loop |
| Self-checking logic bench, failed cases | 0 | 0 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | reset |

The whole transistor lock run takes about 2200 CPU seconds at tt, over the 30 minutes after which the specification asks for two runs, so the loop bench takes the two-run arrangement at every corner: settling runs with the oscillator and divider as a model fitted at that corner (pfd, lockdet, pumps, lpf, biasgen and vbuf as transistors), then ten reference cycles on transistors alone started in lock, which show N clock edges in every fb period and a correction of the right sign. The whole transistor run is `make loop-full`, outside CI. Its last run at tt, made before cp1's reference was rebuilt and cp2's finger switches lengthened, locked at cycles 22 and 24 with 11.64 mW, and VBP peaked at 0.884 V against the 1.102 V at which the oscillator stops (loop whole-run note).

The bandwidth and peaking rows read each band's lock points inside its VCTRL window, from the replica's floor to the ring's stop less the full kick and 0.1 V, measured at the corner. Both miss at ff in band 7 near the top of its window, where the ring's gain from VBP falls. The jitter estimate, the controller's flow and the stretch rows are not built. The pending list (`signoff/pending`) gives every row that is missed or not built, with its reason, and the crossings of the corners are recorded in `doc/notes/crossings.rst`.

The two plots are written by `sbpll/plots.py` through `make tuning` and `make lock`.

![Tuning curves](doc/img/tuning.png)

![Lock transient at tt](doc/img/lock_tt.png)


## 3. Use

The project needs ngspice, xschem, Icarus Verilog, Verilator, Yosys, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`, which are installed on the design machine, and the Python packages of `pyproject.toml` (cocotb among them). Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run ends in `SIGNOFF OPEN`.

Set-up and the two main commands are:

```
pip install -e ".[test]"
make lock      # whole transistor lock runs at tt (make loop-full), both step signs, writes doc/img/lock_tt.png
make test      # netlists every schematic, lints and synthesises the controller, and runs the project's own tests
```

`make crossings` runs the short block benches at the crossings of the corners (slow and cold, fast and hot at low supply, and passives against transistors) through `crossings/crossings.toml`, outside CI. Its last run is recorded in `doc/notes/crossings.rst`. `make rtl` lints the controller with Verilator and synthesises it with Yosys, failing on an inferred latch.

`make signoff` runs `signoff run signoff/sbpll.toml`, which simulates every bench at the typical, slow and fast corners and holds each figure to its limit. `.ci/run` installs what the project uses, builds everything from source, runs `make test` and then `signoff run` on each configuration in `signoff/`.
