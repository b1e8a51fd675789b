fag9t_packet_sram
=================

fag9t_packet_sram is a 256-bit synchronous SRAM hard macro, organised as 16 words of 16 bits,
for the packet buffer of a duty-cycled 2.4 GHz radio on IHP SG13G2. It runs from one supply of
1.08 to 1.32 V on the kit's sg13_lv MOS over -40 to 85 C, with a 100 MHz clock. Every access
takes one clock cycle. A standby mode keeps the stored words while the array's row source
lines and bitlines are held at VDD.

The array of 16 x 16 nine-transistor cells is drawn in Magic and extracted with its wiring and
coupling capacitance. The row decoder, the column circuits, the sense amplifiers and the sense
timer are transistor netlists, the control block uses the kit's standard cells, and the standby
controller is synthesisable SystemVerilog. All figures below come from the extracted array
with the schematic periphery unless marked as model figures.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, the rising edge starts an access
   * - EN
     - input
     - an access takes place in this cycle, ignored while READY is low
   * - WE
     - input
     - 1 writes DIN to the whole word, 0 reads
   * - ADDR[3:0]
     - input
     - word address
   * - DIN[15:0]
     - input
     - write data
   * - DOUT[15:0]
     - output
     - read data, held until the next read
   * - SLEEP
     - input
     - standby request, sampled at the falling edge of CLK
   * - READY
     - output
     - accesses are accepted, changes at the falling edge of CLK
   * - RST_N
     - input
     - asynchronous reset of the standby controller, active low
   * - VDD, VSS
     - supply
     - one supply for the array and the periphery

Operation
---------

ADDR, EN, WE and DIN are captured at the rising edge of CLK together with READY. Their setup
and hold times are not characterised. The clock reaches the input registers through the kit's
clock-gating cell and a buffer, so the registers sample a little after the edge at the pin, and
an input that changes just after the rising edge of CLK can be captured with its new value. Every
bench of the macro's netlist changes ADDR, EN, WE and DIN 4 ns before the rising edge. A captured
access sets the access flag, which starts the timer. Its taps D1 to D8 time every step of the
access. Seven of them come from a delay chain, and D5, which ends the write assist, comes from D1
through a poly resistor and a MIM capacitor, so that its delay holds from -40 to 85 C. D8 clears
the flag, and every tap then falls at once, so the flag is clear at least 2 ns before the next
rising edge at every corner. Precharge of the bitlines is off while the flag is set.

In a read, the row's read line RL rises and its read foot V_R falls from D1, one bitline of
each column is discharged by the selected cell's read stack, SAE fires at D3, the StrongARM
sense amplifiers decide, and their set-reset latches drive DOUT. RL and V_R return at D4, once
the amplifiers have decided, and SAE falls at D7. DOUT
changes only in read cycles, so it holds through writes, idle cycles and standby.

In a write, the write driver takes BL to the data for the whole access. The row's V_S (the
source of the pull-up of QB) falls from D1 to D5, the word line rises at D2, the boost lifts it
above VDD from D3 to D6, and it falls at D7. V_S returns with the word line still high.

.. list-table:: Cycle
   :header-rows: 1

   * - Cycle
     - EN
     - WE
     - Result
   * - read
     - 1
     - 0
     - DOUT takes the word at ADDR within the read access time
   * - write
     - 1
     - 1
     - the word at ADDR takes DIN, DOUT holds
   * - idle
     - 0
     - x
     - nothing changes
   * - standby
     - x
     - x
     - READY low, EN ignored, stored words kept

::

    CLK     __/~~~~~~~~~\_________/~~~~~~~~~\_________/~~
    ADDR    X==A0=======X=========X==A1=======X=========X
    EN,WE   X==read=====X=========X==write====X=========X
    D1..D8     |D1 D3 D4 D5 D8|       |D1 D2 D3 D5 D7 D8|
    RL,V_R  ______/~~~~\___________________________________
    SAE     _________/~~\__________________________________
    DOUT    ==old==========X==word A0======================
    V_S     ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______/~~~~~~~~~
    WL      ________________________________/~~~~~~~\______
    SLEEP   ______________________________________/~~~~~~~~
    READY   ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\__  (falling edge)

Standby
~~~~~~~

The standby controller runs on the falling edge of CLK. When it samples SLEEP high it drops
READY, and at the next falling edge, with the access in flight long finished, it holds V_R and
V_S of every row at VDD and keeps precharge on, so that no bitline current flows through the
read stacks. When it samples SLEEP low it releases the holds and raises READY at the same edge,
so the first access starts at the next rising edge. READY also gates the clock of the control
block's registers through the kit's clock-gating cell, whose latch is open while CLK is low, so
nothing in the control block switches in standby. A read presented together with SLEEP
completes before the holds act.

