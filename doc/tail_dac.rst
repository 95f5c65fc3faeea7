Tail DAC
========

Each tail_dac sets the tail current of one path of the vga, I or Q, and its
sign bit steers that current into the straight or the crossed pair. The
current is built from 63 unit current sources of sg13_lv_nmos, weighted in
binary (1, 2, 4, 8, 16 and 32 units) and mirrored from a reference current
into a diode of one unit. The units of each bit share one bit switch, which
joins them to the common node COM when its code bit is high. Two quadrant
switches take COM to TAILS or TAILX, the emitter nodes of the straight and
the crossed pair. S drives the gate of the crossed switch directly, and an
inverter of sg13_lv devices on VDDL makes SB for the straight switch, so no
LV device sees VCC. Every input swings between VSS and VDDL.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IREF
     - in
     - reference current, one unit, into the drain and gate of the diode
   * - D0 to D5
     - in
     - magnitude code, D5 the MSB, logic levels of VDDL
   * - S
     - in
     - sign, high selects TAILX (the crossed pair)
   * - TAILS, TAILX
     - inout
     - outputs to the emitter nodes of the straight and the crossed pair
   * - VDDL
     - supply
     - logic supply of the sign inverter (1.2 V)
   * - VSS
     - supply
     - ground and substrate

Sizing
------

``bin/dilvec size`` sizes the cell from the design targets of the tail DAC.
The square law needs kp, the threshold, its body effect, lambda and the
velocity saturation of the switches, and the kit gives none of them directly
for its PSP model. dilvec therefore fits them at each corner from one short
ngspice run of nine probe devices. The unit probes sit at the unit's length
in saturation (two gate voltages for kp and the threshold, two drain
voltages for lambda). The switch probes sit at the switch length in triode
at 50 mV with the source on ground and at 0.45 V (kp, threshold and body
effect), and one more at 100 mV gives the velocity saturation.

- The unit current is full scale over 63, 63.49 uA at tt. Its W/L follows
  from the square law at an overdrive of 0.22 V, and its area from the kit's
  mismatch parameters (sigma of the threshold 3.9 mV um and of the mobility
  0.5 % um per device, with 4 nm and 2 nm of W and L) for a sigma of unit
  current of 1.3 %. The budget is 2 %, but the mismatch row of the bench
  estimates the sigma from only 30 samples, and such an estimate scatters
  by about 13 %, so the unit is sized with room for it. kp moves with the
  length, so the fit is repeated at each new length until it settles. The
  overdrive sits a little above 0.2 V because a unit of 1.3 % at 0.2 V would
  need 10.4 um of width, beyond the 10 um that the kit's model covers.
- The switches are sized at slow_hot with its 1.08 V on their gates and its
  full scale. The quadrant switch is sized for 80 mV with 2.0 ohm of route
  in series, so that its drop stays under the 0.1 V budget. With 1.08 V on
  its gate and its source near 0.45 V it runs close to saturation, where a
  few millivolts of threshold error move the drop a lot, and the 20 mV of
  margin covers that. The drawn route measures under 0.6 ohm (see Layout),
  so the route allowance is kept as margin too. The bit switches are sized for 50 mV, and
  each bit's switch has the same width per unit, so every unit sees the same
  drop.
- The full scale at the other corners follows the current of the current
  reference cell at that corner, as dilvec's PTAT model of that cell gives
  it (see Current reference and base bias, Sizing), scaled to 4 mA at tt. At
  slow_hot this gives 4.38 mA, 2 % above the 4.30 mA of the design review's
  finding R2, and the quadrant switches have 82 fingers for it. The dac
  bench feeds the cell from an ideal current source at this value, and the
  reference bench holds the drawn reference within 5 % of it.

