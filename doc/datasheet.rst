biequad datasheet
=================

biequad makes the forwarded I/Q clock of a die-to-die link, 400 to 600 MHz with a 0.5% down-spread, from
a 50 MHz reference on SKY130 at 1.8 V. A charge-pump PLL locks a three-stage differential ring at twice
the output frequency, and a CML divide-by-2 with a negative-gm (NG) cell on the node between its
shunt-peaking coil and its load resistor makes I and Q. The NG cell's 3-bit bias code tunes the
divider's self-resonant frequency, and code 0 turns the cell off and raises the latch tail (the
fallback).

The ring has eight capacitor bands, switched from a thermometer decoder so that they step by equal
ratios, and a coarse tail trim. TRIM switches a third branch onto each stage's tail, which copies
10.7% of both tail parts (about 55 uA a stage), so every band runs 4.9 to 5.9% faster, about half a
band step. Because the control part of the tail grows with the fixed part, the gain across the
window rises by only 3.1 to 4.3%. The sixteen settings interleave in frequency and are numbered by
a 4-bit band code, 2 x capacitor band + TRIM, from 0 (slowest) to 15 (fastest). For example, band
code 9 is capacitor band 4 with the trim on. Between VREF_LO + 60 mV and VREF_HI - 60 mV code 0 runs
0.637 to 0.700 GHz and code 15 runs 1.359 to 1.478 GHz at tt. The trim adds 0.33 mW at tt (ring
bench, ecd6eec).

Every figure below names its source: schematic (transistor netlists with junction areas and estimated
wire loads, simulated in ngspice 45 with the kit's models), extracted (the same, with the divider's
netlist extracted from its layout in place of its schematic) or model (the phase-domain model at the
corner's block measurements). From commit f2ca542 on, every bench that holds the divider (ring, div,
quad, loop, fallback and the model's block measurements) simulates its extracted netlist. The corners are those of the locked limits: tt (1.8 V, 27 C), ss (1.71 V,
125 C, high R and C) and ff (1.89 V, -40 C, low R and C).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V plus or minus 5%, -40 to 125 C
   * - REF
     - input
     - 50 MHz reference, CMOS
   * - CKI, CKQ
     - output
     - I and Q link clocks, CMOS, held low while OE is low; each is loaded by a clkbuf_8 and 100 fF in
       every bench
   * - FB
     - output
     - feedback clock (MMD output), runs while OE is low
   * - RATIO3..0
     - input
     - MMD ratio from the modulator, 6 to 15
   * - BAND3..0, NG2..0, ICP5..0
     - input
     - ring band code (BAND3..1 the capacitor band, BAND0 the coarse trim), NG code and pump current trim
   * - OE, RST, PRE, PREB, SEL1..0
     - input
     - link clock enable, PFD reset, filter preset and preset level
   * - VLO, VHI
     - output
     - VCTRL below VREF_LO or above VREF_HI
   * - VCTRL
     - probe
     - control voltage

The logic adds the pins below. Its registers are described in "Calibration and lock logic", section
Registers.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RESET_N
     - input
     - asynchronous reset, also the APB reset
   * - PSEL, PENABLE, PWRITE, PADDR4..0, PWDATA31..0
     - input
     - APB3, clocked by REF
   * - PRDATA31..0, PREADY, PSLVERR
     - output
     - APB3
   * - LOCK
     - output
     - loop locked, cleared at once when REF stops
   * - REF_LOST
     - output
     - no REF edge for 8 FB cycles

Performance
-----------

