VGA
===

The vga cell is the vector-sum stage of the core. Four npn13G2 differential
pairs share two collector nodes, LOADP and LOADN. The I straight and I crossed
pairs take the I input, the Q straight and Q crossed pairs take the Q input,
and a straight pair and its crossed twin steer the same input into opposite
collectors. A tail current on one pair of each twin sets the weight and its
sign, so the collector current is the signed sum of the I and Q paths. Each
collector has a shunt rppd to VCC and a series cap_cmim to its output.

The shunt inductors that resonate the collector nodes sit outside the core.
The benches model each of them as stated below.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IP, IN
     - in
     - I input, bases of the I straight and I crossed pairs
   * - QP, QN
     - in
     - Q input, bases of the Q straight and Q crossed pairs
   * - TAIL_IS, TAIL_IX, TAIL_QS, TAIL_QX
     - inout
     - emitter nodes of the four pairs, fed by the tail DACs
   * - LOADP, LOADN
     - inout
     - collector nodes, where the external shunt inductors return to VCC
   * - OUTP, OUTN
     - out
     - outputs after the series cap_cmim
   * - VCC
     - supply
     - 1.8 V
   * - VSS
     - supply
     - ground and substrate

Sizing
------

``bin/dilvec size`` sizes the cell at tt from design/phase_shifter.tcl and
writes build/sizing.tcl with a report of every equation beside it. The values
below are those of the committed schematic.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - npn13G2
     - Nx 2
     - largest 60 GHz path gain at mid-scale with the base load and the collector
       wiring (4.61 dB against 4.45 dB for Nx 3 and 3.86 dB for Nx 4)
   * - rppd
     - 2.000 x 1.880 um, 278 ohm
     - sets the loaded Q of the collector node to 2.5
   * - cap_cmim
     - 4.81 x 4.81 um, 35.5 fF
     - L-match of the node to 50 ohm per side
   * - shunt inductor
     - 85.4 pH
     - resonates the node at 60 GHz
   * - tail current
     - 4.0 mA at code 63, 2.03 mA at code 32
     - DAC full scale

The tank includes the wiring capacitance of LOADP and LOADN. It is a design
target fitted to the extracted layout at Nx 2, 3 and 4 (21.9, 25.0 and 28.1 fF
per node in differential mode). Before it was added, the full-scale gain at
60 GHz fell from 9.2 dB on the schematic to 5.7 dB at tt after extraction,
because the wiring tuned the tank low. The schematic alone has no wiring, so
its gain now peaks near 69 GHz (an ngspice run of the bench at tt).

Inductor model
--------------

Every bench models each shunt inductor as L in series with a resistor that
gives a Q of 15 at 60 GHz, and a capacitor across both that puts the
self-resonance at 150 GHz. With the current sizing this is 85.4 pH, 2.15 ohm
and 13.2 fF. No spiral is drawn or verified here.

Layout
------

The cell is 50.6 um by 32.1 um, and signoff's area figure is 1625 um2. The
eight HBTs lie in one row in the order I straight, I crossed, Q crossed,
Q straight. The Q half is the mirror image of the I half about the vertical
centre line, with QP in the place of IP and QN in the place of IN, and the
collectors mirror alike (LOADP to LOADP). Both paths therefore see the same
wiring, and the polyphase reaches the two halves over mirror-image routes in
the top cell. The plan names the row I straight, I crossed, Q straight,
Q crossed. With that order the Q half mirrored the I half with QN in the
place of IP, while the polyphase has its I outputs on the left and its Q
outputs on the right, so its routes to the bases could not be mirror images
of each other. doc/design_review.rst records the review of this change.

The collector straps meet LOADP and LOADN on Metal5 along the row. COP and CON
are stacked on the centre line, so that the I and Q halves reach them alike,
and the two rppd loads sit on either side of COP. COP takes LOADP straight up
on Metal5, and a Metal4 spine between the collector stacks of the two middle
devices takes LOADN up to CON. The base buses run on Metal4 below the row (IP
and QP on the upper level, IN and QN on the lower) and each tail has its own
Metal3 trunk to its port. The npn13G2 devices are the kit's PCell, read into
Magic unchanged.

