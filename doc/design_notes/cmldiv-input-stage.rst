Divider clock input stage
=========================

The divider now takes the ring's clock through a differential pair of its
own, and only the pair's resistor loads drive the coupling capacitors. The
ring gives about 0.22 V pp a side at 1.2 GHz (0.21 V at ff), and the bare
coupling passed about 0.74 of it once drawn, so the clock devices saw some
0.16 V. Every offset of a clock or NG pair became time at that slow zero
crossing, and the quadrature error missed its limit over mismatch. The stage
gives the gates 0.5 to 0.6 V pp a side at every corner, so the same offsets
cost several times less time.

The stage is a plain NMOS pair with poly loads, DC coupled to the ring. The
ring's outputs sit near 1.29 V at tt, which leaves the pair and its tail
enough headroom. The pair's own offset only shifts the DC level at the loads,
and the coupling capacitors block it.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - XKINP, XKINN (input pair)
     - nfet_01v8_lvt, W = 12 um (2 fingers), L = 0.15 um
     - 42 uA/um at balance (gm/ID near 8.5 at tt), gain near 5 into the
       loads, and a small gate for the ring to drive
   * - XRKP, XRKN (loads)
     - res_high_po_1p41, l = 4.4 um (1.29 kOhm at tt)
     - pole near 2.5 GHz with the coupling and the drawn gate wiring as load
   * - XKTAIL (tail)
     - nfet_01v8, W = 200 um (20 fingers), L = 1 um
     - 1 mA from IB at the NG DAC's 5 uA/um, enough to swing each load
       1.3 V, so the pair limits at ss and still has gain at ff
   * - XCCP, XCCN (coupling)
     - cap_mim_m3_1, 11 um by 11 um (about 250 fF)
     - passes about 0.9 of the stage's swing into some 26 fF of gate and
       wiring once drawn
   * - XRBP, XRBN (gate bias)
     - res_high_po_0p35, l = 5 um (5.94 kOhm)
     - keeps the coupling's time constant near 1.5 ns (see the note on the
       coupling's settling)

The clock devices are now equal, 8 um at L = 0.15 um for track and hold in
both latches. With the ring's slow crossing they had to be 1:3, or both
pairs conducted at once and the latches ran as a ring oscillator above 1 GHz
at codes 0 and 1. With the stage's swing the crossing is short, and the div
bench finds every code dividing at the band top and no failing search code.
The gate nodes carry the same 16 um of clock device as before. The NG pairs
are 4 um at L = 0.3 um (2 fingers), four times the old area at the same W/L.
The latch tails, the loads and the clock bias replica are as they were.

Sizing for the drawn wiring
---------------------------

Extraction found about 16 fF more on each gate node than the schematic
shows. We sized with that in mind and checked it with a scratch copy of the
netlist that adds 16 fF on each gate node (not kept in the tree). The
figures below are from the schematic at 1.2 GHz, with the quad bench's
clock from the ring.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring swing (mV pp a side)
     - Gate swing (mV pp a side)
     - Gate swing with 16 fF more (mV pp a side)
   * - tt
     - 225
     - 645 (q6tt)
     - 608 (x6tt)
   * - ss (1.71 V, 125 C)
     - 275
     - 607 (q6ss)
     - not run
   * - ff (1.89 V, -40 C)
     - 209
     - 569 (q6ff)
     - 534 (x6ff)

The design target is 0.45 V pp a side at every corner. ff is the tightest,
because its resistors run low and the ring swings least there.

Load on the ring and power
--------------------------

The div bench's input capacitance of one clock side at 1.2 GHz and tt is
17.2 fF on the schematic (run d6tt), against 13.5 fF for the bare divider
(run d0s) and 18.9 fF for the drawn bare divider. The design target is
25 fF once drawn, Miller included.
With the stage the ring's fastest band tops out at 1.240 GHz at ss (ring
bench, run r6ss), against 1.253 GHz with the bare divider (run r0ss, commit
f3a0722), a loss of 1.0% that leaves it over the 1.2 GHz it must reach.

The stage draws 1.08 mA at tt, or 1.94 mW, from the divider's supply (the div
bench's divider current went from 1428 to 2508 uA, runs d0s and d6tt).
Because the stage's current counts in both the NG mode and the fallback, the
tail saving against the fallback falls from 8.1% to 5.7%.

The NG range at tt is 0.601 to 1.453 GHz (run d6tt, 0.603 to 1.454 GHz
before), and the fallback divides from 0.705 to 1.203 GHz. At ss the NG
range is 0.599 to 1.324 GHz with no failing search code, and the input
capacitance is 17.2 fF (run d6ss). At ff it is 0.712 to 1.457 GHz with
17.0 fF (run d6ff), inside the locked rows but short of the 0.6 GHz design
target at the bottom. The bare divider was not run at ff for comparison.

Quadrature and duty
-------------------

Without mismatch the quad bench gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Quadrature error (deg)
     - Buffered duty, lowest and highest (%)
     - Run
   * - tt
     - 0.08
     - 50.01, 50.02
     - q6tt
   * - ss
     - 0.03
     - 49.26, 49.26
     - q6ss
   * - ff
     - 0.01
     - 50.86, 50.86
     - q6ff

Over seeds 1 to 30 at tt the worst quadrature error is 1.59 deg (sample 10)
with an RMS of 0.61 deg, and the buffered duty stays within 48.65 to 51.07%
(run q6mc, ``-j 3``, see the attempts in the note on quadrature and duty over
mismatch). These are schematic figures. The drawn divider's gate wiring will
take some of the swing (534 mV instead of 569 mV at ff in the check above),
and the error should grow about as the swing falls.

Runs are ``signoff sim signoff/biequad.toml BENCH --corner C --schematic``
(quad with ``--samples 0``), each in the folder named.