Each figure below was made by ``signoff sim signoff/biequad.toml BENCH --corner C`` on the commit
named in the run column, one corner a run, on the netlists named there, by the phase-domain model at
that corner's block fits (model) or on the RTL (logic). The div rows come from ``make layout-compare``,
and the quad rows at ss and ff from ``make quad-corners``. A row whose run predates the layout
(f2ca542) was simulated with the divider's schematic. The CI sign-off run repeats every bench at every
corner of its rows on the extracted divider.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source and run
   * - Ring, lowest frequency, capacitor bands (GHz)
     - at most 0.8
     - 0.599
     - 0.508
     - 0.719
     - ring bench with the extracted divider as its load, CI run of d70e6f3
   * - Ring, highest frequency, capacitor bands (GHz)
     - at least 1.2
     - 1.472
     - 1.238
     - 1.765
     - ring bench, as above
   * - Ring, worst band overlap, capacitor bands (%)
     - at least 10
     - 52.18
     - 33.66
     - 63.50
     - ring bench, as above
   * - Ring, overlap of adjacent band codes' inner window ranges (%)
     - at least 0.5
     - 3.57
     - 1.17
     - 6.30
     - ring bench, as above
   * - Ring, lock voltage inside the preset window (mV)
     - at least 60
     - 165.9
     - 163.8
     - 132.8
     - ring bench, as above
   * - Ring, gain spread over VREF_MID plus or minus 0.25 V (%)
     - design target 5
     - 4.35
     - 4.65
     - 6.03
     - ring bench, as above
   * - Ring swing at CKP and CKN with the divider attached (mV pp, one side)
     - printed only
     - 196.5
     - 208.0
     - 180.2
     - ring bench, as above
   * - Ring sensitivity to IB_RING (MHz per uA) and bias filter corner (kHz)
     - printed only
     - 46.1, 12.1
     - 37.6, 10.5
     - 52.8, 14.0
     - ring bench, as above
   * - Divider range in NG mode at the searched code 4 (GHz)
     - 0.8 to 1.25
     - 0.6017 to 1.4531
     - 0.5992 to 1.3240
     - 0.7151 to 1.4565
     - extracted, div bench driven by the ring, ``make layout-compare`` on 1bea21f
   * - Divider range in NG mode at ff, 125 C, 1.71 V (GHz)
     - 0.8 to 1.25
     -
     -
     - 0.6439 to 1.4498
     - extracted, div bench, as above
   * - Band search code 4 at each capacitor band's bottom and top (points that fail)
     - 0
     - 0 of 17
     - 0 of 17
     - 0 of 17
     - extracted, div bench, as above
   * - Divider range in fallback, code 0 (GHz)
     - printed only
     - 0.7048 to 1.2021
     - 0.7041 to 1.2040
     - 0.7144 to 1.2037
     - extracted, div bench, as above
   * - Divider tail saving against the fallback (%)
     - at least 20 (stretch)
     - 6.54
     - 4.34
     - 7.29
     - extracted, div bench, as above
   * - Quadrature error at 600 MHz, worst of 30 samples (deg)
     - at most 3
     - 1.48 (rms 0.57)
     - 2.00 (rms 0.73)
     - 2.44 (rms 0.79)
     - extracted, quad bench driven by the ring, seeds 1 to 30; tt on 808f7cc, ss and ff ``make
       quad-corners`` on 46af60c
   * - Buffered duty cycle at 600 MHz, 30 samples (%)
     - 47.5 to 52.5
     - 48.88 to 51.18
     - 48.88 to 51.27
     - 49.22 to 51.66
     - extracted, quad bench, as above
   * - Buffered I/Q skew at 600 MHz, worst of 30 samples, rising and falling (deg)
     - design target 3
     - 4.60, 3.24
     - 3.97, 5.83
     - 4.50, 4.99
     - extracted, quad bench, as above
   * - Swing at the latches' clock gates at 1.2 GHz, 30 samples (mV pp, one side)
     - design target 450
     - 574 to 616
     - 537 to 641
     - 495 to 542
     - extracted, quad bench, as above
   * - MMD periods that differ from the ratio applied, with ratios 6, 14 and 15 back to back
     - 0
     - 0 of 50
     - 0 of 51
     - 0 of 49
     - schematic, mmd bench at 400 and 600 MHz, 72f0dcf
   * - Pump current at code 8 (uA), trim 9.4 uA plus 1.6 uA a code
     - 22 nominal
     - 21.9
     - 17.9
     - 27.0
     - schematic, pump_dc bench, b70adf8
   * - Pump up/down mismatch, VREF_LO to VREF_HI (%)
     - design target 2
     - 0.99
     - 1.36
     - 0.94
     - schematic, pump_dc bench, b70adf8
   * - Preset error with REF and FB running (mV)
     - printed only
     - 2.18
     - 2.32
     - 2.27
     - schematic, pump bench, b70adf8
   * - Reference spur, open-loop estimate (dBc)
     - at most -35 (stretch)
     - -74.3
     - -67.6
     - -68.4
     - schematic, pump bench with a fixed ring gain of 240 MHz/V, b70adf8
   * - Bandwidth fc, lowest and highest over N = 8 to 12 (MHz)
     - 0.75 to 1.25
     - 0.841 to 0.912
     - 0.822 to 0.853
     - 0.906 to 0.992
     - model bench on the extracted divider's block measurements, 1bea21f
   * - Phase margin, lowest over N (deg)
     - at least 55
     - 61.4
     - 61.0
     - 60.3
     - model bench, 1bea21f
   * - Jitter, 10 kHz to 25 MHz against the ideal profile, worst over N (ps rms, an estimate)
     - at most 50
     - 42.5
     - 39.9
     - 48.3
     - model bench, 1bea21f
   * - Spread depth, lowest and highest over N (%)
     - 0.45 to 0.50
     - 0.480 to 0.488
     - 0.481 to 0.487
     - 0.479 to 0.489
     - model bench, 1bea21f
   * - Loop locked, N = 12, NG mode (two-run split)
     - 1
     - 1
     - 1
     - 1
     - loop bench, extracted divider, tree of d70e6f3 with the operating-point options of the next
       commit (settled in 1.42, 1.87 and 1.04 us)
   * - Model against the transistor cycles after a 5 ns REF step (%)
     - at most 20
     - 4.5
     - 6.0
     - 2.4
     - loop bench, as above
   * - Supply power, N = 12, NG mode, spread on (mW)
     - at most 25
     - 11.114
     - 11.333
     - 11.864
     - loop bench's transistor cycles with the divider's input stage (about 1.9 mW of it), 52ef7b2
   * - Fallback loop locked, N = 12, code 0
     - 1
     - 1
     -
     -
     - fallback bench, extracted divider, as above
   * - Logic bench failures and unknown outputs after reset (21 cases)
     - 0, 0
     - 0, 0
     -
     -
     - RTL, logic bench, c4ef1cb

