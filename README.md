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

The figures below come from the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. The rows on cold start, relock, bandwidth and peaking come from the sampled model, fitted at each corner to the blocks by the model bench. Every figure was printed by the sign-off run of `.ci/run` on a fresh clone of the commit that brought the pending list to the rebuilt core, and CI repeats each of them in `signoff run`. A dash marks a run that gave no figure, for the reason on the pending list.

The rows of the specification are given in the following table.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency of band 0 | at most 400 MHz | 263 MHz | 299 MHz | 331 MHz | tuning |
| Highest frequency of band 7 | at least 700 MHz | 1320 MHz | 1131 MHz | 1643 MHz | tuning |
| Least overlap of adjacent bands | at least 10% | 85.6% | 87.4% | 95.2% | tuning |
| Cold start with band search (model) | at most 10 us | 7.21 us | - | 6.49 us | model |
| Relock after a 5 us reference loss (model) | at most 2 us | 0.80 us | - | 0.72 us | model |
| fref over closed-loop bandwidth, every band and N (model) | 12 to 30 | 13.6 to 19.2 | - | 16.9 to 40.9 | model |
| Greatest peaking, every band and N (model) | at most 2 dB | 1.80 dB | - | 2.38 dB | model |
| Output duty cycle, 20 mismatch samples, 400 and 700 MHz | 47 to 53% | 49.4 to 51.9% | 49.8 to 52.7% | 49.1 to 51.5% | duty |
| Duty monitor low trip, rising and falling | 44 to 46% | 45.62, 45.50% | 45.72, 45.30% | 45.51, 45.20% | dutymon |
| Duty monitor high trip, rising and falling | 54 to 56% | 55.77, 55.24% | 55.74, 55.26% | 55.63, 55.20% | dutymon |
| Lock cycle, 3 ns step of either sign, N = 28, 700 MHz | at most 30 | 23 (late 22, early 23) | 31 (settling run) | - | loop |
| Supply power of the locked loop | at most 28 mW | 11.64 mW | | | loop |
| Model against the loop, share of the step | at most 20% | 14.4% | 9.1% (settling runs, bench failed its check run) | - | loop |
| Self-checking logic bench, failed cases | 0 | 0 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | reset |

The tt lock runs are the whole transistor loop, with the reference 3 ns late and 3 ns early as two runs. They took 2123 CPU seconds each, over the 30 minutes after which the specification asks for two runs, so ss and ff take the two-run arrangement: settling runs with the oscillator and divider as a model fitted at that corner, then ten reference cycles on transistors alone started in lock. At tt VBP peaks at 0.884 V against the 1.102 V at which the oscillator stops, a margin of 0.218 V, so the proportional path stays linear.

The jitter estimate, the controller's flow and the stretch rows are not built. The pending list (`signoff/pending`) gives every row that is missed or not built, with its reason, and the crossings of the corners are recorded in `doc/notes/crossings.rst`.

The two plots are written by `sbpll/plots.py` through `make tuning` and `make lock`.

![Tuning curves](doc/img/tuning.png)

![Lock transient at tt](doc/img/lock_tt.png)


## 3. Use

The project needs ngspice, xschem, Icarus Verilog, Verilator, Yosys, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`, which are installed on the design machine, and the Python packages of `pyproject.toml` (cocotb among them). Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run ends in `SIGNOFF OPEN`.

Set-up and the two main commands are:

```
pip install -e ".[test]"
make lock      # typical-corner lock runs of the whole transistor loop, both step signs, writes doc/img/lock_tt.png
make test      # netlists every schematic, lints and synthesises the controller, and runs the project's own tests
```

`make crossings` runs the short block benches at the crossings of the corners (slow and cold, fast and hot at low supply, and passives against transistors) through `crossings/crossings.toml`, outside CI. Its last run is recorded in `doc/notes/crossings.rst`. `make rtl` lints the controller with Verilator and synthesises it with Yosys, failing on an inferred latch.

`make signoff` runs `signoff run signoff/sbpll.toml`, which simulates every bench at the typical, slow and fast corners and holds each figure to its limit. `.ci/run` installs what the project uses, builds everything from source, runs `make test` and then `signoff run` on each configuration in `signoff/`.
