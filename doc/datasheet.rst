Akimbo-Ram 64 x 4 SRAM
======================

Akimbo-Ram is a 64-word by 4-bit single-port SRAM macro for the SKY130 process, built for the
port-statistics and descriptor tables of an Ethernet switch. It reads in 4.5 ns at 1.8 V, has a
slower economy speed at 1.4 V that the MODE pin selects, and a sleep state that the port enters
during low-power idle and leaves within 30 ns.

Design
------

The array holds 16 rows of 16 logic-rule 6T cells. Each row carries four words, one in every
fourth column, so a 4:1 column mux serves each data bit. Address bits A[5:2] select the row and
A[1:0] the column. The periphery is transistor level and has no input registers: a static row
decoder with NAND3 wordline drivers, a column decoder, an inverter-chain timing block, and four
bit slices, each with precharge and equalize, the column mux, a write driver, a latch-type sense
amplifier and a quarter of the well switch. The wake sequencer is the only logic.

.. code-block:: text

     A[5:2] ──> rowdec ──── WL[15:0] ────> array 16 x 16 bitcell (NMOS body = VPW)
     A[1:0] ──> coldec ── CS[3:0], CS_B[3:0] ──┐          │ BL/BLB[15:0]      │ VPW
     CLK, CEN, WEN, MODE ──> timing ── WLEN ──> rowdec    v                   │
                               │ PCH_B, SAE, WDEN ──> bitslice x4 (bit b = columns 4b..4b+3)
     SLEEP, WAKE[1:0], RST_N ──> wakeseq ── CLAMP ──> timing     precharge, colmux,
                                           ── FBB ───> bitslice   writedriver, senseamp,
                                           ── READY ─> timing, pin  wellswitch ── VPW
     D[3:0] ──> bitslice ──> Q[3:0] (20 fF each)                 VPWB (0.3 V) ──┘

Forward-biased cell well
~~~~~~~~~~~~~~~~~~~~~~~~

Every cell NMOS sits in one p-well over deep n-well, which is tied to VDD. While the macro is
active the well switch connects that well (VPW) to the 0.3 V pin VPWB. The forward bias lowers
the threshold of the pass gates and pull-downs, so a cell discharges its bitline faster and a
write flips it more easily. In sleep the switch grounds the well, which raises the thresholds
again and cuts the array's leakage. The well and its 1330 um2 junction to the deep n-well are
planned at about 1.4 pF, which each quarter of the switch drives through 2 kOhm or less, so the
well settles within the first cycle after wake. Every access pulls charge from the well through
the bitline swings, and the full-rate and economy benches print the dip of VPW below VPWB that
results.

Sense path
~~~~~~~~~~

A read lets the selected cell discharge one bitline for a short wordline pulse. A read delay
that starts with PCH_B ends the pulse, one pair of inverters longer in economy, where the cells
are weaker. Its falling edges carry the delay in long nfets and its rising edges are fast, so that
the pulse follows the cell's nfet current over the skewed corners. SAE fires three gates after
WLEN falls, once the wordline is off. In that time the selected bitlines share their charge with
the data lines through the column mux, whose low-vt pmos conducts over the whole swing, so the
amplifier decides the bitlines' own differential, and no cell pulls a line while it decides. The
amplifier is a gate-input latch, so its inputs neither load nor disturb the lines. It has no
trim, so its offset enters every read margin untrimmed. Its output sets an SR latch, which drives
Q and holds it until the next read completes. The MODE select of the timing block lengthens the
read and the write pulses in economy.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - A rising edge starts an access when CEN is low and READY is high
   * - CEN
     - input
     - Chip enable, active low
   * - WEN
     - input
     - Write enable, active low
   * - A[5:0]
     - input
     - Address. A[5:2] selects the row and A[1:0] the column of each bit
   * - D[3:0]
     - input
     - Write data
   * - Q[3:0]
     - output
     - Read data, held until the next read completes. Writes leave it unchanged
   * - MODE
     - input
     - 0 for full rate (VDD 1.62 to 1.98 V, 100 MHz), 1 for economy (VDD 1.33 to 1.47 V,
       25 MHz)
   * - SLEEP
     - input
     - 1 requests sleep and 0 requests wake, sampled on the falling edge of CLK
   * - WAKE[1:0]
     - input
     - Falling edges counted before READY rises, the release edge included. Tie to 2 at full
       rate and 1 in economy. 0 counts as 1
   * - RST_N
     - input
     - Asynchronous reset of the wake sequencer, active low. Reset leaves the macro asleep
   * - READY
     - output
     - High while accesses are accepted
   * - VDD, VSS
     - supply
     - Core supply and ground. The deep n-well is tied to VDD
   * - VPWB
     - supply
     - 0.3 V well bias

Operation
---------

Read and write
~~~~~~~~~~~~~~