The first three ring rows judge the eight capacitor bands with the trim off. The window rows judge all
sixteen band codes between VREF_LO + 60 mV and VREF_HI - 60 mV, and with the trim every code starts
and ends above the one below it at tt, ss and ff. The least overlap is at ss, 1.17% between a band and
its trim code. The calibration therefore finds a band code for every N from 8 to 12 at every corner,
the model rows are met at tt, ss and ff, and the loop locks at all three. The gain spread at ff
(6.03%) is over its design target of 5%.

The divider's search points are taken with code 4 at each capacitor band's bottom (VREF_LO, trim off)
and top (VREF_HI, trim on), and at band 7's top with the trim off, which gives the trim's frequency
ratio (1.050 at tt, 1.049 at ss). With the trim, band 7 reaches 1.249 GHz at VREF_HI at ss.

The divider takes the ring's clock through an input stage of its own (a 12 um lvt pair on a 1 mA tail
with 1.29 kOhm poly loads, 1.9 mW at tt), which drives the 11 um by 11 um coupling capacitors. The
ring's 0.2 V pp a side reaches the latches' clock gates as 0.5 to 0.64 V, and the stage loads each
ring output with 21.16 fF at 1.2 GHz (div bench, extracted, tt), against 18.93 fF for the bare
divider (doc/design_notes/cmldiv-input-stage.rst). The 30 samples now meet the quadrature and duty
rows at tt, ss and ff with the buffer of doc/design_notes/cml2cmos-duty-corners.rst. The buffered I/Q
skew still reaches 4.6 deg at tt and 5.8 deg at ss, over its 3 deg design target, and most of it
arises in the buffers.