A SLEEP that falls just after a falling edge, as from a host on another clock, is sampled only
at the next one, and the first read then ends one and a half periods plus the read access after
SLEEP falls. At that phase the first correct read came 18.21 ns after SLEEP at ss_cold, 18.81 ns
at ss, 1.08 V, 85 C and 16.85 ns at ff_hot in the CI run of commit 5e02a16, against 20 ns. A SLEEP that falls just after a
rising edge is served half a period sooner.

.. list-table:: Standby timing at the falling edges of CLK
   :header-rows: 1

   * - Falling edge
     - SLEEP sampled
     - READY
     - PCH_HOLD, VS_HOLD, VR_HOLD
   * - n
     - 1
     - falls
     - low
   * - n + 1 and later
     - 1
     - low
     - high
   * - m
     - 0
     - rises
     - fall

RST_N low sets READY high and the holds low at once.

The standby current is drawn from VDD with the holds on. With the clock running it is averaged
over two clock periods of the wake bench, and with CLK held low over 10 ns at the end of a 1 us
run of the leakage bench, which also gives the array's own current
(``signoff sim signoff/sram.toml wake --corner CORNER --samples 0`` and ``signoff sim
signoff/sram.toml leakage --corner CORNER``, with ``--at temp=-40,85`` at ss_cold, on commit
caf57eb, which has the clock gate and the chain timer; the CI run of commit 5e02a16 gave 6.99 uA
with the clock running at ff_hot):

.. list-table:: Standby current
   :header-rows: 1

   * - Corner
     - Clock running (uA)
     - CLK low (uA)
     - Array alone (uA)
   * - ss_cold, -40 C
     - 1.21
     - 0.013
     - 0.0017
   * - ss, 1.08 V, 85 C
     - 1.34
     - 0.085
     - 0.031
   * - ff_hot
     - 6.87
     - 5.19
     - 2.32

The running clock adds about 1.2 uA at 1.08 V and 1.45 uA at 1.32 V for the inner clock nodes
of the gating cell. The figures with the clock running still hold some current of the start of
the bench, about 0.2 uA at ff_hot, and at ss_cold, -40 C the figure with CLK low is about 3 nA
above a 5 us run. The own row standby_current holds the figure with the clock running to at most
8 uA at ff_hot.

Results
-------

The tables hold the figures of the sign-off of signoff/sram.toml, one column per corner. The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, resistors and capacitors worst), ff_hot
(1.32 V, 85 C, best), sf_hot (1.08 V, 85 C) and fs_cold (1.08 V, -40 C). Each read row also
runs at the other end of the temperature range, which covers ss at 85 C. The device voltage row
runs at 1.32 V at every corner. The write row runs 20 mismatch samples at ss_cold, sf_hot and
fs_cold, the sense offset rows 40 samples at every corner.

.. include:: datasheet_results.rst

In that run every binding row is met and signoff/sram.toml ends SIGNOFF PASS. The stretch row
of standby leakage is missed (2.32 uA against 0.5 uA at ff_hot) and stands in signoff/pending.
The write of 1 is met with the cell sized to 4 sigma: the slowest of 20 samples writes in
1.836 ns at ss_cold, 1.339 ns at sf_hot and 1.427 ns at fs_cold, and a lone 1 whose N1, N2 and N3
are 4 sigma out writes in 1.757 ns at ss_cold (own row write_sigma). The write at ss, 1.08 V,
85 C takes 1.587 ns (own row write_time_slow_hot), because V_S now returns a fixed time after D1
(design notes, timer clear and the return of V_S). With all ones written over all zeros at
1.32 V the row decoder and the written N3 see at most 1.545 V (ss_cold), and with the
checkerboard and the lone 1 at most 1.533 V (ss_cold), against the own 1.56 V. The access flag
clears at least 3.216 ns before the next rising edge (ss, 85 C). Wake-up with SLEEP at its
latest phase takes at most 18.81 ns (ss, 1.08 V, 85 C), and the macro draws 6.99 uA in standby
with the clock running at ff_hot (own rows wake_up_hot and standby_current).

The average power of 479.2 uW at tt in the CI run of commit 5e02a16 is for the power bench's
data, averaged over eight cycles: four writes of words with eight of their 16 bits set (0xf00f,
0x9669, 0x0ff0, 0xa5a5) over rows that hold the checkerboard, alternating with four reads of
checkerboard rows that return 0xaaaa and 0x5555 in turn, with a new address in all but one
cycle. Data that inverts every bit of each word written and of DOUT at each read, such as the
checkerboard written over its inverse or zeros written over ones, draws more than 0.5 mW.

The static noise margin in hold of the schematic cell is at least 356 mV (ff_hot, a stored 0),
against the own 300 mV; it is 424, 455, 370 and 422 mV at tt, ss_cold, sf_hot and
fs_cold.

