Polyphase
=========

The polyphase splits the differential input into I and Q for the vga. It is a
one-stage RC polyphase in its RC-CR form. On each side the I output is a
low-pass (R from the input, C to the bias node) and the Q output is a
high-pass (C from the input, R to the bias node), so Q/I is j omega R C for
the bare network. The outputs stay in quadrature at every frequency and their
amplitudes are equal at 1/(2 pi R C). The bias node is a virtual ground for
the differential signal, and it also sets the DC level of the Q outputs. A
cap_cmim on each input blocks the DC of the source, and an rppd from each
input node to the bias node sets the DC level of the I outputs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - RFP, RFN
     - in
     - differential RF input, before the DC block
   * - BIAS
     - in
     - base-bias node, common mode of the outputs and the bases
   * - IP, IN, QP, QN
     - out
     - I and Q outputs to the bases of the vga
   * - VSS
     - supply
     - ground and substrate, the body of every rppd

Sizing
------

``bin/dilvec size`` sizes the network after the vga. R is the design target
poly_r_ohm. C is chosen so that I and Q have equal amplitude at 60 GHz with
the mid-scale load on both paths (both straight pairs at code 32 and both
crossed pairs off), solved on the whole network with its source, its DC block
and bias rppd, the rppd substrate capacitance from the kit's model and the
collector network. The pairs in this solve are dilvec's hybrid-pi of the
sized npn13G2. The solve is for the drawn cell, so each R carries
poly_route_ohm in series (see Layout). The figures below come from the
sizing report of ``bin/dilvec size`` on commit 07f3f9a.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - R (four rppd)
     - 4.000 x 1.275 um, 100.13 ohm
     - poly_r_ohm 100, 4 um wide so that the length stays well above the kit's minimum of 0.5 um
   * - route in series with each R
     - 10.0 ohm
     - poly_route_ohm, fitted to the extraction of the drawn cell
   * - C (four cap_cmim)
     - 3.940 x 3.940 um, 23.92 fF
     - |Q/I| = 1 at 60 GHz under the mid-scale load with the routes (23.92 fF before the side is snapped)
   * - DC block (two cap_cmim)
     - 9.950 x 9.950 um, 150.1 fF
     - poly_block_ff, 18 ohm of reactance at 60 GHz against the 50 ohm source
   * - bias (two rppd)
     - 1.000 x 7.510 um, 1999 ohm
     - poly_bias_ohm, 40 times the source so that it hardly loads the input

The load hardly moves C. It comes out 0.8 % below the unloaded value
1/(2 pi f (R + route)) = 24.11 fF, because a shunt load of the same size on I
and Q divides both outputs alike. C only moves where the loads differ. A
larger load on I asks for a smaller C, and a larger load on Q for a larger
one.

The schematic has no routes, so it sits 0.8 dB below balance at 60 GHz at
tt, while the drawn cell is balanced. The code search takes up the
difference on the schematic as it takes up the corners.

The rppd is modelled as r3_cmc draws it. Each end has a contact resistance,
and the substrate capacitance of that end sits behind it, on the inner node.
With the capacitance on the outer nodes instead, dilvec's phase of every state
was 0.1 deg off ngspice at 60 GHz (attempt 1 below).

Balance over the band
---------------------

Q over I at the bases of the schematic is printed for the mid-scale code
pair and for each of the 32 chosen code pairs in
build/states/CORNER/balance.txt, from dilvec's network with the
characterised pairs. These are the values at 57, 59.5 and 64 GHz from
``make states-schematic`` in ``bash .ci/run`` on a clean clone of commit
07f3f9a.

.. list-table::
   :header-rows: 1

   * - code pair (I, Q)
     - corner
     - 57 GHz
     - 59.5 GHz
     - 64 GHz
   * - 32, 32
     - tt
     - -1.29 dB, 90.25 deg
     - -0.91 dB, 90.18 deg
     - -0.28 dB, 90.06 deg
   * - 32, 32
     - slow_hot
     - +0.22 dB, 90.12 deg
     - +0.59 dB, 90.04 deg
     - +1.22 dB, 89.93 deg
   * - 32, 32
     - fast_cold
     - -2.90 dB, 90.36 deg
     - -2.52 dB, 90.31 deg
     - -1.88 dB, 90.19 deg
   * - 56, 0
     - tt
     - -0.22 dB, 91.85 deg
     - +0.16 dB, 91.63 deg
     - +0.80 dB, 91.31 deg
   * - -1, 63
     - tt
     - -2.38 dB, 88.72 deg
     - -2.02 dB, 88.95 deg
     - -1.39 dB, 89.29 deg