Before the stage, the quadrature error missed with the ring's own drive, about 0.22 V pp a side, because offsets in the
divider's clock devices turned into timing error at the slow clock crossing. In one sample the error
fell from 6.80 to 0.56 deg with the mismatch of the clock devices and the bias replica removed, while
the ring's stages hardly matter, because the coupling capacitors remove the DC part of their offsets.
Wider divider loads (bd8aa59) cut the load resistors' mismatch from about 1.7 to 0.7%, and the drawn
loads are two parallel pieces each, interleaved with their partners. With them and the ring's trim the
buffered duty holds at tt on the extracted divider (48.04 to 52.48% on 26beadd), 0.02 points inside
its upper limit. Of the 30 samples, 10 are still over 3 deg, and the worst reads 6.25 deg (rms
2.81 deg). Every netlist change draws new random values: on the schematic the same bench gave 9.47 deg
(0b294ca) and 4.72 deg (bd8aa59). ``make quad-corners`` on the extracted divider (1bea21f) gave 5.89 deg
at worst at ss (7 of 30 samples over 3 deg) and 6.39 deg at ff (10 over), and the duty misses there:
47.38% at ss (1 sample under 47.5%) and 53.41% at ff (7 samples over 52.5%)
(doc/design_notes/cmldiv-quadrature-mismatch.rst).

The specification's ranges also allow corners that pair devices and passives the other way, which the
locked corners do not. ``make crossings-ring`` runs the ring and bias benches at four of them, kept in
benches/crossings.toml. With IB_RING from its own weak-inversion core (789f05f) the window rows are
met at all four: ss_cold (+3.13%, 136.2 mV), ff_hot (+1.88%, 156.2 mV), ss devices with low R and C
at 125 C and 1.71 V (+1.39%, 110.3 mV) and ff_high_rc (+5.25%, 170.2 mV). With the larger bias core
and the divider's input stage they read +4.12% and 142.4 mV, +1.65% and 116.6 mV, +1.42% and
159.1 mV, and +5.45% and 162.7 mV (the ring bench of benches/crossings.toml at each, tree of
808f7cc). The bias bench now runs at all four, since
a switch holds the ring core's source node at VSS during power-down (5b56a23), and at ff_high_rc
(bias bench of benches/crossings.toml, tree of 901b006) it gives IB_RING 7.941 uA, IREF_CP 9.426 uA
and IB_DIV 6.654 uA with every start-up and power-down check met
(doc/design_notes/bias-ring-power-down-edge.rst). The beta multiplier's
current, which goes as 1/R squared, had run 17.15 uA at ss with low R and C, where band code 0
started at 0.810 GHz, above the 0.796 GHz that N = 8 needs at the spread's bottom. The new core runs
13.03 uA there and within 1.1% of the beta multiplier at the locked corners
(doc/design_notes/ring-crossing-corners.rst, bias-ring-core.rst).

Layout of the divider
---------------------

The divider with its NG cell is drawn by layout/cmldiv.tcl, a Magic script that places the kit's
device generators, the two MIM coupling capacitors and the res_high_po bodies and wires them
(``make layout``). The coils stay outside the cell as pi models on MIP, MIN, MQP and MQN. The I latch
lies left of the centre line and the Q latch is its mirror image. The data, hold and NG pairs are
common-centroid (ABBA), each load is two parallel 11.55 um pieces drawn ABBA with its partner, and a
dummy closes every transistor row. The two clock tracks cross over at the centre line, so that the
four clock devices see equal routes. doc/design_notes/cmldiv-layout.rst describes the floorplan.

.. image:: plots/cmldiv_layout.png

``signoff run signoff/cmldiv.toml --only drc,lvs,pex`` on 3e7dc66 found no DRC error in the kit's
KLayout deck or in Magic's full rules and an LVS match, and gave an area of 6,115 um2 (61.8 by
98.9 um) and 420.7 fF of extracted wiring capacitance. The fast nodes carry far more than the 3 to
5 fF that the schematic had assumed: IP, IN, QP and QN 14.7 to 15.4 fF, the mid nodes 13.1 to
13.3 fF and GCKP and GCKN 15.9 fF. The ring sees 21.8 fF at each clock input at tt (cin, div bench),
against 19.1 fF with the schematic.