A read starts at the rising edge of CLK. PCH_B rises to end precharge, the selected wordline
rises, and the selected cell discharges one bitline of its column. At the read tap the wordline
falls, the bitlines and data lines settle, SAE fires, the amplifier resolves the data lines, and
the output latch drives Q.
Precharge resumes at the end of the access, before CLK falls. A write takes a longer pulse, from
the write tap, with the write driver enabled, which pulls one data line low through the selected
column. The cells of the selected row in the other three columns of each bit are half-selected,
with their bitlines floating near VDD.

A, D, WEN and CEN must be stable from 0.5 ns before the rising edge of CLK until its falling
edge. An access requested while READY is low, or with CEN high, is ignored, and the cells and Q
keep their values. A0 and A1 select the column without a latch, so after a change of column the
old column is deselected while the new access has begun. With the address settling 0.5 ns before
CLK, a write that follows an access to another word of the same row writes its own word alone:
the old column's select falls at least 0.23 ns before the write driver is enabled, in both modes
at every corner (rows column_change_write and column_change_write_economy, sign-off run of commit
d463466).

Sleep and wake
~~~~~~~~~~~~~~

The wake sequencer samples SLEEP on each falling edge of CLK. At the falling edge that finds
SLEEP high while the macro is active, READY falls, CLAMP rises to hold precharge on and block the
wordlines, and FBB falls to ground the well. The access started half a cycle before has already
ended, because every wordline pulse ends before CLK falls. In sleep CLK may stop.

At the falling edge that finds SLEEP low while asleep, CLAMP falls and FBB rises, and READY
rises at the falling edge that completes WAKE counts. With WAKE at 2, READY rises one cycle
after the release edge while CLK is low, and the next rising edge starts the first access. SLEEP
released just after a falling edge is the worst case, so the wake time is at most 25 ns plus the
access time. SLEEP raised during the count ends the wake at once. MODE and the supply change only
while the macro is asleep. At full rate SLEEP may change at any time except within 0.5 ns of a
falling edge of CLK, and RST_N must be released no nearer than 2 ns to one. In economy the cells
of the sequencer are slower, so SLEEP must keep 2 ns and RST_N 5 ns from a falling edge, which
costs nothing at a 40 ns clock period.

Timing
------

.. code-block:: text

   CLK      ___/‾‾‾‾‾‾‾‾\________/‾‾‾‾‾‾‾‾\________/‾‾‾‾‾‾‾‾\______
   CEN      ‾\___________________________________________________
   WEN      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   A        =X== read A0 ====X== write A1 =====X== read A1 =======
   D        ================X== D1 ===========X===================
   Q        ====== old ==X=== Q(A0) ===================X== D1 ====
                 |<-tacc->|                    |<-tacc->|
            setup 0.5 ns before each rising edge, hold to the falling edge

   CLK      ‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾
   SLEEP    ‾‾‾‾‾‾‾‾‾‾‾\_________________________________________
   CLAMP    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________________   at F0
   FBB      ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   at F0
   READY    ______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   at F1 (WAKE = 2)
   Q        =================================X== first read ======
                        |<------- wake time, at most 30 ns ------->|

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Parameter
     - Full rate
     - Economy
     - Unit
   * - Clock frequency, at most
     - 100
     - 25
     - MHz
   * - Setup of A, D, WEN and CEN before the rising edge of CLK
     - 0.5
     - 0.5
     - ns
   * - Hold of A, D, WEN and CEN after the rising edge of CLK
     - to the falling edge
     - to the falling edge
     -
   * - Access, CLK at 50% to Q at 50% into 20 fF, at most
     - 4.5
     - 12
     - ns
   * - Wake, SLEEP released to the data of the first read at Q, at most
     - 30
     -
     - ns
   * - SLEEP stable around each falling edge of CLK, before and after
     - 0.5
     - 2
     - ns
   * - RST_N released before or after a falling edge of CLK, at least
     - 2
     - 5
     - ns

Electrical characteristics
--------------------------

The table holds every row of the sign-off configuration with its limit, the worst figure and
where it fell, and the margin to the limit. signoff words a status "on the schematic" while any
block of the macro has no layout. In every whole-macro bench the four bit slices are the drawn
slice's extraction and the other blocks their schematics, as the source column says.

.. include:: electrical.rst

.. image:: access_time.png
   :alt: access time against corner in both modes

.. image:: wake_time.png
   :alt: wake time against corner

Real-number model
-----------------

``rtl/akimbo_ram_model.sv`` has the macro's pins and gives Q its access time as three delays
summed by mode: CLK to the selected wordline, wordline to SAE, and SAE to Q into 20 fF. READY
comes from the wake sequencer's own RTL with the delay of its output buffer. Q is unknown until
the first read after reset, and an access whose inputs move within the 0.5 ns setup or before
the falling edge returns or writes unknown data. While SLEEP is unknown, READY and Q are
unknown, and Q stays unknown until the next read.

