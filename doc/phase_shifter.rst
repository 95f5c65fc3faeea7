Phase shifter core
==================

The top cell phase_shifter joins the five drawn cells into the core. The
polyphase splits the differential input into I and Q, the vga sums the two
paths with the weights that its tails carry, and the two tail DACs set those
weights from D_I, S_I, D_Q and S_Q. The current reference feeds one unit into
each DAC and one into the base bias, which sets the common mode of the
polyphase and of the bases. The top holds one instance of each cell (two of
tail_dac) and nothing else, so every element of the core is a device of a
signed-off cell.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - nets
   * - XPOLY
     - polyphase
     - RFP, RFN, BIAS in, IP, IN, QP, QN out
   * - XVGA
     - vga
     - IP, IN, QP, QN, the four tails, LOADP, LOADN, OUTP, OUTN
   * - XDACI
     - tail_dac
     - IREF_I, D_I0 to D_I5, S_I in, TAIL_IS, TAIL_IX out
   * - XDACQ
     - tail_dac
     - IREF_Q, D_Q0 to D_Q5, S_Q in, TAIL_QS, TAIL_QX out
   * - XREF
     - current_reference
     - IREF_I, IREF_Q, IREF_B out
   * - XBIAS
     - base_bias
     - IREF_B in, BIAS out

dilvec writes the schematic (xschem/phase_shifter.sch, with a symbol for each
cell) and xschem netlists it. The netlist of the top keeps its own subcircuit
only, and ``bin/dilvec netlists`` holds it to the net table of the plan, each
net with exactly its endpoints, before it is written (tests/top.test).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - RFP, RFN
     - in
     - differential RF input, AC coupled inside the polyphase
   * - OUTP, OUTN
     - out
     - differential RF output, after the series capacitors of the vga
   * - LOADP, LOADN
     - inout
     - collector nodes, where the external shunt inductors return to VCC
   * - D_I0 to D_I5, D_Q0 to D_Q5
     - in
     - magnitude codes of the I and Q DACs (D_I[5:0], D_Q[5:0]), VDDL logic,
       set from the trim table of the part itself
   * - S_I, S_Q
     - in
     - sign bits, 1 selects the crossed pair
   * - VCC
     - supply
     - 1.8 V
   * - VDDL
     - supply
     - 1.2 V logic supply of the sign inverters
   * - VSS
     - supply
     - ground and substrate

The port order of the subcircuit is RFP RFN OUTP OUTN LOADP LOADN D_I0 ...
D_I5 S_I D_Q0 ... D_Q5 S_Q VCC VDDL VSS.

Layout
------

layout/phase_shifter.tcl places the GDS of the drawn cells and routes them in
Magic. Each cell is read from a copy in which its subcells carry the cell's
name in front, because two cells hold different subcells of one name (the
npn13G2 PCell, for one). The cell is 344.75 um by 106.75 um.

.. list-table::
   :header-rows: 1

   * - instance
     - origin (um)
     - orientation
   * - XPOLY
     - (0, 10)
     - as drawn
   * - XVGA
     - (0, 78.425)
     - as drawn
   * - XDACI
     - (-132.24, 10)
     - as drawn
   * - XDACQ
     - (132.24, 10)
     - mirrored about the vertical axis
   * - XREF
     - (142.24, 10)
     - as drawn
   * - XBIAS
     - (142.24, 57.97)
     - as drawn

The RF path runs up the centre line. The polyphase stands at the bottom edge
with its inputs, the vga stands over it, and its outputs and load nodes leave
at the top edge. XDACI and XDACQ stand on either side of the polyphase, with a
lane of 14 um to it, and XDACQ is the mirror image of XDACI. Every route of
the RF path and of the tails is drawn once and mirrored, and the script stops
if a Q-side port of the DACs, the vga or the polyphase is not the mirror image
of its I-side twin. The reference and the bias stand in a column at the right,
beyond XDACQ.

Each DAC is twice as wide as the vga, so the DACs cannot stand under their
pairs as the plan draws them. They stand beside the polyphase, on the side of
their own path, and their tails reach the vga in a band between the DAC row
and the vga.

I/Q routes
~~~~~~~~~~

Each polyphase output rises on TopMetal1 (2 um) over the tail band to its bus
of the vga and drops to the Metal4 bus through TopVia1 and Via4. Each route
meets its bus midway between the bases of the straight pair and its crossed
twin, so that both see the same length of bus (review finding U4 in
doc/design_review.rst). IP and QP reach their taps over IN and QN on
TopMetal2.