The longest RF route runs from the outermost collector to its cap_cmim, about
33 um. Magic extracts no inductance, so it is estimated by hand at about
0.7 pH/um for a 2 um Metal5 line over the substrate, near 23 pH in all. This
lies in series with part of the collector node only, against 85 pH of the
shunt inductor.

Wiring resistance
-----------------

The cell is extracted with wiring resistance (parasitics = "rc"). Magic puts
no resistance in a wire that touches an npn13G2 terminal, so the extraction
holds the resistance of the collector wiring to the loads and to the output
capacitors, but not that of the emitter, base and collector straps up to
their buses.

The first extraction with wiring resistance, of the layout of commit 69b5cc4,
failed vga_balance_gain at 0.71 to 0.75 dB against 0.5 dB. LOADN reached CON
through 3.30 ohm and LOADP reached COP through 0.15 ohm, because one Via1 to
Via4 cut is 9 ohm in Magic's extraction rules and the spine had about ten cuts
at each end. In an edited copy of that extraction at tt with 0.15 ohm from
LOADN to CON, the balance came back to 0.09 dB. The leads of the two load rppd
were 15.8 and 17.7 ohm, with one or two cuts at each via level.

The spine's via stack on LOADN is now 3 um wide, the stack under CON runs
3 um up into its plate, and the leads of the loads are as wide as the rppd
(1.8 um) with via stacks of that width. A spine 2 um wide along its whole
length gave 0.24 dB, but its coupling to COP moved the peak of the gain at
slow_hot from 58.0 to 57.6 GHz, so it stays 1 um wide between the collector
stacks of the two middle devices.

The table gives the worst figure over the three corners, before and after the
change. The figures of the layout of 69b5cc4 come from ``signoff run --only
drc,lvs,pex,spec`` of a configuration that holds the vga cell alone with
parasitics = "rc", and those of this layout from the sign-off named below.

.. list-table::
   :header-rows: 1

   * - figure
     - layout of 69b5cc4
     - this layout
     - row
   * - balance_db (dB)
     - 0.751
     - 0.303
     - at most 0.5
   * - balance_deg (deg)
     - 0.95
     - 1.37
     - at most 4.0
   * - transconductance over hand value, code 63 (least)
     - 0.847
     - 0.847
     - 0.80 to 0.95
   * - gain at 60 GHz, code 63 (dB, least)
     - 4.43
     - 4.57
     - at least 0
   * - peak of the code 63 gain (GHz, lowest)
     - 58.29
     - 58.02
     - 57 to 64
   * - gain ripple over the band (dB)
     - 0.66
     - 0.75
     - at most 1.0
   * - twin_i_deg, twin_q_deg (deg)
     - 0.15, 0.15
     - 0.24, 0.25
     - at most 1.0
   * - path_q_deg (deg)
     - 0.15
     - 0.005
     - at most 1.0

The emitter leads are estimated by hand instead. Under each emitter strap a
Via2 array of about 36 cuts gives 0.25 ohm, and the Metal3 strap and tail bar
add about 0.15 ohm up to the middle of the pair. The kit's PCell adds its own
Metal1 and Via1 to the emitter's Metal2, which the estimate does not cover, so
we take 0.7 ohm in each emitter lead. At full scale gm is 77 mS and gm re is
1.1, so 0.7 ohm scales gm/(1 + gm re) by (1 + 1.1)/(1 + 1.1 + 0.054) = 0.975,
and the code 63 ratio of 0.854 at tt falls to 0.833 by hand. An edited copy of
the extraction with 0.7 ohm in series with each emitter gave 0.836, 0.832 and
0.836 at tt, slow_hot and fast_cold (0.864, 0.859 and 0.866 at code 32), so
vga_gm_ratio_full holds with the leads. The third design review's 3 ohm, which
would take the ratio near 0.77, is not what the drawn straps give.

Bench
-----