Model
-----

model/fag9t_model.sv is a timed real-number model of the macro with the same ports and a real
output I_VDD. It contains the standby controller itself and models the analog path by its
equations:

- read access = t_clk_start + 3 t_stage + t_sae + t_sense + tau ln(200 mV / split) + t_out,
  with the split at SAE equal to i_read (SAE - RL) / C_BL,
- write done at WL + t_cell_write, WL at D2 + t_wl,
- standby current 256 i_cell(T), i_cell(T) = i_cell(T0) exp(-(Ea / k)(1 / T - 1 / T0)),
- delays scaled with the supply by the alpha-power law.

The model bench (benches/model.tcl) measures the parameters at each corner on the blocks
themselves: the control block and timer with the row decoder, column circuits and sense
amplifiers as loads, the row decoder with the drawn array, 16 sense amplifiers with their output
loads, one cell in standby at -40 C, the corner's temperature and 85 C, and the timer at 0.9,
1.0 and 1.1 of the supply. It then runs the model's read in Icarus and a read of the whole macro
with the extracted array at the same corner, and prints the error of the model's access time.
The rows "Model read access", "Macro read access" and "Model access error" of the results table
come from that bench; the limit is 10%.

The model's split is an upper bound, because i_read is taken with RL at VDD and V_R at VSS from
the start, while the real row lines ramp. It enters the access time only through the logarithm
of the StrongARM's regeneration, which is why the access agrees to a few per cent.

Records made with the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: leakage_vs_temperature.png

Array standby current of the model against temperature at tt (1.2 V), ss_cold (1.08 V) and
ff_hot (1.32 V).

.. image:: access_vs_supply.png

Read access of the model, clock edge to DOUT, against supply at each corner's temperature.

Both plots come from ``make model-records`` (records/model_records.tcl), which runs ``signoff
sim signoff/sram.toml model --corner CORNER`` at tt, ss_cold and ff_hot on the netlists of
commit 9f67f8a and sweeps the model with each corner's parameters. They are model figures, not
transistor runs. At ff_hot, 85 C the model gives 2.33 uA, beside the 2.40 uA of the leakage
bench in the CI run of the same commit.

Lowest supply
~~~~~~~~~~~~~

``make supply-floor`` runs the checkerboard pattern and its inverse on the extracted macro
below the specified supply, in steps of 0.1 V (transistor runs, netlists of commit 9f67f8a, the
cell sized to 4 sigma; the first cell gave the same counts on the netlists of commit ca70603).
Failures are part of the record:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Bits correct of 512
   * - tt, 27 C
     - 1.0
     - 512 (stretch row pattern_1v0, every CI run)
   * - tt, 27 C
     - 0.9
     - 320
   * - tt, 27 C
     - 0.8
     - 264
   * - ss_cold, -40 C
     - 1.0
     - 512
   * - ss_cold, -40 C
     - 0.9
     - 256

The macro therefore reads and writes correctly down to 1.0 V at both corners, and fails at
0.9 V at both.

How the cell is sized
---------------------

The cell has nine transistors. P1 and N1 drive Q, P2 and N2 drive QB, and P2 sources from the
row's V_S line instead of VDD. N3 connects Q to the single bitline BL and is the only write
device. N4 with N6 (gate QB) and N5 with N7 (gate Q) are two read stacks from BL and BLB to the
row's V_R, switched by RL.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - P1
     - 0.30/0.13
     - weak pull-up of Q, so that N3 wins a write of 0
   * - P2
     - 0.60/0.13
     - pull-up of QB from V_S, twice P1 because QB carries the long N1 gate and the wide N2
       drain: the dip frees QB faster, and QB rises faster once V_S returns (design notes,
       write of 1 at 4 sigma)
   * - N1
     - 0.15/0.80
     - narrow and long, so that N3 can lift Q against it in a write of 1, with a threshold sigma
       of 11.3 mV instead of 27.9 mV at minimum size
   * - N2
     - 1.50/0.13
     - pulls QB down fast once N3 has lifted Q past Vtn, threshold sigma 8.8 mV
   * - N3
     - 1.50/0.13
     - the write access, gate on the boosted word line
   * - N4 to N7
     - 0.30/0.13
     - read stacks, sized for the bitline split alone

Write of 0. N3 (1.50/0.13) pulls Q down against P1 (0.30/0.13). The width ratio of 5 and the
higher mobility of the NMOS make this write easy at every corner. QB can only rise once V_S has
returned, so the write of 0 completes shortly after D5.