The table compares the schematic with its estimated wire loads and the extracted divider at the
three corners. It was written by benches/layout_compare.py from the div bench of the CI run of
0a92835 and the quad bench without mismatch on 9f1220e (schematic), and from ``make layout-compare``
on 1bea21f and the quad bench's 30 samples at tt on 26beadd (extracted). The skew rows are the
buffered I/Q skew at 600 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt, sch.
     - tt, ext.
     - ss, sch.
     - ss, ext.
     - ff, sch.
     - ff, ext.
   * - div_low
     - GHz
     - 0.6022
     - 0.6017
     - 0.5992
     - 0.5992
     - 0.7168
     - 0.7151
   * - div_high
     - GHz
     - 1.454
     - 1.453
     - 1.327
     - 1.324
     - 1.456
     - 1.456
   * - fallback range, bottom
     - GHz
     - 0.7048
     - 0.7048
     - 0.7036
     - 0.7041
     - 0.716
     - 0.7144
   * - fallback range, top
     - GHz
     - 1.201
     - 1.202
     - 1.202
     - 1.204
     - 1.203
     - 1.204
   * - quad_error, no mismatch
     - deg
     - 0.1116
     - 0.2348
     - 0.02304
     - 0.6225
     - 0.02718
     - 0.1631
   * - duty, lower, no mismatch
     - %
     - 49.95
     - 50
     - 49.19
     - 49.25
     - 50.82
     - 50.86
   * - duty, upper, no mismatch
     - %
     - 49.95
     - 50
     - 49.2
     - 49.25
     - 50.83
     - 50.87
   * - buffered I/Q skew, rising
     - deg
     - 0.1238
     - 0.2736
     - 0.02689
     - 0.689
     - 0.0263
     - 0.2034
   * - buffered I/Q skew, falling
     - deg
     - 0.1281
     - 0.2769
     - 0.08418
     - 0.6382
     - 0.03171
     - 0.2207
   * - quad_error, worst of the samples at tt
     - deg
     - 9.472 (30)
     - 6.249 (30)
     - 
     - 
     - 
     - 
   * - duty, lowest of the samples at tt
     - %
     - 47.84 (30)
     - 48.04 (30)
     - 
     - 
     - 
     - 
   * - duty, highest of the samples at tt
     - %
     - 52.11 (30)
     - 52.48 (30)
     - 
     - 
     - 
     - 

The extraction moves the ends of both ranges by at most 3 MHz, and code 4 still divides at every
band's bottom and top. It adds a systematic quadrature error of 0.1 to 0.6 deg, largest at ss, from
the small differences between the I and Q wiring. The worst of the 30 samples fell from 9.47 to
6.25 deg (rms 2.81 deg, 10 samples over 3 deg), but the split loads and the extracted devices draw new
random values, so the two figures compare two sets of draws more than two netlists. The highest duty
of the samples, 52.48%, lies 0.02 points inside its limit.

With the extracted divider the ring runs slightly slower at tt (its capacitor bands from 0.599 to
1.472 GHz against 0.600 to 1.479, window overlap 3.57%, margin 165.9 mV, ring bench on 1bea21f), and
at N = 8 the calibration picks band code 4 where it had picked 3 at tt. That band's higher gain raises
the bandwidth at N = 8 to 0.841 MHz and the jitter estimate from 39.7 to 42.5 ps there.

``make crossings-div`` ran the extracted divider, driven by the ring, at the four crossings of
benches/crossings.toml. At ss with -40 C and 1.71 V the first run on 1bea21f found the search code
failing at 6 band edges, because the extracted divider takes about 6 ns to start from its kick there
and the buffered clock had not come through when the count began. The div bench now repeats such a
run with the band top's longer settling, and the same crossing then gives an NG range of 0.606 to
1.458 GHz with no search code failure (doc/design_notes/cmldiv-div-bench-cki-window.rst). At ff with
125 C and 1.71 V the NG range is 0.644 to 1.450 GHz, at ss with low R and C at 125 C 0.669 to
1.441 GHz and at ff with high R and C at -40 C 0.602 to 1.460 GHz, each with no search code failure
(1bea21f). As on the schematic, the fallback does not divide at the two hot crossings with low
resistors, where it is not required (doc/design_notes/cmldiv-crossing-corners.rst).

Calibration
-----------

At each corner the model bench runs the logic's own calibration (the RTL in Icarus under cocotb) from
reset against the time-domain model built from that corner's block measurements. The codes it picked
are these, each cell giving the band code and then the NG code (model bench on the extracted divider,
1bea21f). Against the schematic divider (ab6a4d5 and 789f05f) only the band code at N = 8 and tt
moved, from 3 to 4.