The model's parameter CORNER selects one of the parameter sets in ``rtl/akimbo_ram_corners.sv``
(tt, ss_cold, ff_hot, fs_hot or sf_cold) and defaults to ss_cold, the slowest. That file is
generated by ``make model-params``, which runs the model bench at the five corners. The model
bench takes the three delays of each mode from block runs of the timing block, decoders and the
drawn slice, runs the model in Icarus with them, and compares its access with three reads of the
whole macro in each mode (row model_agreement). It also runs the model with its committed set
for the corner and compares that with the same reads (row model_shipped_agreement), so a set
left stale by a change of the circuits fails. The electrical table gives the worse mode's
error at each corner, and the run records give the delays.

The wake sequencer is checked by the logic bench around the model in Icarus (every sequence of
the operation section, row logic_bench) and by a reset test (row logic_reset). The reset test
holds every output to its designed value right after reset, after the first falling edge and
after the first read: CLAMP, FBB and READY at their levels, and Q unknown until the first read.
A second model in the same test has SLEEP on an undriven wire, and its READY and Q must be
unknown throughout, its CLAMP and FBB from the first falling edge. Any other value counts. It is placed and routed by the kit's stock OpenROAD flow on sky130hd, timed at the
slow and fast corners with a 5% derate (rows flow_routing, flow_setup and flow_hold).

Corners and mismatch
--------------------

Every row runs at five corners of the kit's models unless the table says otherwise: tt at 1.8 V
and 27 C, ss_cold and sf_cold at 1.62 V and 0 C, fs_hot at 1.62 V and 85 C, and ff_hot at 1.98 V
and 85 C. In this kit's models fs is slow NMOS with fast PMOS and sf the reverse. The economy
rows run from each corner's economy supply (1.4 V at tt, 1.47 V at ff_hot and 1.33 V at the
other three). The margin rows run 30 seeds of the kit's mismatch models on every device of one bit
slice with its column of cells, at fs_hot and sf_cold in both modes, and the project adds rows
at the corners where the nominal runs put a figure's worst: the disturb at ff_hot at full rate
and the write level at tt in economy. The timing block's rows run at both ends of the
temperature range in both modes.

.. image:: margins_seeds.png
   :alt: write level and disturb of every seed

.. image:: read_margin_seeds.png
   :alt: read margin and sense amplifier offset of every seed

The margins bench reads each value with the neighbours in its row that take the most from it.
In the sign-off run of commit d463466 the data lines carried 92.7 to 99.7% of the selected
bitlines' differential at SAE at the five corners in both modes, and the differential was 226.0
to 469.8 mV (nominal runs). Over the 30 seeds of each margin corner and mode the sense
amplifier's offset had a sigma of 7.8 to 9.3 mV, within the 12 mV that it is sized for, and a
mean of -1.2 and 6.2 mV at full rate and 16.7 and 24.2 mV in economy (fs_hot and sf_cold), where
the drawn slice's pairs add a systematic part. The read margin, mean minus three sigma, is 109.7
mV at the worse of its corners (fs_hot in economy) against the row's 40 mV. It has not been run
at ff, 0 C and 1.33 V in economy, where the nominal differential is least over the
specification's ranges (129.5 mV, crossings in the run records). Its spread over the seeds (27.8
to 54.0 mV sigma) is mostly that of the differential at SAE, through the mismatch of the cell and
of the timing block's read delay, which were not run apart (open items below), not that of the
offset. Of the five corners, the nominal runs put the least differential at fs_hot in economy.

Benches simulate the whole macro: the timing block, decoders, array and wake sequencer as
their schematics with estimated wire loads, and the four bit slices as the extracted netlist of
the drawn slice (capacitance only). The wake sequencer runs as its SystemVerilog in Icarus
inside ngspice, behind the kit's buffers. The model's row compares the real-number model with a
short transistor read of the whole macro at each corner.

Layout of the bit slice
-----------------------

.. image:: bitslice_layout.png
   :alt: the drawn bit slice

The bit slice is drawn by ``layout/bitslice.tcl`` in Magic from the kit's device generators:
four columns of precharge and equalize and the 4:1 mux on the array's 2.4 um column pitch, the
write driver, the sense amplifier and a quarter of the well switch. The sense amplifier is drawn
as a mirror image about one axis, so that each net of a pair sees the same devices and wiring as
its twin. The input pair and the latch pairs are interdigitated between dummies in one
orientation. The slice's own configuration checks DRC (0 errors), LVS (match) and one row on the
slice alone, SAE to Q into 20 fF.

Not met or not built
--------------------

The pending list of the sign-off configuration:

.. include:: open_items.rst

Every stretch row is met. The margins bench fires SAE within 23.7 ps of the whole macro's reads,
from the wordline, at tt, ss_cold and ff_hot in both modes once both take fine steps around the
reads (the project's row sae_match). The full-rate and economy benches keep their coarser steps,
which place SAE late, so their access times err on the slow side and the differentials at SAE
that they print err high. The routed sequencer has no LVS, because the stock flow's ``make lvs`` fails as installed.
