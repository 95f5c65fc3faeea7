Current reference and base bias
===============================

The current_reference cell makes the reference current of both tail DACs.
It is a PTAT cell: Q1, one npn13G2 with Nx = 1, and Q2, eight such devices
in parallel, share the base node VB, and the VBE difference of the two
sits across the rppd XR in the emitter of Q2. A mirror of sg13_hv_pmos
forces equal currents into both branches, so the branch current is
VT ln(8)/R, about 64 uA at tt. Two more devices of the mirror source one
unit each into the diodes of the two DACs (IREF_I and IREF_Q), and Q3, a
copy of Q1, sinks one unit from the base bias cell (IREF_B). A PTAT tail
current keeps gm = Ic/VT, and so the gain of the vga, nearly flat over
temperature.

The base_bias cell makes BIAS, the common mode of the polyphase and the
bases of the vga. Its own sg13_hv_pmos mirror takes the unit that Q3 sinks
and feeds four units down through the rppd RB into a VBE multiplier (QM
with R1 from collector to base and R2 from base to ground). BIAS is then
(1 + R1/R2) VBE + 4 I RB. The VBE of the multiplier follows the VBE of the
vga pairs, and the PTAT drop across RB cancels the temperature slope that
the multiplier's extra R1/R2 VBE leaves, so the emitters of the pairs stay
near 0.55 V at every corner. A cap_cmim of 0.9 pF decouples BIAS, about
3 ohm at 60 GHz.

Every MOS of both cells is a thick-oxide device. An output of one
sg13_lv_pmos would see 1.51 V between VCC and a DAC diode at fast_cold
(finding T3 of the design review), and the start-up devices swing between
VSS and VCC. Neither cell holds an sg13_lv device. At the operating point
of the bench at fast_cold on the schematic netlists, MI and MQ see 1.51 V
from source to drain, and the largest VCE of an npn13G2 in either cell is
that of QM, 1.32 V, below the model's vce_max of 1.6 V.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - function
   * - current_reference
     - IREF_I, IREF_Q
     - out
     - one unit each, sourced from VCC into the diode of a tail_dac
   * - current_reference
     - IREF_B
     - inout
     - one unit, sunk by Q3 from the base bias
   * - base_bias
     - IREF_B
     - inout
     - the unit that the reference sinks, through the diode of the bias mirror
   * - base_bias
     - BIAS
     - out
     - bias of the polyphase and the bases, about 1.42 V
   * - both
     - VCC, VSS
     - supply
     - 1.8 V analog supply, ground and substrate

Start-up
--------

The PTAT loop also holds with no current at all. A weak pull-up (MPU, an
sg13_hv_pmos of 0.5/10 um with its gate on VSS) raises the node X while VB
is low, and X turns on the kick device MK, which pulls the mirror's gate
C2 down and feeds VB. Once VB reaches a VBE, the sense device MSN pulls X
to ground and MK turns off. In operation the start-up draws only the
current of MPU, about 1 uA at tt.

Sizing
------

``bin/dilvec size`` sizes both cells after the polyphase and before the DAC
(lib/dilvec/reference.tcl), and writes the keys ref.* and bias.* into
build/sizing.tcl.

- The branch current is one DAC unit at tt, full scale over 63. dilvec
  takes VBE of Q1 at that current and of one Q2 device at an eighth of it
  from the kit's VBIC card (emitter resistance, high injection and
  self-heating included, both at zero base-collector voltage), and R is
  their difference over the current. The rppd length for that R follows
  from the kit's rppd model with its contacts.
- At every corner dilvec solves the same balance, VBE(I) - VBE(I/8) = I R,
  with the corner's rppd section, hbt section and temperature. These
  currents scaled to 4 mA at tt are the DAC full scales that the dac bench
  and the DAC's switch sizing use, so there is one PTAT law in dilvec.
- The base currents are neglected, and so is the Early effect of the two
  branches.
- For the base bias, R2 carries a divider current of 50 uA at tt. For each
  ratio k = R1/R2, RB follows from the emitter at 0.55 V at tt, and k is
  chosen so that the emitter sits equally high at slow_hot and fast_cold.
  The emitter is taken one VBE of a vga device (Nx 2) below BIAS, at half
  the corner's full scale.

