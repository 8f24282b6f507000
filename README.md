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

The figures below are from the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and no figure comes from a model. Each row names its bench in `signoff/sbpll.toml`. The tuning, pump, pfd, biasgen_startup and supply figures come from `signoff sim signoff/sbpll.toml BENCH --corner tt,ss,ff` on the commit that adds this table. The loop figures come from the loop bench's script (`python3 -m sbpll.loop`) with signoff's header at each corner, on the same cells. CI repeats every one of them in `signoff run`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency of band 0 | at most 400 MHz | 191 MHz | 289 MHz | 194 MHz | tuning |
| Highest frequency of band 7 | at least 700 MHz | 1574 MHz | 1312 MHz | 1952 MHz | tuning |
| Least overlap of adjacent bands | at least 10% | 94.2% | 94.6% | 95.2% | tuning |
| Lock cycle, 3 ns step, N = 28, 700 MHz | at most 30 | 8 | 2 | 18 | loop |
| Supply power of the locked loop | at most 28 mW | 13.7 mW | 13.1 mW | 13.3 mW | loop |
| CPU time of the lock run, alone and in CI | (30 minutes a corner) | 20, 24 min | 21, 23 min | 33, 38 min | loop |
| Frequency shift for a 50 mV supply step, C1 to vdd | (own row) at most 2% | 1.23% | 1.02% | 1.55% | supply |
| The same with C1 returned to vss, for comparison | | 18.4% | 15.4% | 15.9% | supply |
| Output duty cycle, 20 mismatch samples, 400 and 700 MHz | 47 to 53% | 48.7 to 50.3% | 49.0 to 51.6% | 49.0 to 50.1% | duty |
| Duty monitor low trip, rising and falling | 44 to 46% | 45.16, 44.83% | 45.25, 44.85% | 45.11, 44.84% | dutymon |
| Duty monitor high trip, rising and falling | 54 to 56% | 55.17, 54.89% | 55.19, 54.84% | 55.14, 54.92% | dutymon |

The duty and duty monitor figures come from `signoff sim` runs of their benches on the same cells, which no later change touched. The rows that the specification states on the model (cold start, relock, bandwidth, peaking, model agreement), the jitter estimate, the logic's bench, reset test and flow, and the stretch rows have no bench yet. They stand in `signoff/pending` with their reasons, together with every part not built yet.

The loop gains measured at tt by the loopgain bench are x = 0.0032, y = 0.58, C1 = 22.8 pF and R = 1/gm = 421 Ω, which give a = 0.18 from VBP alone and b = 0.017 in the sampled loop L(z) = a/(z-1) + b z/(z-1)^2. The plan's formulas put the effective buffer capacitance at 4.4 pF. The datasheet (`doc/datasheet.rst`) gives the block figures and the plots.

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
