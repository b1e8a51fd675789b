# fag9t_packet_sram

fag9t_packet_sram is a 256-bit SRAM hard macro (16 words of 16 bits) for the packet buffer of a
duty-cycled 2.4 GHz radio on IHP SG13G2. It runs from 1.08 to 1.32 V on sg13_lv MOS over -40 to
85 C at 100 MHz. The cell has nine transistors: it writes a whole row through one NMOS per cell
from a single bitline, with the row's V_S line dipped and the word line bootstrapped above VDD,
and it reads differentially through stacked read devices onto BL and BLB, so a read cannot
disturb it. An access starts at the rising clock edge and is timed by an eight-stage delay
chain. A falling-edge standby controller holds every V_S and V_R line and the precharge at VDD
in standby.

The macro exists as transistor netlists of its blocks, and the 16 x 16 array is drawn in Magic,
checked by the kit's DRC and LVS, and extracted with its wiring and coupling capacitance. Every
testbench of the macro simulates the extracted array with the schematic periphery. The model,
the controller's flow and the datasheet are not written yet (see signoff/pending).

## Block diagram

```
              ADDR  EN WE DIN  CLK                      SLEEP RST_N
                |    |  |   |   |                          |    |
          +-----v----v--v---v---v-----+             +------v----v------+
          | fag9t_ctrl                |<-- READY ---| fag9t_standby    |
          | registers, access flag,   |<-- holds ---| (SystemVerilog,  |
          | sequence gates (kit cells)|             |  d_cosim)        |
          +--+--------+----------+----+             +------------------+
     START   |  taps  |  RDEN VSEN WLEN KICKEN      PCHOFF WEN WD[15:0] SAE
    +--------v-+      |          |                       |        |
    | fag9t_   |------+   +------v-------+   +-----------v------+ |
    | timer    | D1..D8   | fag9t_rowdec |   | fag9t_colio      | |
    | 8 stages |          | predecode,   |   | precharge, write | |
    +----------+          | WL (boosted),|   | driver on BL     | |
                          | RL, VS, VR   |   +--------+---------+ |
                          +------+-------+            | BL, BLB   |
                                 | row lines  +-------v--------+  |
                                 +----------->| fag9t_array    |  |
                                              | 16 x 16 cells  |  |
                                              +-------+--------+  |
                                                      | BL, BLB   |
                                              +-------v--------+  |
                                              | fag9t_sense x16|<-+
                                              +-------+--------+
                                                      v
                                                  DOUT[15:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, the rising edge starts an access |
| EN | input | an access takes place in this cycle, ignored while READY is low |
| WE | input | 1 writes DIN to the whole word, 0 reads |
| ADDR[3:0] | input | word address |
| DIN[15:0] | input | write data |
| DOUT[15:0] | output | read data, held until the next read |
| SLEEP | input | standby request, sampled at the falling edge |
| READY | output | accesses are accepted, changes at the falling edge |
| RST_N | input | reset of the standby controller, active low |
| VDD, VSS | supply | one supply for array and periphery |

## Results

The table below is signoff's spec/table.md of the CI run on a clean clone of commit 182a33f
(2026-12-25, `.ci/run`, ending SIGNOFF OPEN). Every figure comes from the schematic netlists
with estimated wire loads, since no block is drawn yet. Rows without a figure stand in
signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, clock edge to valid DOUT, at both ends of the temperature range | at most 5 | 3.8826 | ns | ss_cold temp=85 | 1.6092 | 3.8826 | met on the schematic |
| Checkerboard and its inverse written and read back at 100 MHz | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| Checkerboard and its inverse at 100 MHz, typical corner | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| Bitline split at sense enable, at both ends of the temperature range | at least 120 | 460.67 | mV | sf_hot temp=-40 | 460.67 | 940.98 | met on the schematic |
| Sense-amplifier input offset sigma, untrimmed, schematic | at most 15 | 10.261 | mV | ff_hot, sigma of 40 samples | 7.4163 | 10.261 | met on the schematic |
| Write of 0 and of 1 from WL rising, slowest mismatch sample | at most 2 | 1.8952 | ns | sf_hot sample 3 | 1.4401 | 1.8952 | met on the schematic |
| Wake-up from standby to the first correct read, data retained | at most 20 | 13.027 | ns | ss_cold | 11.765 | 13.027 | met on the schematic |
| Average power at 100 MHz, reads and writes alternating | at most 500 | 398.13 | uW | tt | 398.13 | 398.13 | met on the schematic |
| Array standby leakage, fast corner, 85 C | at most 0.5 | 1.1027 | uA | ff_hot | 1.1027 | 1.1027 | missed on the schematic (stretch) |
| Checkerboard and its inverse at 1.0 V, typical corner | at least 512 | 512 | bits | tt vdd=1.0 | 512 | 512 | met on the schematic (stretch) |
| Model read access against the extracted macro, absolute error | at most 10 |  | % |  |  |  | not measured |
| Standby controller, self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Standby controller outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Standby controller setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Standby controller hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Standby controller routed with no violation | at most 0 |  |  |  |  |  | not measured |
| Cells whose Q or QB differs from the stored word after standby and the first read, of 256 | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Correct DOUT bits of a read presented together with SLEEP | at least 16 | 16 | bits | tt | 16 | 16 | met on the schematic |
| Peak of the bootstrapped word line against the 1.6 V gate limit of the kit's lv MOS | at most 1.6 | 1.5911 | V | ss_cold vdd=1.32 | 1.4759 | 1.5911 | met on the schematic |

## Tools

The project needs these tools, as installed on the machine it was built on:

- `signoff`, the sign-off command, which runs the testbenches at every corner and judges each
  figure against the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF
  OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45 with the d_cosim library for Icarus (ivlng), Icarus Verilog 13, Tcl 8.6 and make.
- Magic 8.3 to draw the array, Netgen and KLayout for signoff's LVS and DRC, and a Python with
  KLayout's module (`$PYTHON_EXE`) for the rule script's tests and the layout figure.
- The ihp-sg13g2 kit under `$PDK_ROOT`.

## Layout

![The drawn array, whole and one cell](doc/fag9t_array.png)

layout/fag9t_array.tcl draws the cell once in Magic and tiles it 16 x 16, mirrored in both
directions, with a strap of substrate and well ties above and below the array (every N+ area
lies within 17.3 um of a tie, against the 20 um of LU.b). The row lines (WL, RL, V_R and V_S)
run on Metal3, the bitlines, VDD and VSS on Metal2. The figure is rendered from the built GDS by
doc/plot_layout.py.

## Use

On a fresh machine with the tools above, this builds the controller, the generated netlists,
testbenches and the array's layout, and writes and reads back two words at the typical corner
at both ends of the temperature range, in about five minutes:

```
make && signoff sim signoff/sram.toml read --corner tt
```

The whole checkerboard pattern at the typical corner takes about half an hour:

```
signoff sim signoff/sram.toml pattern --corner tt --samples 0
```

This runs the own tests, the own layout-rule script on the drawn array, and then `signoff run`
on every configuration in signoff/:

```
make test
```

`.ci/run` does the same from a clean checkout and prints signoff/pending.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, the array generator and its output |
| layout/ | the Magic script that draws the array |
| rules/ | the own script that measures LU.b and the wide-line spacing rules on a GDS |
| rtl/ | the standby controller |
| benches/ | testbenches, the generator of the top-level ones, the offset search |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | known-answer tests of the measurements and of the rule script, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, design notes, the layout figure and its script |

## CI time

The same CI run took 6,269 s of wall time for `make test` on a machine of 8 cores, almost all
of it in `signoff run signoff/sram.toml` (6,247 s for the spec check). signoff/sram.toml is the
only configuration. The CPU time of one run of each bench at the typical corner, measured with
`signoff sim` on the same machine (sa_offset: one sample rerun by hand from its run folder):

| Bench | Runs in a whole sign-off | CPU of one run at tt (min) |
|---|---|---|
| pattern (64 cycles) | 6 | about 51 |
| power (10 cycles) | 1 | 9.1 |
| wake (12 cycles) | 5 | 5.8 |
| read (4.5 cycles) | 10 | about 3.3 |
| write (2 cycles) | 63 | 2.1 |
| leakage (blocks only) | 1 | 0.3 |
| sa_offset (one sense amplifier) | 200 | 0.11 |

A whole run therefore costs about eight CPU hours, far over the 130 CPU minutes that the plan
set. That miss stands in signoff/pending (ci_cpu_budget), and the design notes give the cost of
one top-level cycle.