.. list-table::
   :header-rows: 1

   * - N
     - tt
     - ss
     - ff
   * - 8
     - 4, 4
     - 7, 4
     - 0, 4
   * - 9
     - 6, 4
     - 9, 4
     - 2, 4
   * - 10
     - 8, 4
     - 11, 4
     - 4, 4
   * - 11
     - 10, 4
     - 13, 4
     - 6, 4
   * - 12
     - 12, 4
     - 15, 4
     - 8, 4

The ICP code is set at every calibration by the ICP rule ("Calibration and lock logic", section Pump
current from K) from the long counts of the chosen band, so it follows the ring's gain at that die,
supply and temperature. The codes that the model bench picked at ss and ff on 4e9eb6b, and the codes
they leave to spare, are given in "Loop bandwidth budget", section The model bench at the corners.

The choice of the band code whose lock voltage lies nearest VREF_MID leaves at least 60 mV to either
threshold (window_margin). The offsets of the preset buffer and of the window comparators take at most
19.8 mV of it over 30 samples at tt, ss and ff (``make preset-mismatch`` on 1d97ba4, schematic). The
sequencer, the searches and their timings are described in "Calibration and lock logic" (the logic's
own document).

The band code is held in the run state, so a change of temperature or supply after calibration can
take VCTRL out of the window. VLO or VHI held for 1 ms then restarts the calibration, and CKI and
CKQ stay low until the loop has locked again ("Calibration and lock logic", section Run state).

Registers
~~~~~~~~~

The APB registers are these. Reset values, access rules and the meaning of every field are given in
"Calibration and lock logic", section Registers.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
   * - 0x00
     - CTRL
     - 0 EN, 1 SSC_EN, 2 RECAL, 3 RUN
   * - 0x04
     - RATIO
     - 3:0 N, 8 REFUSED (read only)
   * - 0x08
     - SSC
     - 7:0 DEPTH, 26:16 PHASE
   * - 0x0C
     - OVERRIDE
     - 3:0 BAND, 6:4 NG, 13:8 ICP, 16 USE
   * - 0x10
     - STATUS
     - 0 LOCK, 1 LOL, 2 CAL_FAIL, 3 FALLBACK, 4 REF_LOST, 5 RUNNING, 6 WINDOW, 7 COMPARATOR,
       11:8 BAND, 14:12 NG, 21:16 ICP

OVERRIDE.BAND and STATUS.BAND hold the 4-bit band code, so their lowest bit is the ring's TRIM.

Logic implementation
--------------------

The logic goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd, and the routed design is
timed at the slow corner (ss, 1.60 V, 100 C, max RC) and the fast corner (ff, 1.95 V, -40 C, min RC)
with a 5% derate (flow bench, ``make flow``, on the tree of the commit that brings the flow). REF is
timed at 20 ns. FB is timed at 9.0 ns, the band search at N = 8 with the ring at its top at ff, and
the spread datapath, which moves only in lock, at 15 ns (ratio 6 at 400 MHz). Every crossing between
the two clocks is a named exception (Logic through the OpenROAD flow).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - standard cells, area, utilisation
     - 5,540 cells, 57,483 um², 34%
   * - routing violations (DRC, antenna, unrouted nets)
     - 0
   * - worst setup slack, slow
     - 1.618 ns, ``mash.ratio[1]`` to RATIO[1] (4.52 ns window of the MMD)
   * - worst setup slack into REF, slow
     - 3.135 ns, ``bands.best_difference[1]`` to ``bands.error_weighted[20]``
   * - worst hold slack, slow
     - 0.258 ns, REF reset synchroniser to the reset of ``registers.override_icp[2]``
   * - worst setup slack, fast
     - 3.468 ns, ``mash.ratio[1]`` to RATIO[1]
   * - worst hold slack, fast
     - 0.111 ns, REF reset synchroniser to the reset of ``registers.override_icp[2]``

The loop
--------