benches/vga.sp is written by ``bin/dilvec benches``. signoff runs it on the
extracted netlist at the three corners of the specification. In the gain and
transconductance fixtures an ideal balun drives one path (I straight) from
50 ohm per side with its crossed twin and the Q pairs at 1 nA, the leakage of
an open quadrant switch. Four more fixtures run each pair alone at code 63,
with the other three at 1 nA, and there one balun drives the I and the Q
inputs alike from 50 ohm per side (see Pairs alone below). The gain is
2 V(out)/V(source) into 50 ohm per side. The transconductance is read at
1 GHz with the collectors held at VCC, above the self-heating pole near
30 MHz. Its hand value is gm/(1 + gm re) with gm = (It/2)/VT and re from the
kit's npn13G2 card at the corner's vbic_re and temperature.

The figures below come from the sign-off of this layout with wiring
resistance, ``signoff run signoff/phase_shifter.toml`` on the tree of the
change that drew the top cell, before its commit (the run of the stress
figures in doc/phase_shifter.rst).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
     - row
   * - transconductance over hand value, code 32
     - 0.877
     - 0.870
     - 0.883
     - 0.80 to 0.95
   * - transconductance over hand value, code 63
     - 0.854
     - 0.847
     - 0.859
     - 0.80 to 0.95
   * - transconductance, code 63 (mS)
     - 31.4
     - 26.3
     - 39.7
     -
   * - gain at 60 GHz, code 8 (dB)
     - -4.31
     - -6.37
     - -1.94
     -
   * - gain at 60 GHz, code 32 (dB)
     - 4.01
     - 1.87
     - 6.37
     -
   * - gain at 60 GHz, code 63 (dB)
     - 6.77
     - 4.57
     - 9.13
     - at least 0
   * - phase spread, codes 8 to 63 (deg)
     - 8.30
     - 8.45
     - 7.81
     - at most 15
   * - peak of the code 63 gain (GHz)
     - 59.7
     - 58.0
     - 61.5
     - 57 to 64
   * - gain ripple over 57 to 64 GHz (dB)
     - 0.41
     - 0.75
     - 0.59
     - at most 1.0

Notes on the figures
--------------------

The measured transconductance lies 12 to 15 % under gm/(1 + gm re). The
kit's knee current (ikf, 4.5 mA at Nx 2) accounts for most of it, and the
emission coefficient nf of 1.018 and the self-heating for about 1.5 % each.
With those terms taken out of the model the ratio was 0.99 to 1.01 at the
three corners, in schematic runs of the bench. In schematic runs of altered
decks, a hand value with gm doubled gave a ratio near 0.6 and one without re
gave 0.55 to 0.70, so the 0.80 to 0.95 row catches both.

The 60 GHz phase of one path moves by about 8 deg over codes 8 to 63, more
than the 3.5 deg that the plan expected. The difference is the 50 ohm source
and the collector node, which the plan's figure left out. dilvec's path model
carries this dependence on the code, so the trim does not rely on a constant
phase.

At Nx 2 the emitter resistance is 14.3 ohm, so gm re reaches about 1.1 at
full scale and the path gain compresses more strongly with the code than the
plan's estimate for Nx 4. The sized Nx follows the plan's rule, the best path
gain at mid-scale with the base load.

Pairs alone
-----------

Every pair alone sees the same source, so the four pairs of a healthy cell
give the same gain at 60 GHz, each crossed pair lies 180 deg from its straight
twin, and Q straight lies on I straight. The bench prints these figures once
each at 60 GHz.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ratio_ix_db, ratio_qs_db, ratio_qx_db
     - 20 log of the gain of I crossed, Q straight and Q crossed over that of
       I straight
   * - twin_i_deg, twin_q_deg
     - distance from 180 deg of the phase of I crossed from I straight, and of
       Q crossed from Q straight (0 to 180 deg)
   * - path_q_deg
     - distance from 0 deg of the phase of Q straight from I straight
   * - balance_db, balance_deg
     - worst over the four pairs of the magnitude of v(OUTP)/v(OUTN) in dB,
       and of the distance of its phase from 180 deg