Three effects show. The amplitude ratio follows omega R C and moves by about
1 dB over the band. The corners move R and C together by up to 1.6 dB, which
the choice of codes at each corner takes up. The quadrature itself moves with
the load, by about 1.6 deg from the I axis state to the Q axis state, because
a path at full scale loads its bases more than a path that is off. The code
search absorbs that at 60 GHz, and only its small change over the band is
left.

Layout
------

layout/polyphase.tcl draws the cell in Magic from build/sizing.tcl, with the
rppd and cap_cmim of Magic's generators. The cell is 35.5 um by 43.1 um, and
signoff's area figure is 1533 um2.

The DC blocks CBP and CBN sit at the bottom edge with RFP and RFN on
TopMetal1 below them. The bias rppd RBP and RBN stand beside the blocks and
rise on Metal5 to the BIAS rail at the top. Above the blocks, AP and AN run
on two Metal5 buses to four device columns, with the I columns (IN outer, IP
inner) on the left and the Q columns (QP inner, QN outer) on the right. The Q
half is the mirror image of the I half about the vertical centre line. An I
column holds its R under its C and a Q column its C under its R, so every
wire of the I half has a twin of the same length and layer in the Q half.
Each R is drawn without the generator's Metal2 strips, and it leaves by its
output end on the outer side of its column and by its other end on the inner
side, each through a 2 um via stack. The outputs IP, IN, QP and QN run on
2 um TopMetal1 from the outer side of each column to the top edge, about
14 um. A TopMetal1 strip tied to BIAS runs on the centre line between the
inner columns, so that IP and QP do not couple. A Metal1 substrate ring
labelled VSS surrounds the cell.

The cell is extracted with wiring resistance (parasitics = "rc"), which
Magic runs on this cell although it holds no MOS. signoff passes it in DRC,
LVS and extraction. The figures below come from
build/extracted/polyphase.spice (``signoff extract``) on commit 07f3f9a.

.. list-table::
   :header-rows: 1

   * - between
     - P side
     - N side
   * - capacitance across the I resistor (IP-AP, IN-AN)
     - 0.15 fF
     - 0.13 fF
   * - capacitance across the Q capacitor (QP-AP, QN-AN)
     - 0.67 fF
     - 0.68 fF
   * - capacitance from I to Q (IP-QP, IN-QN)
     - 0
     - 0
   * - resistance from the output port to its I resistor
     - 5.37 ohm
     - 5.37 ohm
   * - resistance from the output port to its Q resistor
     - 5.37 ohm
     - 5.37 ohm
   * - resistance from the DC block to the I resistor
     - 6.55 ohm
     - 7.08 ohm
   * - resistance from the BIAS port to the Q resistor
     - 5.20 ohm
     - 5.49 ohm

The resistances were read from the extracted wiring alone, by a DC solve of
its resistors in dilvec's network. Most of each lies in the via cuts and the
contacts of the rppd heads, which Magic's IHP technology gives 9 to 20 ohm per
cut. The metal itself is small. By hand, the 14 um TopMetal1 output at 2 um
and 21 mohm per square is 0.15 ohm, and a 2 um Metal5 bus at 88 mohm per
square is under 0.1 ohm per um. The extracted rppd carries postsim = 1, which
takes 1.1 ohm from each contact of the 4 um rppd in the kit's model, because
the extraction draws the contacts itself. Each R therefore sees about
5.4 + 5.2 - 2.3 = 8.3 ohm (Q) to 5.4 + 7.1 - 2.3 = 10.2 ohm (I) more than on
the schematic. The design target poly_route_ohm of 10 ohm was fitted to the
extraction, so that dilvec's sized network gives the same 60 GHz balance as
the drawn one at tt (0.007 dB apart), and the sizing balances C with it.