The hand value of the PTAT current is VT ln(8)/R. The model lies 5.4 %
above it at tt, because the emitter resistance of Q1 adds to the VBE
difference at the full branch current while each Q2 device carries an
eighth.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - Q1, Q2, Q3, QM
     - npn13G2, Nx = 1, Q2 as 8 devices
     - VT ln 8 = 53.8 mV at tt
   * - XR
     - rppd 2.0 x 6.64 um, 893 ohm
     - one unit at tt
   * - reference mirror (M1, M2, MI, MQ)
     - sg13_hv_pmos 48/2 um, 4 fingers
     - VSG near 1.1 V, so Q2's collector keeps 0.57 V at slow_hot
   * - start-up MPU, MSN, MK
     - sg13_hv_pmos 0.5/10 um, sg13_hv_nmos 2/1 and 1/1 um
     - weak pull-up, sense on VB, kick into C2
   * - bias mirror (MD, MO1 to MO4)
     - sg13_hv_pmos 80/1 um, 8 fingers
     - low overdrive, because at slow_hot only about 0.3 V lie between VCC and BIAS
   * - RB
     - rppd 2.0 x 5.13 um, 698 ohm
     - emitter at 0.55 V at tt
   * - R1, R2
     - rppd 0.5 x 16.86 um and 0.5 x 31.675 um, k = 0.536
     - equal emitters at slow_hot and fast_cold
   * - CD
     - cap_cmim 24.44 x 24.44 um, 900 fF
     - decoupling of BIAS

dilvec's figures at the three corners (``bin/dilvec size``, build/sizing_report.txt):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
   * - R
     - 893.1 ohm
     - 987.5 ohm
     - 802.1 ohm
   * - branch current, model
     - 63.48 uA
     - 69.48 uA
     - 53.94 uA
   * - branch current, VT ln(8)/R
     - 60.23 uA
     - 64.99 uA
     - 52.09 uA
   * - DAC full scale
     - 4.000 mA
     - 4.378 mA
     - 3.399 mA
   * - BIAS
     - 1.424 V
     - 1.405 V
     - 1.457 V
   * - emitter of a vga device at half full scale
     - 0.550 V
     - 0.552 V
     - 0.552 V

Layout
------

Both cells are drawn by Magic scripts, layout/current_reference.tcl and
layout/base_bias.tcl, from build/sizing.tcl. The npn13G2 devices come from
the kit's PCell, each cell into a GDS of its own name, so that the layout
scripts can run in parallel. Each cell has a substrate ring on VSS.

- current_reference (55.2 x 40.0 um). Q1 sits in the centre of a 3 by 3
  array with the eight Q2 devices around it, and Q3 beside the array. The
  Q2 emitters join on one ring of Metal3, so each reaches E2 through the
  same via stack. The four mirror devices stand side by side in one n-well
  under a VCC rail, and MI and MQ run to IREF_I and IREF_Q at the top edge
  on routes of equal length (15.8 um).
- base_bias (63.5 x 45.3 um). The five mirror devices stand in one row with
  MD in the middle. RB, R1, R2 and QM lie below the row, and the capacitor
  sits beside them with BIAS on a short TopMetal1 feed to its top plate.
  BIAS leaves at the bottom edge, away from VCC at the top.

Both pass drc, lvs and pex in ``bash .ci/run`` on a clean clone of commit
1c3ce00, with wiring resistance extracted (parasitics = "rc"). signoff gives
areas of 2211 and 2852 um2. Magic extracts no resistance in the wires to an
npn13G2.

Bench
-----

The reference bench is the command ``bin/dilvec bench reference``, which
signoff runs on the extraction of both cells at every corner. It holds the
two cells as in the core. IREF_I and IREF_Q feed diodes of sg13_lv_nmos of
the DAC unit's size, and BIAS drives one vga device (npn13G2, Nx 2) whose
tail is a mirror of the I diode with 32 units, as a DAC's output at code 32
would be. The device's collector has its own supply, so that the supply
current of the cells is read apart from it.

- The first deck solves the operating point at the corner's supply and
  sweeps VCC from 1.71 to 1.89 V.
- The second deck ramps VCC up from zero in 1 ms and in 1 us, and reads
  IREF_I 0.2 ms and 2 us after each ramp against the operating point of
  the same deck. It leaves the vga device out, and it runs every npn13G2
  with selft = 0. With self-heating the kit's model lost the time step at
  the moment the core turned on during the slow ramp at fast_cold (and at
  slow_hot with the vga device in). Each of the steps and options that
  were tried failed at the same supply voltage (largest steps down to
  10 ns, gear integration, looser tolerances, a larger gmin, rshunt, and
  KLU on and off). The same advice is given in the kit's GitHub issue
  "Transient simulation converges on one computer but not on another". The thermal
  time constant of a few nanoseconds has no part in a ramp of a
  microsecond or more, and the operating point is still taken with
  self-heating in the first deck.