The loop bench serves in place of the whole transistor run, as the specification, section 11, allows.
Its first run settles the loop from the calibration's preset (VCTRL at VREF_MID, REF 5 ns late) with
the bias, PFD, pump and filter on transistors and the ring, divider and MMD behavioural, fitted to the
corner's block measurements. Its second run starts the whole transistor loop in lock, steps REF by
5 ns with the spread on at N = 12, and runs 11 REF cycles. It counts 2·RATIO ring cycles in every FB
period, checks that the correction has the right sign, and compares the per-cycle REF-to-FB offset
with the model's prediction for the same step and RATIO sequence. At tt (217150d) the settling run
settled in 1.66 us, the transistor cycles counted 18 of 18 periods right and corrected 80% of the
step, and the model differed from them by 4.4% of the loop's own correction. At ss and ff the settling
runs settled in 1.46 us (ab6a4d5) and 1.28 us (217150d), the transistor cycles counted 18 of 18
periods right at both, and the model differed by 6.4% and 1.9%. The fallback bench at tt (code 0) locked in the same way with
9.383 mW (doc/design_notes/loop-two-run-split.rst).

The whole transistor loop is the make target ``make loop-full CORNER=tt`` (ss, ff). With the trim it
locked at tt (3ee1c0a) with 198 of 198 FB periods right, settled in 2.03 us, held its worst 32-cycle
mean offset to 116.9 ps and its frequency to -0.0058% of the profile, and drew 9.341 mW, in 3,977 s of
CPU. At ff (3ee1c0a) it locked after 1.47 us with 91 ps, -0.0036% and 10.068 mW, in 4,335 s, and at
ss (0edeed2) after 2.07 us with 172.1 ps, -0.0094% and 9.471 mW, in 3,927 s, every FB period right at
both. ``make fallback-full CORNER=tt`` (ca7428d) locked at NG code 0 after 2.03 us with 116.3 ps,
-0.0057% and 9.575 mW, every FB period right, in 2,483 s (doc/design_notes/loop-full-runs.rst).

The settling run of the loop bench at tt (217150d):

.. image:: plots/lock_transient.png

The phase noise by source at tt, from the model bench's estimate (``make phase-noise-plot``, e677dba):

.. image:: plots/phase_noise.png

Block power and sizes
---------------------

Block power at tt comes from each block's own bench, run with ``signoff sim`` at tt: bias and pfd
from their benches (not in the sign-off configuration), the rest from the sign-off run.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
     - Budget (mW)
     - Condition
   * - bias
     - 0.15
     - 0.4
     - bias bench, 789f05f
   * - pfd
     - 0.06
     - 0.2
     - pfd bench, 50 MHz
   * - cp
     - 0.40
     - 0.6
     - pump bench, preset with REF and FB running
   * - lpf
     - 0.21
     - 0.2
     - pump bench, preset buffer on
   * - ring
     - 3.60 (3.9 with the trim on)
     - 5
     - ring bench, capacitor band 4, 0.9 V, ecd6eec
   * - cmldiv
     - 2.61
     - 4
     - div bench, extracted, 1.2 GHz, code 4, 1bea21f
   * - cml2cmos
     - 1.24 each
     - 1.5 each
     - quad bench, 600 MHz, with its loads
   * - mmd
     - 0.14
     - 1.5
     - mmd bench, 600 MHz

The loop filter holds R1 = 30 kOhm (res_high_po), C1 = 23.5 pF and C2 = 1.40 pF (cap_mim_m3_1), with
about 0.16 pF more on the VCTRL node itself (pump bench), so 1.56 pF in all.

Open items
----------

signoff/pending lists every open item with its reason and best figure. These are still open:

* ``make fallback-full`` has been run at tt only.
* The ring's window does not hold three sigma of mismatch at ff. The bias core's PMOS pair and mirror
  and IB_RING's diode now have nine times their area, which cuts IB_RING's sigma as the ring sees it
  from 4.50 to 1.96% (doc/design_notes/bias-ring-mismatch.rst). Over 30 samples at ff band code 0
  starts at 0.7845 GHz on average with a sigma of 0.0098 GHz, 1.17 sigma under the 0.796 GHz that
  N = 8 needs at the spread's bottom, and 3 samples miss both window rows (``make
  ring-window-mismatch`` at ff on e024b7a, before the divider's input stage). Band code 0 must start
  about 2% lower at ff, a change to the ring's band plan. The 30 samples at ss have not run
  (doc/design_notes/ring-window-mismatch.rst).
