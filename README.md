# fag9t_packet_sram

fag9t_packet_sram is a 256-bit SRAM hard macro (16 words of 16 bits) for the packet buffer of a
duty-cycled 2.4 GHz radio on IHP SG13G2. It runs from 1.08 to 1.32 V on sg13_lv MOS over -40 to
85 C at 100 MHz. The cell has nine transistors: it writes a whole row through one NMOS per cell
from a single bitline, with the row's V_S line dipped and the word line bootstrapped above VDD,
and it reads differentially through stacked read devices onto BL and BLB, so a read cannot
disturb it. An access starts at the rising clock edge and is timed by a delay chain, with the
end of the write assist timed by a poly resistor into a MIM capacitor, whose delay holds over
temperature. A falling-edge standby controller holds every V_S and V_R line and the precharge at VDD
in standby.

The macro exists as transistor netlists of its blocks, and the 16 x 16 array is drawn in Magic,
checked by the kit's DRC and LVS, and extracted with its wiring and coupling capacitance. Every
testbench of the macro simulates the extracted array with the schematic periphery. A timed
real-number SystemVerilog model of the macro (model/) takes its parameters from runs of the
blocks at each corner, and the standby controller has a self-checking testbench around it and
goes through the kit's OpenROAD flow (flow/). doc/datasheet.rst is the reference manual.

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
    | chain+RC |          | predecode,   |   | precharge, write | |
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

The table below is signoff's spec/table.md of the CI run on a clean clone of commit 5e02a16
(2026-12-26, `.ci/run`, signoff/sram.toml ending SIGNOFF PASS); the CI run of commit faa7df9
(2026-12-27) gave the same table. Every transistor figure comes
from the extracted
array with its wiring and coupling capacitance, driven by the schematic netlists of the
periphery; signoff calls this "on the schematic" because the periphery has no layout. The model
row compares the real-number model with a read of that macro at each corner, and the controller
rows come from Icarus and the kit's OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and its inverse written and read back at 100 MHz | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| Checkerboard and its inverse at 100 MHz, typical corner | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| Checkerboard and its inverse at 1.0 V, typical corner | at least 512 | 512 | bits | tt vdd=1.0 | 512 | 512 | met on the schematic (stretch) |
| Write of 0 and of 1 from WL rising, slowest mismatch sample | at most 2 | 1.8362 | ns | ss_cold sample 12 | 1.2877 | 1.8362 | met on the schematic |
| Model read access against the extracted macro, absolute error | at most 10 | 2.57 | % | ff_hot | 0.26 | 2.57 | met on the schematic |
| Read access, clock edge to valid DOUT, at both ends of the temperature range | at most 5 | 4.096 | ns | ss_cold temp=85 | 1.7056 | 4.096 | met on the schematic |
| Bitline split at sense enable, at both ends of the temperature range | at least 120 | 343.09 | mV | ss_cold temp=-40 | 343.09 | 856.19 | met on the schematic |
| Sense-amplifier input offset sigma, untrimmed, schematic | at most 15 | 9.5912 | mV | ff_hot, sigma of 40 samples | 7.554 | 9.5912 | met on the schematic |
| Wake-up from standby to the first correct read, data retained | at most 20 | 18.207 | ns | ss_cold | 16.854 | 18.207 | met on the schematic |
| Average power at 100 MHz, reads and writes alternating | at most 500 | 479.17 | uW | tt | 479.17 | 479.17 | met on the schematic |
| Array standby leakage, fast corner, 85 C | at most 0.5 | 2.3202 | uA | ff_hot | 2.3202 | 2.3202 | missed on the schematic (stretch) |
| Standby controller, self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Standby controller outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Standby controller setup slack, slow and fast corners, 5% derate | at least 0 | 2.8124 | ns | tt | 2.8124 | 2.8124 | met |
| Standby controller hold slack, slow and fast corners, 5% derate | at least 0 | 0.1655 | ns | tt | 0.1655 | 0.1655 | met |
| Standby controller routed with no violation | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cells whose Q or QB differs from the stored word after standby and the first read, of 256 | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Wake-up from standby to the first correct read at ss, 1.08 V, 85 C, SLEEP falling 0.25 ns after a falling edge | at most 20 | 18.809 | ns | ss_cold temp=85 | 18.809 | 18.809 | met on the schematic |
| Macro supply current in standby with the clock running, holds on, averaged over two clock periods | at most 8 | 6.9936 | uA | ff_hot | 6.9936 | 6.9936 | met on the schematic |
| Correct DOUT bits of a read presented together with SLEEP | at least 16 | 16 | bits | tt | 16 | 16 | met on the schematic |
| Largest voltage across two terminals of a row-decoder device or a written N3, 40 mV under the 1.6 V limit of the kit's lv MOS | at most 1.56 | 1.5332 | V | ss_cold vdd=1.32 | 1.5092 | 1.5332 | met on the schematic |
| Largest voltage across two terminals of a row-decoder device or a written N3 when a row of zeros takes all ones | at most 1.56 | 1.5447 | V | ss_cold vdd=1.32 | 1.5123 | 1.5447 | met on the schematic |
| Write of a lone 1 over its inverse from WL at 50%, the far-end cell's N1, N2 and N3 shifted by 4 sigma together in the slowing direction, worst of the splits tried | at most 2 | 1.7572 | ns | ss_cold | 1.7572 | 1.7572 | met on the schematic |
| Static noise margin in hold of the schematic cell, the smaller of its two states, by equal noise sources in series with the gates of the storage pair | at least 300 | 356.33 | mV | ff_hot | 356.33 | 454.67 | met |
| Cells of the written row that end with the wrong value | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| Largest bump on a storage node of the rows beside the written row, of VDD | at most 10 | 4.5814 | % | tt | 3.8815 | 4.5814 | met on the schematic |
| Write driver released after the word line is below 10% of VDD | at least 0 | 0.37298 | ns | ff_hot | 0.37298 | 0.57176 | met on the schematic |
| Sense-amplifier trip point on one column, largest magnitude of 40 samples | at most 60 | 24.67 | mV | ff_hot sample 9 | 0.007 | 24.67 | met on the schematic |
| Write of 0 and of 1 from WL rising at ss, 1.08 V, 85 C, nominal models | at most 2 | 1.5865 | ns | ss_cold temp=85 | 1.5865 | 1.5865 | met on the schematic |
| Time from D8 falling, which clears the access flag, to the next rising clock edge, after a write and after a read | at least 2 | 3.2161 | ns | ss_cold temp=85 | 3.2161 | 6.8498 | met on the schematic |