.. list-table::
   :header-rows: 1

   * - route
     - layers
     - length
   * - IP, QP
     - TopMetal1, TopMetal2 jog of 11.49 um, TopMetal1
     - 31.82 um
   * - IN, QN
     - TopMetal1
     - 19.79 um

IP mirrors QP and IN mirrors QN exactly. The lengths run on the centre line
from the polyphase's top edge to the middle of the bus.

Tail routes
~~~~~~~~~~~

Each tail route is 6 um wide on Metal3, Metal4 and Metal5 at once, 103.32 um
long on its centre line. TAILS takes the upper track and TAILX the lower one,
so that the two routes of one DAC never cross, and TAILX dips 15.6 um into the
lane beside the polyphase and back, which makes both routes of a DAC equally
long. Magic extracts no resistance on these nets, because they touch the
npn13G2 emitters, so the resistance is a hand figure. The squares are counted
on the centre line, the three layers are taken in parallel, and each via array
is solved as a small network at 9 ohm a cut.

.. list-table::
   :header-rows: 1

   * - route
     - squares
     - via cuts at the vga end
     - resistance
   * - TAIL_IS, TAIL_QS
     - 16.34
     - 144 Via3, 144 Via4
     - 0.52 ohm
   * - TAIL_IX, TAIL_QX
     - 13.41 and 1.17 (the last 7 um without Metal5)
     - 312 Via3, 144 Via4
     - 0.47 ohm

If the whole current crossed every via array in series, each route would
still stay at 0.61 ohm or less. At the full scale of 4.4 mA at slow_hot the
drop is about 2 mV.

Reference, bias and control
~~~~~~~~~~~~~~~~~~~~~~~~~~~

IREF_I and IREF_Q leave the top of XREF, drop in the lane beside XDACQ and run
along the top of the control channel to the bottom centre of their DACs.
IREF_I is 278.93 um long. IREF_Q would be 149.33 um, and a Metal4 meander of
28 legs in the gap between the reference and the bias brings it to
278.97 um. IREF_B is a Metal2 line in the lane beside XDACQ, from the left
edge of the reference to that of the bias. BIAS leaves the bias cell on
TopMetal2 and reaches the right end of the polyphase's bias rail over the VSS
plate of XDACQ, so that it passes over no tail node.

All control pins and VDDL sit on the left edge. D_I0 to D_I5 leave XDACI
straight to it. S_I, VDDL, S_Q and D_Q0 to D_Q5 run on Metal2 in a channel
10 um tall along the bottom edge, ordered so that no two cross. RFP and RFN
cross the channel on TopMetal1 as mirror images, 10 um each, to their pins on
the bottom edge.

Supplies
~~~~~~~~

VSS is a TopMetal2 bus along the bottom, which takes the TopMetal1 VSS plates
of both DACs, with Metal1 between the rings of neighbouring cells and a strap
from each lane to the ring of the vga. VCC runs on Metal3 (4 um) from the
vga's rail to a bus along the top edge and on to the bias and the reference.
VDDL runs on Metal2 (1 um) in the channel and both inner lanes.

Pins
~~~~

Every port is a label on metal in the top cell whose box touches the cell's
bounding box.

.. list-table::
   :header-rows: 1

   * - pins
     - edge
     - layer
   * - RFP, RFN
     - bottom, at x = -6.775 and 6.775 um
     - TopMetal1
   * - OUTP, OUTN
     - top
     - TopMetal1 (2 um)
   * - LOADP, LOADN
     - top
     - TopMetal1 (4 um)
   * - VCC
     - top
     - Metal3
   * - VSS
     - right
     - TopMetal2
   * - D_I0 to D_I5, S_I, D_Q0 to D_Q5, S_Q, VDDL
     - left
     - Metal2

Longest RF route
~~~~~~~~~~~~~~~~

The longest RF route of the top is IP (and its mirror QP), 31.82 um from the
polyphase to its tap. The load risers are 19.95 um (LOADP) and 23.95 um
(LOADN) of TopMetal1 4 um wide, the output risers 15.75 um (OUTP) and 7.94 um
(OUTN), and the inputs 10 um each. Magic extracts no inductance. For a line
2 um wide about 7 um over the substrate, L is about 0.2 ln(8h/w) nH/mm, or
0.67 pH/um, so IP carries about 21 pH, 8 ohm of reactance at 60 GHz in series
with the bases of its two pairs. The route is the same on I and Q, so it turns
both paths alike and the two-point trim takes it up. The load and output
risers differ between P and N by 4 um and 7.8 um, about 3 and 5 pH.

Stress bench
------------

