Design review
=============

The plan of hoasmix was reviewed before any design work, and a second reading of the plan
added cases S1 to S3. The design as built (doc/architecture.rst) was reviewed again by hand
against the specification alone, which added T1 to T3. Each finding is listed with the case that fails, its severity, what was
done, and the test or run that covers it. Figures come from ``signoff sim signoff/hoasmix.toml
BENCH --corner CORNER`` on the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - Two inverters on each path give G1 = NOT LO and G2 = LO, so the window ends on an
       unstarved edge that no trim code moves.
     - high
     - Direct path is one inverter, delayed path the starved inverter and one inverter, last
       drivers invert. The window ends on the starved nMOS pull-down.
     - Row ``window_monotonic`` (``lo_window.code_step_min_ps`` at least 0.5 ps), every corner.
   * - R2
     - The window is not the starved delay. With Vhold + Vth near 0.8 VDD at ss_cold it closes,
       and at ff_hot it widens.
     - high
     - The window is measured on the transistors as the time both gates exceed the turn-on
       level of a replica switch at the settled hold common mode. The extra stage of the
       delayed path sets t50 near 26 ps at tt, so the window is 20.7 ps at code 3, the narrowest
       of the four, outside the 2 to 15 ps of the plan. The attempts are in the design notes.
     - Row ``window`` (2 to 15 ps) at every corner, and the ``gain`` row. Open in
       signoff/pending with the measured figure.
   * - R3
     - Without RF terminations the -6 dBm swing leaves no overdrive at ss_cold.
     - high
     - 50 ohm rppd terminations to vcm on each RF pin, in the bias cell.
     - Row ``compression`` at every corner. The follower range is shown by ``follower_loop``
       (DC slope from 0.10 to 0.40 V).
   * - R4
     - Charge injected at turn-off returns only through the window, so the hold common mode sits
       below vcm.
     - high
     - Half-size dummies on the hold side driven by the complementary phase. The floating hold
       nodes start from 0.25 VDD in every bench, because the operating point leaves them at an
       arbitrary level.
     - Row ``hold_common_mode`` (``conversion.hold_cm_v`` within 0.12 to 0.40 V), every corner.
   * - R5
     - At ss_cold Vtn + abs(Vtp) of minimum-length devices exceeds VDD and the self-biased stage
       does not regenerate.
     - high
     - Two AC-coupled self-biased stages. At the ss corners the 8 GHz chain still fails,
       because a fan-out-1 inverter delay is 42 ps there against a 62 ps half period.
     - Row ``low_lo_swing`` at ss_cold (at least 0.95 of VDD). Open in signoff/pending.
   * - R6
     - Two RF phases bias the -6 dBm gain with the cos(4 theta) term of the third order.
     - medium
     - Four phases, 0, 45, 90 and 135 degrees, averaged in squared magnitude.
     - ``tests/test_zero_if.py``, synthetic cubic response in both phase orders.
   * - R7
     - The model misses the window-start sample and takes its conductance from a static sweep.
     - medium
     - The model is not built yet.
     - Row ``model_agreement``, open in signoff/pending.
   * - R8
     - A 1000 ns start-up limit needs the longest run in CI.
     - medium
     - 200 ns limit and a 300 ns run.
     - Row ``startup`` at every corner. CI time is recorded in the README.
   * - R9
     - The window-start sample was called in phase.
     - low
     - Text corrected.
     - Row ``model_agreement``, open with the model.
   * - R10
     - The 0 dBm stretch row needs IF below ground at the trough.
     - low
     - Kept as a stretch row and printed.
     - Stretch row ``compression_0dbm`` at tt.
   * - S1
     - Headroom was budgeted with both gates at VDD, but within a 10 ps window neither pair of
       edges reaches VDD, so the switch sees the crossing voltage of G1 rising and G2 falling.
     - high
     - The window and the gate peak are measured against the replica turn-on level at the
       settled hold common mode, so the crossing is what the rows judge. At tt the peak of
       min(G1, G2) is 362 mV above a turn-on level of 0.74 V.
     - ``lo_window.gate_peak_mv`` and ``lo_window.window_ps`` at every corner, row ``window``.
   * - S2
     - Only the pull-down of the starved inverter is starved, so a loaded direct inverter can
       open a false window at the other LO edge.
     - high
     - The direct inverter carries no extra load, and the delayed path is longer on both edges:
       at tt G2 rises 20 ps after G1 falls.
     - Row ``second_window`` (``lo_window.second_window_ps`` at most 0.1 ps), every corner.
   * - S3
     - The RF level was set at the generator, so the balun loss hid 1 dB of the -6 dBm level.
     - high
     - The generator EMF includes the 1.02 dB balun loss, and every RF bench drives a matched
       100 ohm reference through an identical balun. Gain is referred to that reference.
     - Row ``rf_level`` (``conversion.rf_level_large_dbm`` within -6.1 to -5.9 dBm), every corner.
   * - T1
     - At ss_cold and ss_hot the 10 to 90 % edge of a fan-out-1 inverter is about 48 ps, so a
       node of fan-out 2 never reaches a rail within the 62 ps half period and no window opens.
     - high
     - Not fixed in this cut. The LO chain needs a speed budget set at the slow corner (fan-out
       near 1, fewer full-swing stages, short drawn wires). The rows stay open at ss.
     - Every row at ss_cold and ss_hot, open in signoff/pending with the reason.
   * - T2
     - The keeper between the LO phases is a latch. It cannot rule out a divide-by-two that
       keeps both phases complementary, and its dead band grows to 0.13 VDD at ss_cold.
     - medium
     - Not fixed in this cut. The ``lo_divide`` bench drops every other LO cycle for 2 ns and
       dips the supply at 8 ns. At tt the chains toggle at a quarter to a half of the LO rate
       for about 7 ns after the dip and then recover, so no divided state holds there.
     - Row ``no_divide`` (``lo_divide.windows_per_period`` from 18 to 20 ns), every corner.
   * - T3
     - The starving current sets only about 5.5 ps of the 21 ps window, so the window follows
       inverter speed over corners (about 18 to 29 ps) while the trim spans 3.1 ps.
     - medium
     - Not fixed in this cut. Narrow, long legs would lower the charge that the tail node
       shares with the starved output.
     - Rows ``window`` and ``gain`` at every corner, and the goal ``gain_spread_db``.
