Design review findings
======================

The plan of the phase shifter core was reviewed against the specification
before any cell was drawn. This table keeps each finding in our own words,
with the fix that the plan took and the test or run that covers it in this
repository. A finding whose test is not built yet names the row of
signoff/pending that stands for it, and that row stays until the test lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A tail_dac whose MSB device is drawn at half width gives 23 units at
       code 31. The two-point trim absorbs the lower full scale, so the RMS
       amplitude error (about 0.4 dB) and the RMS phase error (about 4.5 deg)
       both stay inside their limits and a fault judged on them is missed.
       Several states land 7 to 10 deg off instead, so phase_states drops to
       about 24.
     - high
     - The fault halves the MSB device of the shared tail_dac cell in
       schematic and layout. It is judged twice, once on dac_linearity and
       once on phase_states at the top.
     - The [[fault]] dac_bit_halved, which signoff's faults check runs on
       every landing and which the dac_linearity row catches with about
       25 LSB of DNL at every corner (doc/tail_dac.rst). The top-level entry
       is pending as unbuilt:fault:dac_bit_halved_states.
   * - R2
     - A quadrant switch sized for 0.1 V at tt drops about 0.19 V at slow_hot
       (ss, 85 C, 1.08 V gate, 4.3 mA). With a bit switch in series the unit
       source keeps only about 0.15 V, the DAC compresses by up to 17 % and
       the code law gains 1.6 LSB of INL that a linear model misses.
     - medium
     - The emitter node sits near 0.55 V. The switches are sized at slow_hot
       with a 1.08 V gate (quadrant switch 0.1 V, bit switch 0.05 V at most),
       and dilvec's DAC model includes the switch drop.
     - The dac bench on the extracted tail_dac at all three corners, with
       the rows dac_quad_drop (at most 0.1 V), dac_bit_drop (at most
       0.05 V), dac_linearity and dac_model_gap, where dilvec's DAC model
       with the switch drops follows ngspice within 0.04 LSB. The quadrant
       switch drops 80 mV at slow_hot (doc/tail_dac.rst). The
       prediction_error row is pending as phase_shifter:spec:*.
   * - R3
     - The sign inverters had no logic supply. On VCC an sg13_lv inverter sees
       1.89 V at fast_cold, above the kit's 1.5 V, and at slow_hot its PMOS
       does not turn off from a 1.08 V input.
     - medium
     - A VDDL pin at 1.2 V feeds the LV inverters inside tail_dac, so no LV
       device sees VCC across two terminals.
     - The dac bench's row dac_lv_voltage holds every LV terminal pair of
       tail_dac at or below 1.5 V over all codes and signs at every corner
       (1.32 V at fast_cold, the VDDL level). The whole core is pending as
       unbuilt:bench:stress (largest LV terminal voltage and largest HBT VCE
       over all 32 states at every corner).
   * - R4
     - At full scale gm re is about 0.55 with the kit's re of 7.1 ohm, so the
       low-frequency transconductance is only 0.65 of Ic/(2 VT). A hand check
       against Ic/(2 VT) either fails a good design or is too loose to find a
       model error.
     - medium
     - The hand value is gm/(1 + gm re), with re and rb from the kit's VBIC
       parameters at the corner, checked at mid-scale and full scale.
     - The vga bench rows vga_gm_ratio_mid and vga_gm_ratio_full at all
       three corners on the extracted netlist, and the HBT tests of dilvec
       (tests/hbt.test), where a value off by a factor of 2 must fail.
   * - R5
     - A state near the 180 deg cut can give a plain difference of about
       359 deg between prediction (179.4 deg) and ngspice (-179.6 deg), and
       fail the 3 deg prediction row for a real error of 1 deg.
     - medium
     - Every phase difference is wrapped into (-180, 180] deg before its
       magnitude is taken.
     - dilvec's tests of the wrapped difference on both sides of the cut, in
       both orders (tests/vector.test).
   * - R6
     - With 5-bit DACs one LSB moves a state next to 0 or 90 deg by about
       3.3 deg. Quantisation, polyphase dispersion after a 60 GHz trim and DAC
       compression put the worst state at 4.0 deg at slow_hot, so a model
       error of 1.7 deg breaks the 5.625 deg window of phase_states.
     - medium
     - 6-bit DACs. The trim picks, for each state, the code pair with the
       smallest angle error among those within 0.5 dB of the common radius,
       and dilvec's prediction is held within 1.5 deg on the schematic at tt.
     - Pending as phase_shifter:spec:* (phase_states at all corners),
       unbuilt:study:calibration_table and unbuilt:study:prediction.
   * - R7
     - A two-point fit with a linear code law leaves an RMS phase error near
       8 deg at 60 GHz (peak 14 deg), because small codes carry more gain than
       the law gives and the polyphase loading moves with the code.
     - high
     - dilvec searches the codes on its full network model, with each pair as
       a four-port admittance matrix against tail current composed with the
       polyphase and the load by nodal analysis. The prediction is held to
       ngspice state by state.
     - Pending as unbuilt:study:prediction and phase_shifter:spec:*
       (prediction_error).

Second review
-------------

A second reading of the plan raised one more case. It was then measured with
the plan's schematic probe, and the states study of this repository covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The phase_states budget added RMS-like items against a peak window.
       With codes chosen at 60 GHz the plan's probe showed peak errors of 4.45,
       4.71 and 4.97 deg at tt, slow_hot and fast_cold against the 5.625 deg
       window. With the whole code grid composed from characterised pairs the
       worst state fell to 4.07, 3.93 and 3.86 deg, on or next to the Q axis.
     - high
     - The budget is per state and peak. The code search runs on the whole
       signed code grid with dilvec's network model, and its prediction is
       held within 1 deg on the schematic. The 32 states are shown on the
       schematic at the three corners before any more layout, with the worst
       peak error at most 4.6 deg. The specification fixes one polyphase
       stage, so a second stage is never the fallback. Where the states do
       not hold, the levers are R, C and their ratio, the drive and the load
       of the polyphase, Nx and the emitter-node capacitance.
     - ``make states-schematic`` at the three corners (worst peak errors of
       1.89, 2.01 and 2.11 deg, prediction within 0.031 deg, figures and run
       in doc/polyphase.rst), the composed network against a direct ngspice
       run in tests/states.test, and phase_states on the extraction, pending
       as phase_shifter:spec:phase_states.