``bin/dilvec bench stress`` runs the operating point of the extracted top cell
at every combination of the codes 0, 32 and 63 in both signs on each DAC, 36
points, and prints the largest voltage across two terminals of any sg13_lv
device and the largest VCE of any npn13G2. The node voltages move
monotonically with the tail currents, so these points bound every state of
any trim table. The bench drives VCC and VDDL at the corner's levels, ends
RFP, RFN, OUTP and OUTN in 50 ohm, returns LOADP and LOADN to VCC through the
stated inductor model, and lets the core make its own reference current and
bias.

The 36 points are one DC sweep of an index node, which steps the control
inputs so that each point starts from the solution of the one before. An
``op`` in ngspice always starts from its junction defaults, and on this
circuit its first Newton run never converged, so each ``op`` went through
gmin stepping. Three settings keep the sweep on its way, and each is explained
in lib/dilvec/stress.tcl.

- Every node has 1 Gohm to ground (rshunt), because the tail of the
  unselected pair floats. The shunt moves that tail by about 60 mV and every
  driven node by microvolts.
- Every npn13G2 runs with selft=0, because with self-heating the sweep was
  lost next to the floating tails at slow_hot. Self-heating lowers VCE by about
  6 mV at full scale, so the figures without it lie on the safe side.
- A point whose step fails is solved from nothing by gmin stepping.

The bench also checks VCE by hand at one point, I code 63 straight and Q code
0: VCC, less half the corner's full scale across the inductor's series
resistance in parallel with the load rppd (2.131 ohm), less dilvec's emitter
voltage (bias.emitter of the sizing). At tt this is
1.800 - 2.00 mA x 2.131 ohm - 0.5501 V = 1.2456 V.

The figures come from ``signoff run signoff/phase_shifter.toml`` on the tree
of this change before its commit (8 cores, 12 min 47 s in all), on the
extraction of the top cell with wiring resistance.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
     - row
   * - largest LV terminal voltage (V)
     - 1.200
     - 1.080
     - 1.320
     - stress_lv_voltage, at most 1.5
   * - largest VCE (V)
     - 1.266
     - 1.209
     - 1.346
     - stress_vce, at most 1.6
   * - VCE by hand at I 63 straight, Q 0 (V)
     - 1.2456
     - 1.1538
     - 1.3349
     -
   * - VCE of XQIS1 there (V)
     - 1.2631
     - 1.1946
     - 1.3458
     -
   * - bench less hand (V)
     - 0.018
     - 0.041
     - 0.011
     - stress_vce_hand, within 0.05 at tt
   * - run time (s)
     - 246
     - 261
     - 352
     -

The largest LV voltage is VDDL across the PMOS of XDACI's sign inverter, from
its body or drain to its gate, so it is the logic level of the corner. The
largest VCE is that of an on device of the I crossed pair at full scale. The
hand row holds at tt only. At slow_hot the base current of the on pair
(2.19 mA over beta) across the polyphase's bias rppd puts the base 33 to
37 mV below dilvec's BIAS, which the hand value leaves out, and the gap
reaches 41 mV.

The run takes four to six minutes at each corner, because many steps of the
sweep still fail and fall back to gmin stepping (12, 17 and 49 of 141 steps
at tt, slow_hot and fast_cold in the run above), and each iteration costs
about 15 ms.

Time of one state
-----------------

The states bench of the plan is budgeted from the time of one state on the
extracted top (design review finding T1). We timed ngspice 45 on decks built
around the extraction of this layout at tt, with KLU and one thread, the
controls set to I code 56 and Q code 0, and wall time taken around each
``ngspice -b`` run, twice each.

.. list-table::
   :header-rows: 1

   * - deck
     - wall time (s)
   * - loading the netlist only
     - 1.86, 1.99
   * - one ``op``
     - 7.00, 7.91
   * - two ``op`` in a row
     - 10.52, 10.51
   * - one 15-point AC sweep (with its own operating point)
     - 6.89, 6.22
   * - one ``op``, then the AC sweep
     - 12.04, 10.45

The extraction holds 16,031 resistors, 1,573 capacitors and 883 devices
(782 sg13_lv_nmos, 2 sg13_lv_pmos, 57 sg13_hv_pmos, 2 sg13_hv_nmos,
19 npn13g2, 12 rppd and 9 cap_cmim). Every operating point went through
dynamic gmin stepping, 200 to 400 iterations of about 15 ms each, and the
second ``op`` after an ``alter`` started again from the junction defaults,
so it cost 3.5 s. The 15 points of the AC sweep took 0.32 s of ngspice's AC
analysis time. Given the whole previous solution as ``.nodeset``, the
operating point converged in 12 iterations. One state therefore costs about
5 s with a cold operating point, against the 0.7 s that T1 assumed, and well
under 1 s where the bench can start each state from the last solution.
