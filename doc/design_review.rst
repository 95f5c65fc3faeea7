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
       (1.32 V at fast_cold, the VDDL level). The stress bench holds every
       LV terminal pair of the extracted top cell at or below 1.5 V and every
       VCE at or below 1.6 V over the end codes of both DACs at every corner
       (rows stress_lv_voltage and stress_vce, doc/phase_shifter.rst).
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
       1.90, 2.04 and 1.99 deg in its run on the tree of the change that drew
       the top cell, the same as the run of doc/polyphase.rst), the composed
       network against a direct ngspice run in tests/states.test, and phase_states on the extraction, pending
       as phase_shifter:spec:phase_states.

Third review
------------

The plan of the top cell and its states bench was read by one fresh reviewer
against the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - One operating point of an extracted tail_dac costs about 0.35 s, so
       the top with two DACs costs about 0.7 s. A states bench with an
       operating point and an AC sweep for each of 34 states would take 100
       to 120 s a run against its 40 s, and CI would reach its 60 minutes.
     - high
     - The bench is timed on the real extraction first, and built for one DC
       solve per state with KLU and a warm start. It prints its own time. The
       CI table is rebuilt from measured times, with no row, corner or sample
       cut.
     - The time of one operating point and one AC sweep on the extracted top
       is measured here (doc/phase_shifter.rst). The states bench and its
       printed time are pending as phase_shifter:spec:* and
       unbuilt:study:prediction.
   * - T2
     - signoff extracts the top flat, so the polyphase is no subcircuit there.
       A reader of the polyphase in the top would find nothing, and one
       widened to every R and C would meet about 20,000 nodes.
     - medium
     - dilvec reads the polyphase from the polyphase cell's own extraction
       (the bench names both cells), and the two-point fit takes up the
       top-level routes.
     - Pending with the states bench (phase_shifter:spec:prediction_error),
       with a test that a flat netlist without a polyphase subcircuit fails.
   * - T3
     - A reference output of one sg13_lv_pmos sourcing from 1.89 V into a DAC
       diode at 0.379 V sees 1.511 V from source to drain at fast_cold.
     - medium
     - The reference's outputs are sg13_hv_pmos.
     - current_reference holds no sg13_lv device (doc/current_reference.rst),
       and the stress bench holds every sg13_lv device of the extracted top
       at or below 1.5 V at every corner (row stress_lv_voltage).
   * - T4
     - At tt no state uses the calibration pairs, so a prediction error over
       30 states drops two unpinned states from a figure printed under the
       specification's name.
     - low
     - The prediction error is taken over all 32 states on the absolute
       phase at 60 GHz.
     - Pending with the states bench, with a dilvec test whose largest error
       sits on the state nearest a calibration pair, in both orders.

Review of the top-cell layout
-----------------------------

Three changes to the plan came with the top cell. The row of the vga is I
straight, I crossed, Q crossed, Q straight, so that its Q half mirrors its I
half with QP in the place of IP and the polyphase reaches both halves over
mirror-image routes. The DACs stand beside the polyphase rather than under
the pairs, because each is twice as wide as the vga. The control pins sit on
the left edge, and the lines of XDACQ reach them in a channel along the bottom
edge that the RF inputs cross. One fresh reviewer read these changes against
the specification and the plan, with three small ngspice runs of stand-in
circuits. The findings and what covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - Magic puts no resistance in a wire that touches an npn13G2, so the
       emitter, base and collector leads of the vga carry none in the
       extraction. In the reviewer's run of a twin pair, 3 ohm in each emitter
       lead lowered the code 63 gain by 8.7 % and turned it by 0.71 deg, but
       the code 1 gain by 0.5 % only, a change of the code law that the fit at
       code 63 cannot remove.
     - high
     - The emitter leads are drawn with large Via2 arrays and estimated by
       hand at 0.7 ohm each, PCell wiring included (doc/vga.rst).
     - A second simulation of the vga bench on the extraction with 0.7 ohm in
       series with each emitter, at the three corners: vga_gm_ratio_full
       0.836, 0.832 and 0.836, against 0.854, 0.847 and 0.859 without. Not
       done: an extraction that sees the leads, and a states run with them.
       The leads stay out of every simulated figure.
   * - U2
     - vga_balance_gain is read at 60 GHz only, while LOADN carries wiring
       that LOADP lacks, so the balance may move over the band.
     - medium
     - None to the layout.
     - The vga bench deck of the sign-off's extraction with the balance of
       each pair alone taken over the 15 points of the band: worst 0.32 dB
       (slow_hot) and 1.72 deg (tt), against 0.30 dB and 1.37 deg at 60 GHz.
       The row still reads 60 GHz only.
   * - U3
     - The mend of the LOADN spine was judged with Magic's typical via
       resistance. The kit's high variant (20 ohm a cut instead of 9) could
       use up the 0.19 dB margin of the balance row.
     - medium
     - None yet. Solved on the extracted wiring, LOADN reaches CON through
       2.11 ohm and LOADP reaches COP through 0.15 ohm, and the load leads are
       8.4 and 8.2 ohm. A spine with Metal3 under it and a wide stack below
       CON gave 0.28 dB, but moved the peak of the gain at slow_hot to
       57.3 GHz, so it was not taken.
     - Open. No extraction with the high variant was run.
   * - U4
     - With the row reordered, a route that meets a base bus near the centre
       reaches the crossed pair through about 12 um less Metal4 bus than the
       straight pair, about 1.1 ohm of base resistance. In the reviewer's twin
       run that turns crossed against straight by 0.44 deg, and the trim
       measures the straight pairs only.
     - medium
     - Each route meets its bus midway between the bases of the straight pair
       and its crossed twin. IP and QP reach their taps over IN and QN on
       TopMetal2.
     - By construction in layout/phase_shifter.tcl, which takes the taps from
       the same device geometry as layout/vga.tcl. The extraction cannot show
       it (U1).
   * - U5
     - The 1 ohm of a tail route may leave out its via stacks, and the drop is
       not in dilvec's DAC model.
     - low
     - Each tail route is 6 um wide on Metal3, Metal4 and Metal5, with
       144 to 312 cuts at each end.
     - Hand values of 0.52 ohm (TAILS) and 0.47 ohm (TAILX) with the via
       arrays, at most 0.61 ohm if the whole current crossed every array
       (doc/phase_shifter.rst). At 4.4 mA that is under 3 mV of headroom.
   * - U6
     - The tank's centre lies at 58.0 GHz at slow_hot, below the band's
       geometric centre, which costs S21 at 64 GHz.
     - low
     - None. The centre is 59.7, 58.0 and 61.5 GHz at tt, slow_hot and
       fast_cold.
     - vga_center at the three corners; s21_min of the states bench, pending
       as phase_shifter:spec:*.
   * - U7
     - The plan still names the old row order, DACs under the pairs and a
       control edge away from the RF pins.
     - low
     - The changes are recorded here, in doc/vga.rst and in
       doc/phase_shifter.rst. The plan itself is not ours to edit.
     - This table.
   * - U8
     - The RF inputs cross the control channel, and both must do so alike.
     - low
     - RFP and RFN cross it on TopMetal1 as mirror images, 10 um each, and
       the VSS bus crosses over both alike.
     - By construction: the script draws every route of the RF path once and
       mirrors it, and stops when a Q-side port is not the mirror image of its
       I-side twin.
   * - U9
     - Equal IREF lengths serve little for a DC current into a diode, and
       IREF_I runs about 280 um along the control lines.
     - low
     - Kept, as the issue of the top cell asks for equal lengths. The control
       lines are static in operation.
     - LVS of the top cell.