The longest RF route is the AN feed and bus from CBN to the outer IN column.
Its Metal5 spans 24 um across and 16 um up in the GDS, so the path is near
28 um, under the 40 um of the plan. Magic extracts no inductance. By hand, at
about 0.7 pH per um for a 2 um line over the substrate, it is near 20 pH, or
7.5 ohm of reactance at 60 GHz. Most of it lies ahead of the point where the
I and Q branches of one side part, where it scales I and Q alike and leaves
Q/I alone.

Bench on the extraction
-----------------------

The polyphase bench is the command ``bin/dilvec bench polyphase``, which
signoff runs at each corner on the extracted polyphase and the extracted vga
(its [[bench]] in signoff/phase_shifter.toml). It writes one ngspice deck
with the header and the cells that signoff gives. An ideal balun drives RFP
and RFN from 50 ohm per side and BIAS is held at the base bias. The
polyphase is loaded as in the core, by the vga with both straight pairs at
code 32 and both crossed pairs on 1 nA, ideal tail currents with the
capacitance of the emitter node (emitter_node_ff, the output of the drawn
tail_dac in doc/tail_dac.rst), the stated shunt inductor model on LOADP and LOADN, and
50 ohm per side at the output. The same deck holds copies of one pair at
codes 0 and 32, from which dilvec takes the pair matrices at the corner.

The bench prints Q/I at the bases, (v(QP) - v(QN))/(v(IP) - v(IN)), as dB
and deg at 57, 60 and 64 GHz, and dilvec's prediction of the same. dilvec
reads the polyphase that the bench simulates from its netlist (every rppd,
cap_cmim, resistor and capacitor of the extraction, with the kit's models at
the corner) and solves it with the pair matrices on its network model, as
its code search does. It also prints the 60 GHz balance of the sized network
with poly_route_ohm, which shows what the one fitted number misses.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - reason
   * - polyphase_amplitude_balance
     - polyphase.amplitude_60_db
     - -2 to 2 dB
     - The RC product moves by about 1.5 dB each way between the corners, and
       the code search takes it up by lowering the common radius. Beyond
       2 dB the loss of S21 and the coarser code step near the weaker axis
       (1.26 times at 2 dB) grow.
   * - polyphase_quadrature
     - polyphase.phase_60_deg
     - 88 to 92 deg
     - The RC-CR network gives exactly 90 deg without parasitics, so the row
       catches capacitance across the resistors and coupling between I and Q
       in the drawn cell.
   * - polyphase_model_gap_amplitude
     - polyphase.gap_db
     - at most 0.15 dB
     - A gap of d dB in |Q/I| turns a state by at most d ln(10)/40 rad,
       0.5 deg at 0.15 dB.
   * - polyphase_model_gap_phase
     - polyphase.gap_deg
     - at most 0.5 deg
     - A phase gap turns a state by at most its own size, so the two gap rows
       together keep the code choice within its 1 deg budget.

The figures below come from the sign-off in ``bash .ci/run`` on a clean clone
of commit 07f3f9a.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
   * - Q/I at 57 GHz, ngspice
     - -0.46 dB, 89.51 deg
     - +0.99 dB, 89.37 deg
     - -2.02 dB, 89.61 deg
   * - Q/I at 60 GHz, ngspice
     - -0.01 dB, 89.42 deg
     - +1.43 dB, 89.27 deg
     - -1.57 dB, 89.55 deg
   * - Q/I at 64 GHz, ngspice
     - +0.54 dB, 89.32 deg
     - +1.99 dB, 89.17 deg
     - -1.00 dB, 89.46 deg
   * - Q/I at 60 GHz, dilvec on the drawn cell
     - +0.01 dB, 89.28 deg
     - +1.45 dB, 89.12 deg
     - -1.54 dB, 89.42 deg
   * - Q/I at 60 GHz, dilvec on the sized network with the route
     - -0.01 dB, 90.15 deg
     - +1.43 dB, 90.01 deg
     - -1.55 dB, 90.29 deg
   * - gap_db
     - 0.021
     - 0.017
     - 0.029
   * - gap_deg
     - 0.178
     - 0.179
     - 0.181