The figures come from the sizing report of ``bin/dilvec size`` on commit
1c3ce00.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - unit source (64 with the diode, 36 dummies)
     - 8.65 x 0.88 um, sigma 1.32 %
     - 7.59 um2 for 1.3 % at 0.22 V, W/L 9.9 from kp 267 uA/V2
   * - bit switches, L 0.13 um
     - 2 fingers of 5 um per unit of the bit (bit 5 has 64)
     - 50 mV at slow_hot, 10.8 uA/um
   * - quadrant switches, L 0.13 um
     - 82 fingers of 7.5 um each
     - 80 mV at slow_hot with the route allowance, 7.13 uA/um
   * - sign inverter
     - nmos 1.0/0.13 um, pmos 2.0/0.13 um
     - static, drives only the gate of MQS
   * - full scale at tt, slow_hot, fast_cold
     - 4.000, 4.378, 3.399 mA
     - dilvec's model of the current reference at the corner

Model
-----

dilvec's DAC model gives the output current of every code with the drops of
the switches, so that the code law is not taken as linear. The diode sets
the gate from the reference current. A unit and its share of the bit switch
are solved for the drain voltage of the unit, and because every bit switch
has the same width per unit this share is the same for every bit. The
quadrant switch then carries the code times that current, and the common
node is solved so that both agree. Each transistor follows the fitted square
law with lambda, the body effect and, for the switches, velocity
saturation. The bench prints the largest difference between the code law of
ngspice and that of the model, each scaled to its own full scale, because
the trim fits the full scale.

The sizing report on commit 1c3ce00 lists the model at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - full scale
     - quadrant drop
     - bit drop
     - unit drain
     - DNL
     - INL
   * - tt
     - 4.103 mA
     - 19.7 mV
     - 17.0 mV
     - 0.513 V
     - 0.005 LSB
     - 0.072 LSB
   * - slow_hot
     - 4.344 mA
     - 78.6 mV
     - 33.3 mV
     - 0.438 V
     - -0.009 LSB
     - 0.154 LSB
   * - fast_cold
     - 3.548 mA
     - 8.1 mV
     - 7.6 mV
     - 0.534 V
     - -0.002 LSB
     - 0.032 LSB

The full scale lies 2.6 % above 63 times the reference at tt, because the
diode sits at its gate voltage of 0.42 V while the units see about 0.51 V,
and lambda is 0.31/V at this length. The trim takes that up with the rest of
the path gain.

A Monte Carlo run of 400 units of the sized geometry at tt under the kit's
mismatch library (tests/dac.test, dac-13.4) gives a sigma of 1.29 %
against the 1.32 % of the sizing. The square law's gm/I of 2/Vov is about
5 % above the kit's at this bias, so the hand figure errs on the safe side.

Layout
------

layout/tail_dac.tcl draws the cell in Magic from build/sizing.tcl, with the
MOS devices of Magic's generators. The cell is 100.6 um by 47.8 um, and
signoff's area figure is 4803 um2.

The 64 unit sources and a ring of 36 dummies form a 10 by 10 array at the
bottom of the cell. Every unit has the same orientation, with its drain along
the top of its row and its source along the bottom. Bits 2 to 5 place a
quarter of their units in each quadrant of the inner 8 by 8, mirrored about
both axes, so that every bit has its centroid at the centre of the array.
The mirror's diode, bit 0 and the two units of bit 1 take the four middle
places, with bit 1 on a diagonal. Metal3 tracks over each column carry VSS,
the drains and the gate net IREF. Metal4 trunks across the array gather each
drain net, and a Metal5 drop takes it to the source of its bit switch. The
bit switches stand in one row above the array. Their drains meet on a Metal4
and Metal5 bar that rises to the two quadrant switches, which are mirror
images of each other and together no wider than the array. The sign inverter
sits beyond MQX in its own n-well on VDDL. TAILS and TAILX leave side by side
at the top edge, each 6 um wide on Metal3 and Metal4.

The source return is a mesh, because the first layout returned VSS at one
corner and left the unit sources up to 1.3 mV apart at full scale. At 0.2 V
of overdrive that is about 1.3 % of unit current, and the bench showed it as
0.15 LSB of DNL, growing with the code. Each column's VSS track is now as
wide as the room beside it allows and joins a Metal4 bus below the drain
trunks, a strap among them on the row of the diode and a rail above them.
All three rise to a TopMetal1 plate over the array, which carries the VSS
port at the middle of the bottom edge, so that the return is symmetric about
the centre. A DC run of the extraction at full scale, made with the unit of
the previous sizing (9.16 x 0.76 um) in the same layout, put every unit
source within 0.05 mV of the diode's and the wiring from COM to TAILS at
0.38 ohm, inside the 2.0 ohm that the sizing allows. It was not repeated for
the present unit. Labels on the COM bar and on the source plate of each bit
switch make those points the COM and N0 to N5 that the dac bench reads in
the extracted netlist.