The values below come from the same sign-off run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
     - row
   * - ratio_ix_db (dB)
     - -0.010
     - -0.006
     - -0.013
     - -0.25 to 0.25
   * - ratio_qs_db (dB)
     - 0.000
     - 0.000
     - 0.001
     - -0.25 to 0.25
   * - ratio_qx_db (dB)
     - -0.010
     - -0.006
     - -0.013
     - -0.25 to 0.25
   * - twin_i_deg (deg)
     - 0.191
     - 0.167
     - 0.237
     - at most 1.0
   * - twin_q_deg (deg)
     - 0.196
     - 0.170
     - 0.245
     - at most 1.0
   * - path_q_deg (deg)
     - 0.004
     - 0.002
     - 0.005
     - at most 1.0
   * - balance_db (dB)
     - 0.303
     - 0.301
     - 0.301
     - at most 0.5
   * - balance_deg (deg)
     - 1.27
     - 1.37
     - 1.09
     - at most 4.0

The Q half of the layout is the mirror image of the I half, so Q straight
matches I straight and Q crossed matches I crossed to within rounding. On the
schematic with 21.9 fF on each collector node every figure of the table stays
under 1e-9 at the three corners.

We set the limits from runs of the bench on the schematic with that wiring
and on the extraction, each clean and with one pair at half size (both
devices at Nx 1) or with its two collectors exchanged, at the three corners.
The faulty extractions were made by editing the extracted netlist.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - reason
   * - vga_ratio_ix, vga_ratio_qs, vga_ratio_qx
     - -0.25 to 0.25 dB
     - The extraction keeps the pairs within 0.015 dB of each other, and a pair
       at half size moves the ratios that involve it by more than 2.6 dB.
   * - vga_twin_i, vga_twin_q
     - at most 1.0 deg
     - The extraction keeps each crossed pair within 0.15 deg of its twin's
       opposite, while a half-size pair anywhere in the cell moves both
       figures by more than 1.6 deg and swapped collectors by more than
       7 deg.
   * - vga_path_q
     - at most 1.0 deg
     - The extraction keeps Q straight within 0.15 deg of I straight, while a
       half-size straight pair moves it by 6.7 deg or more and any pair with
       swapped collectors by 4.4 deg or more.
   * - vga_balance_gain
     - at most 0.5 dB
     - The extraction reaches 0.11 dB, and the faults of the schematic study
       below that exchange two terminals of a device or halve an output
       capacitor reach 2.1 dB or more.
   * - vga_balance_phase
     - at most 4.0 deg
     - The extraction reaches 2.0 deg, and every asymmetric fault of the
       schematic study below reaches 5.5 deg or more.

The extremes of the half-size and swapped cases on the extraction, over the
three corners, are these.

.. list-table::
   :header-rows: 1

   * - case
     - ratios (dB)
     - twin_i_deg
     - twin_q_deg
     - path_q_deg
   * - I straight at half size
     - 2.70 to 3.10
     - 8.8 to 11.6
     - 1.7 to 3.5
     - 6.9 to 8.6
   * - I crossed at half size
     - ratio_ix -2.97 to -2.85
     - 8.7 to 11.3
     - 2.0 to 3.7
     - 0.55 to 1.7
   * - Q straight at half size
     - ratio_qs -3.02 to -2.72
     - 2.0 to 3.7
     - 8.7 to 11.3
     - 6.8 to 8.4
   * - Q crossed at half size
     - ratio_qx -3.10 to -2.95
     - 1.7 to 3.5
     - 8.8 to 11.6
     - 0.36 to 1.6
   * - I straight swapped
     - ratio_qs, ratio_qx 0.83 to 1.77
     - 180
     - 7.2 to 14.1
     - 160 to 162
   * - I crossed swapped
     - ratio_qs, ratio_qx 0.83 to 1.75
     - 180
     - 7.5 to 14.2
     - 4.4 to 12.4
   * - Q straight swapped
     - ratio_ix 0.27 to 0.74, ratio_qs and ratio_qx -1.48 to -0.83
     - 7.5 to 14.2
     - 180
     - 160 to 162
   * - Q crossed swapped
     - all three -1.77 to -0.29
     - 7.2 to 14.1
     - 180
     - 4.5 to 12.7

