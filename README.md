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

The leaf cells are xschem schematics in `xschem/`, netlisted by the Makefile into `build/netlist/`. The analog top `spice/sbpll_core.spice` is hand-written SPICE. The benches are ngspice decks in `benches/` and Python scripts in `sbpll/`. The controller in SystemVerilog and the sampled loop model are not built yet.

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs ngspice, xschem, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`, which is installed on the design machine. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run ends in `SIGNOFF OPEN`.

Set-up and the two main commands are:

```
pip install -e ".[test]"
make lock      # typical-corner lock run of the whole transistor loop, prints the lock cycle and power, writes doc/img/lock_tt.png
make test      # netlists every schematic and runs the project's own tests
```

`make signoff` runs `signoff run signoff/sbpll.toml`, which simulates every bench at the typical, slow and fast corners and holds each figure to its limit. `.ci/run` installs what the project uses, builds everything from source, runs `make test` and then `signoff run` on each configuration in `signoff/`.