signoff passes the cell in DRC, LVS and extraction with wiring resistance
(parasitics = "rc"). LVS holds the units as one instance per bit with
m = 2^b and the dummies as one instance with m = 36, as the schematic
writes them.

Bench
-----

The dac bench is the command ``bin/dilvec bench dac``, which signoff runs on
the extracted cell at every corner and in 30 fixed-seed mismatch samples at
tt. One instance of the cell is fed from an ideal reference of one unit (the
PTAT full scale of the corner over 63) and has both outputs held at the
emitter node voltage of 0.55 V. The deck steps its inputs with ``alter``
through the 64 codes in the straight and then the crossed state, so that a
mismatch sample is one die, and ends with an AC run at mid-scale for the
output admittance at 60 GHz. Each point is an operating point, written with
every node voltage to a file of the run. The extracted wiring holds about
9000 resistors, and ngspice's KLU solver takes about 0.35 s a point where its
default solver took 1.5 s. Both solvers gave the same 128 output currents to
the six printed digits on the first extraction at tt.

dilvec reads the two code tables and prints these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - full_scale_ma, full_scale_ratio
     - current of code 63 (straight), and that over 63 times the reference
   * - dnl_lsb, inl_lsb, linearity_lsb
     - largest endpoint DNL and INL over both signs, in LSB of the end points, and the larger of the two
   * - sign_balance_pct, leak_pct
     - code 63 crossed against straight, and the largest current into the unselected output against full scale
   * - unit_error_pct
     - code 1 against one 32nd of code 32
   * - quad_drop_v, bit_drop_v
     - V(TAILS) - V(COM), and the largest V(COM) - V(N<b>), at code 63
   * - lv_max_v
     - largest voltage across two terminals of any sg13_lv device, over every code and sign
   * - model_gap_lsb
     - largest difference between the code laws of ngspice and of dilvec's model, each scaled to its own full scale
   * - output_ff, output_ms
     - capacitance and conductance into TAILS at mid-scale and 60 GHz

The figures below come from ``signoff run signoff/phase_shifter.toml`` on
the extraction, in ``bash .ci/run`` on a clean clone of commit 1c3ce00.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
     - row
   * - reference, one unit
     - 63.49 uA
     - 69.49 uA
     - 53.95 uA
     -
   * - full scale
     - 4.129 mA
     - 4.336 mA
     - 3.638 mA
     -
   * - full scale over 63 references
     - 1.032
     - 0.990
     - 1.070
     - 0.9 to 1.1
   * - DNL
     - 0.020 LSB
     - 0.021 LSB
     - 0.020 LSB
     -
   * - INL
     - 0.110 LSB
     - 0.181 LSB
     - 0.066 LSB
     -
   * - linearity (dac_linearity)
     - 0.110 LSB
     - 0.181 LSB
     - 0.066 LSB
     - at most 0.5
   * - quadrant drop at code 63
     - 25.8 mV
     - 80.5 mV
     - 10.9 mV
     - at most 0.1 V
   * - bit drop at code 63
     - 22.7 mV
     - 43.7 mV
     - 10.5 mV
     - at most 0.05 V
   * - crossed against straight at code 63
     - 0.0000 %
     - 0.0000 %
     - 0.0003 %
     - at most 0.5 %
   * - unselected output
     - 7.2e-7 %
     - 6.4e-7 %
     - 1.7e-6 %
     - at most 0.1 %
   * - largest LV terminal voltage
     - 1.20 V
     - 1.08 V
     - 1.32 V
     - at most 1.5 V
   * - model against ngspice
     - 0.038 LSB
     - 0.028 LSB
     - 0.034 LSB
     - at most 0.5 LSB
   * - output at mid-scale, 60 GHz
     - 389 fF, 95.2 mS
     - 357 fF, 32.4 mS
     - 499 fF, 161.9 mS
     -

