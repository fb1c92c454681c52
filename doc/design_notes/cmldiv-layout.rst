Divider layout
==============

This note describes the layout before the clock input stage. The floorplan's
rules below still hold; the input stage row, the larger capacitors and the new
NG and clock rows are described in the note on the input stage's layout, and
the area and wiring there replace the figures below.

The divider is drawn by layout/cmldiv.tcl, a Magic batch script that places
the kit's device generators and wires them with painted metal. `make layout`
writes build/layout/cmldiv.gds (top cell cmldiv), and `make layout-plot`
renders doc/plots/cmldiv_layout.png. Figures below are from commit 3e7dc66,
`signoff run signoff/cmldiv.toml --only drc,lvs,pex`: zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match, an area of
6,115.1 um2 (61.8 by 98.9 um) and 420.7 fF of extracted wiring in all.
Before the loads were split (7cc908a) the block took 4,792.5 um2 (51.8 by
92.5 um) and 395.0 fF.

Floorplan
---------

The I latch is on the left of the centre line and the Q latch is its mirror
image on the right, with the nets renamed (IP to QP, IN to QN, QP to IN, QN
to IP, GCKP to GCKN and back). Each half is built in rows, from the bottom:

1. the bias row, shared by both halves (reference, latch tail reference,
   fallback leg and switches, clock gate bias)
2. the tail row, XITAIL and XQTAIL (ten 10 um fingers each)
3. the clock row, XICKH as six 2 um devices next to the centre line and
   XICKT as two outside them
4. the pair row, the hold pair next to the centre line and the data pair
   outside it
5. the negative-gm row, the NG pair and its three tail switches
6. the mirror row, the three DAC mirrors and the four load pieces

Every device sits in its own guard ring from the generator, and equal
neighbours share the ring between them. Between two rows runs a channel of
metal3 tracks, one a net. A device's pins drop on metal2 to the tracks of
the channel above or below it, and metal4 risers join a net's tracks in
different channels. Where two rows share a channel, the tracks of the lower
row lie below those of the upper row, so the metal2 lines never cross.

Matching
--------

The data pairs, the hold pairs and the NG pairs are common-centroid (ABBA),
each device split into two equal generator instances: 3 um for the data and
hold devices, 1 um for the NG devices. The I and Q arrays of a row meet at
the centre line, and a dummy with gate, source and drain on VSS closes each
row at its outer end, so that no active device sits at an edge.

Each load is two parallel pieces of 11.55 um (XRIPA and XRIPB for MIP, and so
on), and the four pieces of a half stand in one line as MIP, MIN, MIN, MIP
from the mirrors outwards, so the two loads share a centroid. The Q loads are
the mirror image. All pieces run from the VDD track in channel E to their
mid-node track in channel D2. Both tracks reach the outermost piece. With
tracks of equal length the extraction gave MIP and MQP 0.26 and 0.40 fF
more than MIN and MQN (commit 66101ff), mostly to VSS, so the MIN and MQN
tracks run on 2.8 um past the MIP and MQP risers towards the centre line. The pieces are not closed by dummies, so the outer
MIP piece has the substrate strap as its neighbour where the others have a
load piece or the DAC mirrors. Four pieces in a line set the block's width,
10 um more than before, and the longer pieces make the mirror row 6.4 um
taller. The wiring to the four pieces loads the mid nodes, and the div bench
loses its code at the top of band 7 (cmldiv-layout-split-loads-speed.rst).

Without mismatch the quad bench at tt on 3e7dc66 (`signoff sim
signoff/biequad.toml quad --corner tt --samples 0 --out /tmp/loads/quad_tt`)
gives a CML quadrature error of 0.235 deg, buffered duty cycles of 49.996%
and 49.999%, and I/Q skews of 0.274 deg (rising) and 0.277 deg (falling).
The same run on a copy of the tree with the whole loads of 7cc908a
(/tmp/loads/quad_base) gives 0.207 deg, 50.002% and 50.004%, and 0.247 deg
for both skews. The 30 mismatch samples were not run on this layout.

The two clock coupling capacitors and their bias resistors mirror each other
about the centre line, but neither pair is common-centroid. Interleaving them
would run one clock's route across the other's capacitor, and the mirrored
placement keeps the two routes equal.

Clock routes
------------

The capacitors stand at the two ends of channel A, which runs between the
tail row and the clock row. GCKP and GCKN are one metal3 track each through
that channel, with metal2 lines up to the gates. The two tracks cross over
at the centre line, so that each clock has the same neighbours and the same
mix of short and long gate lines. Each bias resistor stands outside its
capacitor and meets the bottom plate on metal3.

Supplies and taps
-----------------

The metal1 bars of the guard rings are joined into rails along each row, and
the rails run to 1.5 um metal1 straps on both sides, which carry VSS. Sources
on VSS (tails, mirrors, XBREF, XBTAIL, XBCAP) run straight into the bottom
rail of their row. VDD is a 1.4 um metal3 strap along the top, with a riser
to the pfet rail of the bias row.

Ports are labelled on metal in the top cell:

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - CKP, CKN
     - metal4, top plate of the left and right coupling capacitor
   * - IP, IN, QP, QN
     - metal3, their tracks above the pair row
   * - MIP, MIN, MQP, MQN
     - metal3, their tracks below the loads
   * - NG2, NG1, NG0
     - metal3, their tracks above the pair row
   * - IB
     - metal3, its track above the bias row
   * - VDD
     - metal3, strap along the top
   * - VSS
     - metal1, left strap

Wiring
------

The extracted wiring of the fast nodes (fF, all couplings summed, 3e7dc66):

.. list-table::
   :header-rows: 1

   * - Node
     - I latch
     - Q latch
   * - IP, IN / QP, QN
     - 14.68, 15.07
     - 15.39, 14.72
   * - MIP, MIN / MQP, MQN
     - 13.13, 13.15
     - 13.30, 13.21
   * - SIT, SIH / SQT, SQH
     - 10.35, 15.48
     - 10.34, 15.51
   * - TI / TQ
     - 25.73
     - 26.07
   * - SING / SQNG
     - 11.83
     - 11.84

With the loads whole (7cc908a) the mid nodes carried 10.25 and 10.35 fF (I)
and 10.42 and 10.37 fF (Q). The longer load pieces and tracks add about
2.8 to 2.9 fF to each. MIP has 3.2 fF to MIN, because the MIN pin lines cross the
MIP track. The other nodes moved by less than 0.01 fF.

GCKP and GCKN carry 15.92 and 15.96 fF, which includes 3.7 fF from each
capacitor's top plate to its bottom plate outside the MIM area. The
schematic had assumed 3 to 5 fF a node. Part of each figure comes from the
devices and their pin lines rather than the tracks: IP has 2.0 fF to SIT and
2.2 fF to SIH, although no IP track runs beside a SIT or SIH track.