Every row holds at the three corners. The gap is almost the same at every
frequency and corner, about 0.02 dB and 0.18 deg. Before the layout existed,
a signoff run of the bench with the schematic polyphase on the extracted vga
gave a gap of 0.13 to 0.15 deg, and hand runs with both cells from their
schematics gave 0.002 deg (both on commit 1846da7 with its first C). Most of
the gap is therefore the wiring of the extracted vga at the bases, which
dilvec does not model.

The sized network with the fitted route stays within 0.03 dB of the drawn
cell at every corner, but 0.9 deg away in phase, because it has none of the
wiring capacitance. That is why dilvec reads the drawn cell for its
prediction rather than trusting the sized network.

dilvec's prediction is held to a hand value in tests/quadrature.test. On an
ideal network it gives Q/I = j omega R C at 57 GHz, and with a conductance on
the I bases alone the hand value of the two branches, within 0.001 dB and
0.01 deg. The same comparison fails for C or R doubled, I and Q swapped, and
the load on Q instead of I. The tests also run the bench at tt on the
schematic netlists, where ngspice and dilvec agree within 0.001 dB and
0.002 deg.

Attempts on the drawn cell
--------------------------

1. The first layout had each R's two ends on Metal2 strips facing each other
   and IP next to QP on the centre line. On its extraction the bench gave
   88.04, 87.84 and 88.20 deg at tt, slow_hot and fast_cold, so the
   quadrature row failed at slow_hot. dilvec's prediction from the sized
   network alone missed ngspice by 0.68 to 0.78 dB and 2.1 to 2.3 deg, so
   both gap rows failed as well.
2. dilvec then read the drawn cell from the netlist under test, which brought
   the gap to 0.02 to 0.04 dB and 0.24 deg on the same layout.
3. The resistors were redrawn with their ends on opposite sides, each through
   its own via stack, and a BIAS shield was put on the centre line. The
   capacitance across each I resistor fell from 0.50 to 0.15 fF, the IP-QP
   coupling from 0.63 fF to nothing, and the quadrature rose to 89.3 to
   89.6 deg.
4. The amplitude then sat near +0.8 dB at tt and +2.2 dB at slow_hot, past
   the 2 dB row. poly_route_ohm was added to the sizing, first at 7 ohm and
   then at 10 ohm after a second fit, which brought C to 23.92 fF and the
   balance to the figures of the table above.

The pair characterisation
-------------------------

``bin/dilvec characterise --corner NAME`` writes and runs one ngspice deck
per corner. It holds one vga pair at the sized Nx (two npn13G2 with a common
emitter node, an ideal tail current and emitter_node_ff on the emitter node,
the output capacitance of the drawn tail_dac)
for each code 0 to 63 and each driven port. One AC run gives the pair's
four-port admittance matrix (both bases and both collectors) at the 15
frequencies of the band. Code 0 is an off pair on 1 nA. The matrices go to
build/pair/CORNER/pair.txt.

dilvec stamps that matrix four times into its nodal model of the source, the
polyphase and the collector network, once for each pair of the vga. The
linear part is reduced once per frequency onto the four bases and the two
load nodes. For each signed I code the I bases are then eliminated, which
leaves a four-node system per code pair. The 16,129 signed code pairs at
60 GHz take 1 to 2 s on one core, and the band is solved only for the 32
chosen pairs.

The code search
---------------

State k asks for the angle of state 0 plus k times 11.25 deg. State 0 aims at
the phase of the code pair (63, 0). A state reaches an amplitude when a code
pair of that amplitude lies within 1 deg of its angle, and the common radius
is the largest amplitude that every state reaches. For each state the chosen
code pair is the one with the smallest 60 GHz angle error among those within
0.5 dB of that radius. The phase of the chosen state 0 then becomes the
origin of the other 31 states. The code pairs and dilvec's S21 of each state
over the band are written to build/states/CORNER/codes.txt.