The INL is a bow that peaks near code 31. The quadrant switch drops more as
the code grows, so the units lose drain voltage, and with lambda at 0.31/V
they lose current. dilvec's model carries the same bow, and it follows
ngspice within 0.04 LSB. The DNL stays near 0.02 LSB at every corner. The
largest LV voltage is VDDL itself, across a gate at VDDL and a grounded body
or source, as a hand count of the cell gives. The outputs are held at
0.55 V, so the unselected quadrant switch sees only that. In the core the
emitters of the unselected pair float towards the base voltage. The stress
bench of the top cell covers that case, and there too the largest LV
voltage is VDDL across the sign inverter (doc/phase_shifter.rst).

The sign inverter steers the whole current. The crossed full scale equals
the straight one to the printed digits, because MQS and MQX are mirror
images, and the unselected output carries under 2e-8 of full scale.

Mismatch
--------

In the 30 samples at tt the worst linearity is 0.278 LSB (sample 12), and
the least 0.121 LSB, against the 0.5 LSB of dac_linearity_mismatch. The
sigma of unit_error_pct over the samples is 1.42 % (row dac_unit_sigma, at
most 2 %). That figure compares one unit with the mean of the 32 units of
bit 5, so its sigma is 1.016 times that of a unit, and 30 samples leave it
uncertain by about 13 %. It agrees with the 1.32 % of the sizing and the
1.29 % of the 400-unit run. An earlier unit sized for 1.5 % (9.16 x 0.76 um)
gave 1.64 % on the schematic (``signoff sim`` with 30 samples) and 1.92 % on
the extraction (``signoff run``) in this row, too close to the budget, which
is why the unit is now sized for 1.3 %.

Output admittance
-----------------

The selected output loads the emitter node of its pair with about 389 fF at
tt, most of it the drain of the quadrant switch and its coupling to COM, and
with 95 mS through the switch into the large capacitance of COM. The design
target emitter_node_ff, which the pair characterisation and the states study
put on each tail node, is set to the 383 fF that the cell gave at tt with 81
fingers in each quadrant switch, 1.5 % below the present 82. It stood at
40 fF before the cell was drawn. ``make states-schematic`` in the CI run of 64be371
gave the same figures as in that of 07f3f9a at 40 fF, to the printed digits.
The polyphase bench at tt moved by 0.0004 dB and 0.001 deg with 330 fF in
place of 40 fF, in a separate run of ``bin/dilvec bench polyphase`` on the
extraction of 07f3f9a. Neither moves because the pairs are driven
differentially and their tail nodes carry no signal at 60 GHz. The conductance is not modelled there for the same reason.

Fault
-----

The fault dac_bit_halved (tests/faults/dac_bit_halved.patch) draws the 32
units of bit 5 at half width in the schematic writer and the layout script
alike, so LVS passes. signoff's faults check applies it to a copy, rebuilds
the views and the layout and runs the dac_linearity row. The halved MSB
carries 16 units' worth, so code 32 falls below code 31 and the DNL there is
about 25 LSB at every corner (25.0, 24.5 and 25.8 LSB at tt, slow_hot and
fast_cold), and the row fails as it must. The same patch judged on
phase_states at the top level waits for the states bench
(unbuilt:fault:dac_bit_halved_states).

Open points
-----------

- The dac bench feeds the cell from an ideal source at dilvec's PTAT
  current. The drawn reference gives 1.1 % less at tt on its extraction.
  Its mirror into the cell is one unit, so each DAC draws one unit of
  reference current.
- The full scale lies up to 7 % above 63 references at fast_cold, because
  the diode and the units sit at different drain voltages. The trim takes up
  the full scale, and the row holds it within 10 %.
- The unit's source potentials were measured on the layout of the previous
  unit size only.
- The outputs are held at 0.55 V. The stress of the unselected output at
  the voltage of a floating emitter is shown by the stress bench of the top
  cell, whose largest LV voltage stays at VDDL.
