Polyphase and the 32 states on the schematic
============================================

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
sized npn13G2. The figures below come from the sizing report of
``bin/dilvec size`` on commit de4fd9e.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - R (four rppd)
     - 4.000 x 1.275 um, 100.13 ohm
     - poly_r_ohm 100, 4 um wide so that the length stays well above the kit's minimum of 0.5 um
   * - C (four cap_cmim)
     - 4.140 x 4.140 um, 26.37 fF
     - |Q/I| = 1 at 60 GHz under the mid-scale load (26.32 fF before the side is snapped)
   * - DC block (two cap_cmim)
     - 9.950 x 9.950 um, 150.1 fF
     - poly_block_ff, 18 ohm of reactance at 60 GHz against the 50 ohm source
   * - bias (two rppd)
     - 1.000 x 7.510 um, 1999 ohm
     - poly_bias_ohm, 40 times the source so that it hardly loads the input

The load hardly moves C. It comes out 0.8 % below the unloaded value
1/(2 pi f R) = 26.53 fF, because a shunt load of the same size on I and Q
divides both outputs alike. C only moves where the loads differ. A larger load
on I asks for a smaller C, and a larger load on Q for a larger one.

The rppd is modelled as r3_cmc draws it. Each end has a contact resistance,
and the substrate capacitance of that end sits behind it, on the inner node.
With the capacitance on the outer nodes instead, dilvec's phase of every state
was 0.1 deg off ngspice at 60 GHz (attempt 1 below).

Balance over the band
---------------------

Q over I at the bases is printed for the mid-scale code pair and for each of
the 32 chosen code pairs in build/states/CORNER/balance.txt, from dilvec's
network with the characterised pairs. These are the values at 57, 59.5 and
64 GHz from ``make states-schematic`` on commit de4fd9e.

.. list-table::
   :header-rows: 1

   * - code pair (I, Q)
     - corner
     - 57 GHz
     - 59.5 GHz
     - 64 GHz
   * - 32, 32
     - tt
     - -0.44 dB, 90.24 deg
     - -0.06 dB, 90.17 deg
     - +0.57 dB, 90.05 deg
   * - 32, 32
     - slow_hot
     - +1.07 dB, 90.11 deg
     - +1.44 dB, 90.03 deg
     - +2.07 dB, 89.93 deg
   * - 32, 32
     - fast_cold
     - -2.05 dB, 90.34 deg
     - -1.67 dB, 90.29 deg
     - -1.03 dB, 90.18 deg
   * - 63, 0
     - tt
     - +0.65 dB, 91.64 deg
     - +1.03 dB, 91.42 deg
     - +1.67 dB, 91.10 deg
   * - -1, 63
     - tt
     - -1.50 dB, 88.93 deg
     - -1.13 dB, 89.15 deg
     - -0.50 dB, 89.48 deg

Three effects show. The amplitude ratio follows omega R C and moves by about
1 dB over the band. The corners move R and C together by up to 1.7 dB, which
the choice of codes at each corner takes up. The quadrature itself moves with
the load, by about 1.6 deg from the I axis state to the Q axis state, because
a path at full scale loads its bases more than a path that is off. The code
search absorbs that at 60 GHz, and only its small change over the band is
left.

The pair characterisation
-------------------------

``bin/dilvec characterise --corner NAME`` writes and runs one ngspice deck
per corner. It holds one vga pair at the sized Nx (two npn13G2 with a common
emitter node, an ideal tail current and emitter_node_ff of 40 fF on the
emitter node, which stands for the quadrant switch until the DAC is drawn)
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

The radius is set by the weaker path. At fast_cold the polyphase leaves Q
1.7 dB below I at 60 GHz, so the I axis states settle on the code pair
(29, -1) and the I path never runs above half scale there. At tt and slow_hot
state 0 is the reference pair (63, 0) itself.

The small codes carry much more gain than a linear law gives them. At tt the
state at 11.25 deg takes the code pair (54, 5), where a linear law asks for a
Q code near 11, because gm re is near 1.1 at full scale.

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

These figures come from ``make states-schematic`` on commit de4fd9e.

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
     - 1.89 (state 20, 64 GHz)
     - 2.01 (state 4, 64 GHz)
     - 2.11 (state 19, 64 GHz)
     - at most 4.6
   * - rms_phase_error_deg
     - 1.34
     - 1.36
     - 1.28
     - at most 5.6
   * - rms_amplitude_error_db
     - 0.38
     - 0.40
     - 0.46
     - at most 1.5
   * - dc_power_mw (tails and bias)
     - 8.68
     - 7.92
     - 6.72
     - at most 19.52
   * - s21_min_db
     - -4.46
     - -7.57
     - -3.87
     - at least -10 (stretch)
   * - prediction_error_deg
     - 0.021
     - 0.031
     - 0.014
     - at most 1.0 on the schematic
   * - prediction level error (dB)
     - 0.001
     - 0.003
     - 0.001
     -

Both targets of the study hold at the three corners, so the row
unbuilt:study:states_schematic is dropped from signoff/pending. The worst
states lie next to 45 and 225 deg at 64 GHz, where the amplitude ratio of the
polyphase has moved furthest from its 60 GHz value, and not on the Q axis.
The states on and next to the Q axis (7, 8, 9 and 23, 24, 25) stay within
1.4 deg.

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
     - 0.6
   * - reduction of the network
     - 0.3
     - 0.4
     - 0.5
   * - 16,129 code pairs at 60 GHz
     - 1.2
     - 2.1
     - 2.1
   * - search
     - 1.3
     - 1.1
     - 1.0
   * - prediction over the band
     - 0.4
     - 0.3
     - 0.3
   * - states in ngspice
     - 0.9
     - 5.7
     - 0.6

The three corners ran side by side on a machine with eight cores, with other
work running, so the times vary from run to run.

Attempts
--------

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

No design change was needed for the targets of this issue, so R, C, Nx and
the emitter-node capacitance are as first sized.