- The turn-on of the core is regenerative, and the solver needs a bounded
  step there (50 ns for the slow ramp, 0.5 ns for the fast one).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - row and limit
   * - iref_i_ua, iref_q_ua, iref_b_ua
     - the three unit currents at the operating point
     -
   * - current_ratio
     - IREF_I over dilvec's current at the corner
     - reference_current, 0.95 to 1.05
   * - hand_ratio
     - IREF_I over VT ln(8)/R, R at the corner
     -
   * - supply_ua
     - current from VCC of both cells, the three units included
     - reference_power, at most 700 uA
   * - supply_change_pct
     - spread of IREF_I over 1.71 to 1.89 V, against its value at the corner's VCC
     - reference_supply, at most 1 %
   * - startup_slow_ratio, startup_fast_ratio
     - IREF_I after each ramp over the operating point
     - reference_startup_slow and reference_startup_fast, 0.99 to 1.01
   * - bias_v, bias_gap_mv
     - BIAS, and its distance from dilvec's
     - base_bias_model_gap, at most 30 mV
   * - bias_change_mv
     - spread of BIAS over 1.71 to 1.89 V
     - base_bias_supply, at most 20 mV
   * - emitter_v
     - emitter of the vga device
     - base_bias_emitter, 0.45 to 0.65 V

The power row holds at every corner, so also at tt, where the plan budgets
0.7 mA. The emitter window keeps the 0.45 V that the DAC needs at slow_hot
(0.1 V for the quadrant switch, 0.05 V for a bit switch and 0.3 V for the
unit) and a VCE of the vga below 1.45 V at fast_cold.

The figures below come from ``signoff run signoff/phase_shifter.toml`` on
the extraction, in ``bash .ci/run`` on a clean clone of commit 1c3ce00.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
   * - IREF_I
     - 62.77 uA
     - 68.29 uA
     - 53.53 uA
   * - current_ratio
     - 0.989
     - 0.983
     - 0.992
   * - hand_ratio
     - 1.042
     - 1.051
     - 1.028
   * - supply current
     - 562.8 uA
     - 607.6 uA
     - 482.6 uA
   * - change over 1.71 to 1.89 V
     - 0.21 %
     - 0.21 %
     - 0.21 %
   * - BIAS
     - 1.428 V
     - 1.398 V
     - 1.461 V
   * - BIAS against dilvec
     - 4.7 mV
     - 7.0 mV
     - 3.9 mV
   * - BIAS over 1.71 to 1.89 V
     - 4.2 mV
     - 5.1 mV
     - 3.3 mV
   * - emitter
     - 0.552 V
     - 0.546 V
     - 0.555 V
   * - start-up, 1 ms and 1 us
     - 1.000, 1.000
     - 1.000, 1.000
     - 1.000, 1.000

The extracted reference gives 1.1 % less than the schematic at tt (62.77
against 63.34 uA on the schematic netlist), because the wiring of E2 and
of the ground return adds to R. The DAC full scale at tt is then 3.95 mA.

Power worst case
----------------

The plan names 85 C, bcs rppd and 1.89 V as the crossing with the most DC
power. It was run once outside CI, with the first deck of the bench at tt
and a header of that crossing (cornerRES res_bcs, cornerCAP cap_bcs,
cornerHBT hbt_bcs, temperature 85 C, vdd 1.89 V), on the extraction that
the CI run of commit 1c3ce00 made.

.. list-table::
   :header-rows: 1

   * - MOS corner
     - IREF_I
     - against tt
     - supply current of both cells
   * - ss
     - 82.57 uA
     - 1.315
     - 743.3 uA
   * - ff
     - 82.73 uA
     - 1.318
     - 746.8 uA

The current grows 1.32 times from tt, as the plan's budget expects (1.18
for the temperature and 1.11 for the rppd). Each DAC then carries 5.2 mA
at full scale, and the reference and bias draw 0.75 mA, which is over
the 0.7 mA of the tt budget at this crossing only. That budget is set at
tt.

Open points
-----------

- No mismatch sample is run on either cell. The mirror of the reference
  sets the ratio of the two DAC full scales, which the two-point trim takes
  up per part.
- The base current of the vga loads BIAS through the polyphase. The bench
  loads it with one device at code 32. The output resistance of BIAS is
  near RB, about 0.7 kohm, so 10 uA of base current would move it by
  7 mV.
- The base bias is balanced on dilvec's VBE model, and the bench holds BIAS
  within 7 mV of it at every corner.