Every binding row is met. The write at ss, 1.08 V, 85 C, whose write of 0 waited for V_S to
return through a delay chain that slows with temperature, takes 1.587 ns now that V_S returns a
fixed time after D1 through a poly resistor into a MIM capacitor (design notes, temperature-flat
timer stage; timer clear and the return of V_S). The access flag clears at least 3.2 ns before
the next edge, wake-up with SLEEP at its latest phase takes at most 18.81 ns, and the clock of
the control block is gated by READY, so the macro draws 6.99 uA in standby with the clock
running at ff_hot. The stretch row of standby leakage (2.32 uA), the findings of the design
review that wait for the model (C10 and C11) and the CI time budget stand in signoff/pending.
The write of 1 with mismatch, the write of one cell 4 sigma out and the device voltages with an
all-ones word are met with the cell sized to 4 sigma (design notes, write of 1 at 4 sigma). The
array alone (signoff/array.toml) passes DRC in the kit's KLayout deck, LVS and its standby
bench, and the own rule script finds every N+ area within 19.70 um of a substrate tie and no
wide-line spacing violation. The three planted faults of signoff/sram.toml and the layout fault
of signoff/array.toml were all caught. The datasheet (doc/datasheet.rst) gives the figures of the
same run per corner.

The average power row (479.17 uW at tt) is for the power bench's data, averaged over eight
cycles: four writes of words with eight of their 16 bits set (0xf00f, 0x9669, 0x0ff0, 0xa5a5)
over rows that hold the checkerboard, alternating with four reads of checkerboard rows that
return 0xaaaa and 0x5555 in turn, with a new address in all but one cycle. Data that inverts
every bit of each word written and of DOUT at each read, such as the checkerboard written over
its inverse or zeros written over ones, draws more than 0.5 mW.

## Tools

The project needs these tools, as installed on the machine it was built on:

- `signoff`, the sign-off command, which runs the testbenches at every corner and judges each
  figure against the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF
  OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45 with the d_cosim library for Icarus (ivlng), Icarus Verilog 13, Tcl 8.6 and make.
- OpenROAD, OpenSTA and Yosys with the kit's OpenROAD flow scripts under `$FLOW_HOME` (platform
  ihp-sg13g2), GNU time and PyYAML for the controller's flow.
- gnuplot, for the datasheet's plots only (`make model-records` and `make waveforms`).
- Magic 8.3 to draw the array, Netgen and KLayout for signoff's LVS and DRC, and a Python with
  KLayout's module (`$PYTHON_EXE`) for the rule script's tests and the layout figure.
- The ihp-sg13g2 kit under `$PDK_ROOT`.

## Layout

![The drawn array, whole and one cell](doc/fag9t_array.png)

layout/fag9t_array.tcl draws the cell once in Magic and tiles it 16 x 16, mirrored in both
directions, with a strap of substrate and well ties above and below the array (every N+ area
lies within 19.70 um of a tie, against the 20 um of LU.b, by the own rule script in the CI run
of commit 5e02a16). The cell is 4.735 x 2.320 um. N1 lies on its side under its 0.80 um gate,
and Q is wired along the top of the cell and QB along the bottom with the supplies between them,
so that the extraction gives 0.101 fF from Q to QB (design notes, write of 1 at 4 sigma). The
row lines (WL, RL, V_R and V_S) run on Metal3, the bitlines, VDD and VSS on Metal2. The figure
is rendered from the built GDS by doc/plot_layout.py.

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

Records that are too long for CI are make targets, and the datasheet quotes their results:

| Target | What it runs | CPU |
|---|---|---|
| `make model-records` | the model bench at tt, ss_cold and ff_hot, then the model's standby current from -40 to 85 C and its read access from 1.00 to 1.32 V, into doc/leakage_vs_temperature.png and doc/access_vs_supply.png | about 13 min |
| `make waveforms` | the read at ss, 1.08 V, 85 C and the write at ss_cold, rerun with their waveforms, into doc/bitline_split.png and doc/write_waveforms.png | about 8 min |
| `make supply-floor` | the pattern at tt (0.9 and 0.8 V) and at ss_cold (1.0 and 0.9 V) | about 2.5 h (1.3 h of wall time) |

The first two need gnuplot (Debian package gnuplot-nox), which CI does not install.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, the array generator and its output |
| layout/ | the Magic script that draws the array |
| rules/ | the own script that measures LU.b and the wide-line spacing rules on a GDS |
| rtl/ | the standby controller |
| model/ | the real-number model of the macro and its small testbenches |
| flow/ | the controller's OpenROAD flow script, its configuration, constraints and timing bench |
| benches/ | testbenches, the generator of the top-level ones, the offset search, the model bench and the controller's bench |
| records/ | the scripts behind the records that are too long for CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | known-answer tests of the measurements and of the rule script, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, the figures and the scripts that made them |

## CI time

`make test` runs the own tests, the own rule script and `signoff run` on each configuration.
In the CI run of commit faa7df9 on a machine of 8 cores, the whole `.ci/run` took 6,061 s
(about 101 minutes) and 720 CPU minutes, `make test` 6,058 s, and the configurations took:

| Configuration | Wall (s) | CPU (min) |
|---|---|---|
| signoff/array.toml | 75 | 3.8 |
| signoff/sram.toml | 5,879 | 714 |

The six pattern runs start first, so that the shorter runs fill the cores around them, and took
3,039 to 3,570 s each (about 5.4 CPU hours together). The spec check took 4,997 s and the three
planted faults 881 s. The CI run of commit 5e02a16, with the same decks, took 4,010 s and 469
CPU minutes (pattern runs 1,991 to 2,397 s), so every part ran about 1.5 times as long in the
later run. The budget of 45 minutes and 240 CPU minutes is missed, and ci_cpu_budget stands in
signoff/pending; the run of commit faa7df9 also ended just past the 100 minutes that a run is
kept under, inside the 120 minutes after which a run does not land. The CPU time of one run of
each bench and the attempts made are in the design notes (cost of a sign-off).