A pair at half size or with swapped collectors stays symmetric, so it leaves
the outputs balanced (balance_db 0.07 to 0.13 dB and balance_deg 1.9 to
2.0 deg in these cases). The two balance rows cannot catch those faults. They
are there for the faults of one device or one output capacitor, which the
ratio and twin rows may miss. A swapped pair also spoils the cancellation of
its input's Cbc feedthrough in the fixtures where it is off, so it moves the
figures of the other pairs as well.

The imbalance of the outputs on the extraction comes from the two collector
nodes. LOADN reaches CON through 2.11 ohm and LOADP reaches COP through
0.15 ohm, solved on the resistor network of the extraction, and that sets most
of balance_db (see Wiring resistance). In the extraction LOADP also has
8.88 fF to VSS and LOADN 7.84 fF, because LOADP rises straight to COP while
LOADN reaches CON over the Metal4 spine. The tank holds about 82 fF at 60 GHz
with a loaded Q of 2.5, so the 1.04 fF difference detunes the two halves by
Q times 1.04/82 = 0.032 rad, or 1.8 deg by hand, against 1.1 to 1.4 deg of
balance_deg.

The fault q_crossed_collectors_swapped of signoff/phase_shifter.toml guards
these rows. It connects XQQX1 to LOADP and XQQX2 to LOADN in dilvec's
schematic writer and in layout/vga.tcl alike, so LVS passes, and the row
vga_twin_q fails at 180 deg on the extraction at every corner.

Faults on the schematic
-----------------------

``make vga-faults`` applies each case of tests/cases/vga_faults.txt to a copy
of netlist/vga.spice with 21.9 fF from each collector node to VSS (the
design's wiring for Nx 2), runs the vga bench on it at tt in ngspice and
judges it by the vga rows of signoff/phase_shifter.toml. The clean copy must
pass every row first. A run that fails in ngspice or prints no readable
figure is reported as a failed run, not as a catch.

.. list-table::
   :header-rows: 1

   * - device
     - fault
     - vga rows at tt
   * - XQIS1
     - Nx halved
     - caught by vga_gm_ratio_mid, vga_gm_ratio_full, the three ratio rows,
       both twin rows, vga_path_q and vga_balance_phase
   * - XRLN
     - terminals 1 and 2 exchanged
     - passes (equivalent)
   * - XQIS1
     - Nx doubled
     - caught by vga_twin_i, vga_twin_q, vga_path_q and vga_balance_phase
   * - XCON
     - width halved
     - caught by vga_band_ripple, vga_balance_gain and vga_balance_phase
   * - XQQS2
     - Nx halved
     - caught by vga_ratio_qs, both twin rows, vga_path_q and
       vga_balance_phase
   * - XQQX2
     - collector and base exchanged
     - caught by vga_ratio_qx, both twin rows and both balance rows
   * - XCON
     - terminals 1 and 2 exchanged
     - passes (equivalent)
   * - XQIX1
     - Nx doubled
     - caught by vga_twin_i, vga_twin_q and vga_balance_phase
   * - XQIX2
     - collector and base exchanged
     - caught by vga_ratio_ix, both twin rows and both balance rows
   * - XQIS2
     - Nx halved
     - caught by vga_gm_ratio_mid, vga_gm_ratio_full, the three ratio rows,
       both twin rows, vga_path_q and vga_balance_phase
   * - XCON
     - width doubled
     - caught by vga_balance_phase
   * - XQIX1
     - base and emitter exchanged
     - caught by vga_ratio_ix, vga_ratio_qs, both twin rows, vga_path_q and
       both balance rows

The rows catch all 10 cases that change the circuit, against 3 before the
pairs-alone fixtures. The two equivalent cases give every figure of the clean
run to within 1e-9, and there is no miss. XCON at double width is caught by
one row only (balance_deg 21.2 deg against 4.0 deg). The study runs on the
schematic, whose outputs balance exactly. On the extraction the 2 deg of the
routing adds to a fault's own imbalance, which can bring a fault of one device
closer to the balance limit or push it further out.