The radius is set by the weaker path. On the schematic at fast_cold the
polyphase leaves Q 2.5 dB below I at 60 GHz, so the I axis states settle on
the code pair (25, -1) and the I path never runs above 40 % of full scale
there. At tt state 0 is (56, 0), and at slow_hot, where Q is the stronger
path, it is the reference pair (63, 0) itself.

The small codes carry much more gain than a linear law gives them. At tt the
state at 11.25 deg takes the code pair (45, 5), where a linear law asks for a
Q code near 10, because gm re is near 1.1 at full scale.

The states study
----------------

``make states-schematic`` characterises the pair, runs the search and
simulates the 32 states at the three corners. The deck holds the netlists of
the polyphase and the vga from their schematics, the ideal tail currents of
the chosen codes, the emitter-node capacitance, the collector wiring of the
drawn vga (21.9 fF per load node, the design target fitted to its
extractions), the stated inductor model, a 1 V differential source behind
50 ohm per side, and 50 ohm per side at the output. Each corner uses the
codes that dilvec chose for that corner. The figures follow the definitions of
the specification, and the worst peak error is the largest error of any state
at any frequency.

These figures come from ``make states-schematic`` in ``bash .ci/run`` on a
clean clone of commit 07f3f9a.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
     - target
   * - phase_states
     - 32
     - 32
     - 32
     - 32
   * - worst peak error (deg)
     - 1.90 (state 20, 64 GHz)
     - 2.04 (state 3, 64 GHz)
     - 1.99 (state 20, 64 GHz)
     - at most 4.6
   * - rms_phase_error_deg
     - 1.32
     - 1.38
     - 1.30
     - at most 5.6
   * - rms_amplitude_error_db
     - 0.38
     - 0.35
     - 0.36
     - at most 1.5
   * - dc_power_mw (tails and bias)
     - 7.77
     - 7.05
     - 6.00
     - at most 19.52
   * - s21_min_db
     - -4.68
     - -7.10
     - -4.21
     - at least -10 (stretch)
   * - prediction_error_deg
     - 0.020
     - 0.035
     - 0.014
     - at most 1.0 on the schematic
   * - prediction level error (dB)
     - 0.001
     - 0.003
     - 0.001
     -

Both targets of the study hold at the three corners. The worst states lie
next to 45 and 225 deg at 64 GHz, where the amplitude ratio of the polyphase
has moved furthest from its 60 GHz value, and not on the Q axis.

Each step of the study prints its time, on one core per corner. These are
the times of the same run.

.. list-table::
   :header-rows: 1

   * - step (s)
     - tt
     - slow_hot
     - fast_cold
   * - characterisation (ngspice)
     - 0.6
     - 1.4
     - 0.5
   * - reduction of the network
     - 0.2
     - 0.4
     - 0.2
   * - 16,129 code pairs at 60 GHz
     - 2.2
     - 1.9
     - 1.1
   * - search
     - 1.2
     - 0.7
     - 0.5
   * - prediction over the band
     - 0.2
     - 0.2
     - 0.2
   * - states in ngspice
     - 0.7
     - 4.1
     - 0.6

The three corners ran two at a time on the two cores of the CI machine, so
the times vary from run to run.

Attempts on the schematic
-------------------------

1. The first complete run had the rppd in dilvec's network as a resistor with
   its substrate capacitance on its outer nodes. All 32 states held at every
   corner, with worst peak errors of 2.00, 2.01 and 1.92 deg at tt, slow_hot
   and fast_cold, but dilvec's phase of each state was up to 0.16, 0.13 and
   0.21 deg off ngspice. The polyphase alone showed a common phase offset of
   0.1 deg on I and Q, and a two-port run of one rppd showed that r3_cmc
   places the capacitance behind the contact resistance.
2. With the rppd drawn that way the prediction came within 0.03 deg of
   ngspice at every corner, and the figures are those of the table above. The
   codes chosen at tt changed on several states, because many code pairs lie
   within a few hundredths of a degree of each other.

No design change was needed for the targets of the study. C moved later,
from 26.37 to 23.92 fF, when the sizing took in the routes of the drawn cell
(see Layout), and the study was run again with it.
