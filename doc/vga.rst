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

The cell is 50.6 um by 32.1 um, and signoff's area figure is 1625 um2. The eight HBTs lie in one row in the order
I straight, I crossed, Q straight, Q crossed, and the Q half is the mirror
image of the I half about the vertical centre line, so both paths see the same
wiring. The collector straps meet LOADP and LOADN on Metal5 along the row.
COP and CON are stacked on the centre line, so that the I and Q halves reach
them alike, and the two rppd loads sit on either side of COP. The base buses
run on Metal4 below the row and each tail has its own Metal3 trunk to its
port. The npn13G2 devices are the kit's PCell, read into Magic unchanged.

The longest RF route runs from the outermost collector to its cap_cmim, about
33 um. Magic extracts no inductance, so it is estimated by hand at about
0.7 pH/um for a 2 um Metal5 line over the substrate, near 23 pH in all. This
lies in series with part of the collector node only, against 85 pH of the
shunt inductor.

Bench
-----

benches/vga.sp is written by ``bin/dilvec benches``. signoff runs it on the
extracted netlist at the three corners of the specification. An ideal balun
drives one path (I straight) from 50 ohm per side with its crossed twin and
the Q pairs at 1 nA, the leakage of an open quadrant switch. The gain is
2 V(out)/V(source) into 50 ohm per side. The transconductance is read at
1 GHz with the collectors held at VCC, above the self-heating pole near
30 MHz. Its hand value is gm/(1 + gm re) with gm = (It/2)/VT and re from the
kit's npn13G2 card at the corner's vbic_re and temperature.

The figures below come from the sign-off in a run of .ci/run on a clean clone
of commit 47f59c8, on the extraction of the layout that it built.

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
     - -4.26
     - -6.30
     - -1.91
     -
   * - gain at 60 GHz, code 32 (dB)
     - 4.06
     - 1.93
     - 6.40
     -
   * - gain at 60 GHz, code 63 (dB)
     - 6.82
     - 4.63
     - 9.16
     - at least 0
   * - phase spread, codes 8 to 63 (deg)
     - 8.30
     - 8.44
     - 7.81
     - at most 15
   * - peak of the code 63 gain (GHz)
     - 59.7
     - 58.0
     - 61.5
     - 57 to 64
   * - gain ripple over 57 to 64 GHz (dB)
     - 0.42
     - 0.76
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