Write of 1 with one NMOS. A single NMOS passes a 1 poorly, and N3 must lift Q against N1 until
N2 takes over. The cell therefore combines three measures. N1 is narrow and long, with a W/L
about a sixtieth of N3's, and N2 is as wide as N3. The row's V_S falls while the word line
rises, which takes away the pull-up of QB,
so QB drops towards Q + abs(Vtp) and N1 weakens. The word line is bootstrapped above VDD by a
capacitor kicked at D3, so N3 drives well above threshold. Probes of one row at ss, -40 C,
1.08 V showed that no width of N3 writes a 1 with the word line at VDD, while N3 at 1.5 um wrote
95 of 96 cells at 1.24 V and all at 1.28 V (design notes, write of 1 at ss, -40 C).

V_S as the row write assist. V_S is low only on the row being written, from D1 to D5, and at VDD
in hold, read and standby. D5 comes from D1 through the timer's temperature-flat stage, so the
dip is as long at 85 C as at -40 C. The margin of the assist is the write time against the 2 ns
of the specification: in the CI run of commit 5e02a16 the slowest of 20 samples took 1.836 ns at
ss_cold, 1.339 ns at sf_hot and 1.427 ns at fs_cold, and the write at ss, 1.08 V, 85 C took
1.587 ns. The model bench of the CI run of commit 9f67f8a puts the nominal write at tt at about
1.26 ns from WL (t_cell_write). The write of 1 at ss_cold, which the boost alone could not close
for the first cell, has 0.24 ns left with one cell 4 sigma out (1.757 ns), because the cell's N1
is long, N2 wide and Q and QB are drawn apart. The one 4.5 um boost capacitor keeps the row
decoder at or under 1.545 V at 1.32 V at every corner.

Read stacks sized for bitline split. Each read stack of two 0.30/0.13 um devices carries the
read current i_read (about 61 uA at tt) onto a bitline of about 37 fF (drawn array, precharge,
write driver and sense input), both from the model bench of the CI run of commit 9f67f8a. SAE
fires two timer stages after RL rises, and in the CI run of commit 5e02a16 the smallest split at
SAE is 343 mV at
ss_cold, -40 C, against the 120 mV of the specification and a sense offset sigma of at most 9.6
mV. The read stacks never connect to Q or QB through a channel, so a read cannot disturb the
cell.

.. image:: bitline_split.png

BL0, BLB0 and SAE in the first read of the read bench at ss, 1.08 V, 85 C, the slowest read,
with the split at SAE marked.

.. image:: write_waveforms.png

WL and V_S of row 6 and the storage nodes of column 0 (written to 0) and column 1 (written to 1)
in the write bench at ss, 1.08 V, -40 C, nominal models. The write of 0 completes when V_S
returns.

Both come from ``make waveforms`` (records/waveforms.tcl), which reruns the decks of ``signoff sim
signoff/sram.toml read --corner ss_cold --at temp=85`` and ``write --corner ss_cold --samples 0``
with their waveforms written out, on the netlists of commit 9f67f8a (extracted array): access
3.856 ns with the smallest split 548.7 mV, and the write of row 6 in 1.817 ns from WL rising.

Leakage with subthreshold behaviour. In standby, WL and RL are at VSS, V_S, V_R and both
bitlines at VDD. The read stacks then have no voltage across them, and a cell leaks through the
off devices of its two inverters and through N3, whose drain on BL is at VDD. With the first
cell, at ff, 85 C a cell holding 0 leaked 5.7 nA, of which 3.0 nA flowed from BL through N3 into
Q, and a cell holding 1 leaked 2.3 nA (design notes, standby leakage at ff, 85 C). These are
subthreshold currents, I = I0 exp((Vgs - Vt) / (n kT / q)), which rise steeply with temperature
because Vt falls and kT / q grows. The model bench fits the cell's leakage between -40 and 85 C
to an activation energy of about 0.19 eV; in the CI run of commit 9f67f8a a cell of the cell
sized to 4 sigma leaks about 0.17 nA at tt, 27 C and 9.1 nA at ff_hot, 85 C, so the array's 256
cells draw about 2.3 uA there (2.40 uA in the leakage bench of the same run), against the
stretch target of 0.5 uA. The wider N2 and P2 of that cell leak more than the first cell's (1.10
uA). A longer NMOS leaks more at these lengths in this kit, so the cell keeps its devices other
than N1 at minimum length, and N1 is long for the write of 1 alone; a source-biased array ground
that reached 0.42 uA on the schematic array with the first cell is described in the design notes
and waits for a drawn array with its own ground.

Layout
------

.. image:: fag9t_array.png

The drawn array and one cell, rendered from the built GDS by doc/plot_layout.py.

The cell is drawn once in Magic and tiled 16 x 16, mirrored in both directions, with a strap of
substrate and well ties above and below the array. The row lines run on Metal3, the bitlines,
VDD and VSS on Metal2. The array passes the kit's DRC and LVS in signoff/array.toml.
