Design review
=============

The plan of hoasmix was reviewed before any design work, and a second reading of the plan
added cases S1 to S3. The first cut (doc/architecture.rst of that time) was reviewed by hand
against the specification alone, which added T1 to T3. The review of the first cut added U1 to
U9, the revised LO path V1 to V5, and a hand review of the three-stage design against the
specification alone V6 to V11. The revised model plan (doc/architecture.rst, section Model)
was reviewed by hand against the specification alone, which added W1 to W11. A review of the built
design with the extracted core added X1 to X12, a review of the plan of tuned drivers and a
hold loop Y1 to Y5, and a hand review of the revised plan (interpolated window, amplitude loop)
against the specification alone Z1 to Z11. Each finding is listed with the case that fails, its severity,
what was done, and the test or run that covers it. Figures come from ``signoff sim
signoff/hoasmix.toml BENCH`` on the schematic with the extracted switch core unless a row says
otherwise.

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
     - Row ``compression`` at every corner. The follower range is shown by row
       ``follower_slope`` (DC slope from -0.05 to 0.30 V).
   * - R4
     - Charge injected at turn-off returns only through the window, so the hold common mode sits
       below vcm.
     - high
     - The gate levels are referred to the hold common mode by the servo of ``gate_bias``, so
       the offset no longer moves the window. The dummies did not move the offset and were
       removed (U7).
     - Row ``hold_common_mode`` (``conversion.hold_cm_v`` within -0.05 to 0.30 V, the follower
       input range), every corner, and ``conversion.hold_offset_mv`` printed.
   * - R5
     - At ss_cold Vtn + abs(Vtp) of minimum-length devices exceeds VDD and the self-biased stage
       does not regenerate.
     - high
     - One self-biased stage of twice the delay-stage size drives both delay-stage inputs. The
       gate buses are AC-coupled, so they never swing rail to rail, and with the LO 3 dB low the
       gates swing about a tenth of VDD at ss_cold.
     - Row ``low_lo_swing`` at ss_cold (at least 0.95 of VDD). Open in signoff/pending.
   * - R6
     - Two RF phases bias the -6 dBm gain with the cos(4 theta) term of the third order.
     - medium
     - Four phases, 0, 45, 90 and 135 degrees, averaged in squared magnitude.
     - ``tests/test_zero_if.py``, synthetic cubic response in both phase orders.
   * - R7
     - The model misses the window-start sample and takes its conductance from a static sweep.
     - medium
     - The model bench takes the kernels from a transient of the LO path, gate bias and drawn
       core with the RF driven through the bench balun at 24.105 GHz, and adds the
       middle-node share at each window start (doc/architecture.rst, section Model).
     - Row ``model_agreement`` at every corner.
   * - R8
     - A 1000 ns start-up limit needs the longest run in CI.
     - medium
     - 200 ns limit and a 250 ns run.
     - Row ``startup`` at every corner. CI time is recorded in the README.
   * - R9
     - The window-start sample was called in phase.
     - low
     - Text corrected. The model shares the middle node at the column where the window opens.
     - Row ``model_agreement``, and ``tests/test_model.py`` (sample phase against the start
       column).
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
     - Three stages from pin to gate at fan-out 1 or less (U1). The chain toggles at every
       corner.
     - Rows ``no_divide`` and ``startup_windows`` at every corner.
   * - T2
     - The keeper between the LO phases is a latch. It cannot rule out a divide-by-two that
       keeps both phases complementary, and its dead band grows to 0.13 VDD at ss_cold.
     - medium
     - The keeper is gone. Each LO phase passes one self-biased stage, which has no second
       state. The ``lo_divide`` bench still drops every other LO cycle for 2 ns and dips the
       supply at 8 ns.
     - Row ``no_divide`` (``lo_divide.windows_per_period`` from 18 to 20 ns), every corner.
   * - T3
     - The starving current sets only about 5.5 ps of the 21 ps window, so the window follows
       inverter speed over corners (about 18 to 29 ps) while the trim spans 3.1 ps.
     - medium
     - Narrow starving devices were tried and collapsed G2 at ss_hot (design notes). The trim
       spans 4.2 ps at tt with the extracted core.
     - Rows ``window`` and ``gain`` at every corner, and the goal ``gain_spread_db``.

   * - U1
     - Seven and eight inverting stages from the LO pin leave the gates at the rails at
       ss_cold and ss_hot.
     - high
     - Three stages from pin to gate, open LO pins behind a 1:2 bench balun, fan-out 1 or
       less, plain last drivers.
     - Rows ``gain``, ``window`` and ``low_lo_swing`` at ss_cold and ss_hot. The gain misses at
       ss_cold and the low-LO swing at ss_cold, both open with three attempts in the design
       notes.
   * - U2
     - With the switch source at 0.3 V no window opens at tt or ss.
     - high
     - The gate buses are AC-coupled and their levels come from a switch replica at the hold
       common mode, so the absolute source level no longer sets the window. vcm is about
       0.17 V so that the hold common mode stays above the range where the servo sink works.
     - Rows ``hold_common_mode``, ``compression`` and ``gain`` at every corner, and
       ``follower_loop`` at hold levels of -0.05 and 0.30 V.
   * - U3
     - A fixed starving current does not track the edges.
     - high
     - Not fixed. A fixed current delays most where the plain inverter is fastest, and narrow
       starving devices lost G2's swing at ss (design notes). The level terms of the replica
       widen the window where the swing is small, which partly offsets it.
     - Row ``window`` at every corner and goal ``gain_spread_db``, open in signoff/pending.
   * - U4
     - The hold common mode row passed on the bench's starting value.
     - high
     - With the LO off the AC-coupled gates rest at their bias levels, above the turn-on level,
       so every switch conducts and the hold nodes sit at vcm. The row cannot tell that case
       apart, so the benches start the hold nodes at 0.12 VDD, near their working level, and
       the LO-off case is caught by the gain and window-count rows. One LO-off run of the LO
       path deck at tt (12 ns, -30 dBm RF) gave a hold common mode 0.4 mV from vcm and no
       hold difference, because every path conducts at once.
     - Rows ``gain``, ``startup_windows`` and ``no_divide``.
   * - U5
     - The start-up row watched only the IF common mode.
     - high
     - The start-up run counts the windows per LO period over its last 16 periods.
     - Row ``startup_windows`` (0.99 to 1.01), every corner.
   * - U6
     - ``lo_window`` took its turn-on level before the hold common mode settled.
     - medium
     - ``lo_window`` and ``conversion`` run 30 ns per transient and take the hold level from 29
       to 30 ns. At 12 ns the hold common mode was still 15 mV above its settled level at tt.
     - ``lo_window.window_ps`` against ``conversion.window_ps`` at tt: 11.65 ps in both.
   * - U7
     - The hold-side dummies did not cancel the injection.
     - medium
     - Removed. Dummies on G1P and G1M, or on G2P and G2M, moved the hold common mode by under
       7 mV, because a dummy returns at one edge what it took at the other.
     - ``conversion.hold_offset_mv`` (vcm less the hold common mode) printed at every corner.
   * - U8
     - The offset was read before the hold difference settled.
     - low
     - ``offset`` runs 16 ns and averages the last 16 LO periods.
     - Row ``offset``.
   * - U9
     - The follower phase margin was taken at one input level.
     - low
     - ``follower_loop`` prints the phase margin at hold levels of -0.05 and 0.30 V, and the DC
       slope over that range.
     - Rows ``phase_margin`` and ``follower_slope`` (at least 0.9), every corner.
   * - V1
     - Through the 1:1.41 balun a three-stage path tops out at 0.23 V at ss_cold.
     - high
     - The bench balun is 1:2 and the pins are open, so they see about 0.55 V per side. The
       datasheet and the README state the ratio.
     - Row ``low_lo_swing`` at ss_cold, open in signoff/pending.
   * - V2
     - A unity-gain op-amp cannot drive its output down to the hold trough.
     - high
     - A pMOS source follower in its own n-well shifts the hold level up by about 0.48 V ahead
       of a two-stage Miller op-amp with an nMOS input pair.
     - Rows ``phase_margin``, ``follower_slope`` and ``compression`` at every corner.
   * - V3
     - A window under 8 ps at ss shuts at the -6 dBm peak.
     - high
     - Not met. The ss windows open, but the lower gate peaks only tens of mV above the turn-on
       level, so the -6 dBm swing compresses the gain there.
     - Rows ``window`` and ``compression`` at ss_cold and ss_hot, open in signoff/pending.
   * - V4
     - f must be taken against the measured gate levels.
     - medium
     - The window measurement uses each gate's own levels for its crossings and edges.
     - ``lo_window.edge_ps``, ``gate_peak_mv`` and ``von_v`` at every corner.
   * - V5
     - One set of starving legs for both edges opens a second window at ff_hot.
     - high
     - The G2 pull-down has its own fixed starving device, and the replica levels hold u near
       zero. A second window of 0.57 ps remains at ss_cold.
     - Row ``second_window`` at every corner.
   * - V6
     - The window is a fixed-current delay less a plain inverter delay, so it widens from slow
       to fast corners and the gain spread exceeds 4 dB.
     - high
     - Starving both paths from the same reference, as proposed, collapsed the gates at
       ss_cold. Not fixed.
     - Goal ``gain_spread_db``, open in signoff/pending.
   * - V7
     - A second, antiphase window opens at the slow corner, and the G1 level sits 60 to
       130 mV above the turn-on level at tt and ff because the replica sees vcm.
     - high
     - The replica source is servoed to the average of hp and hm, and G2's level is 20 mV above
       G1's instead of 120 mV. A second window of 0.57 ps remains at ss_cold.
     - Rows ``second_window`` and ``gate_bias_stability``.
   * - V8
     - With vcm at 0.05 V the hold trough at ff_cold leaves the follower input range.
     - high
     - vcm is about 0.17 V. The gate levels follow the hold common mode, so overdrive is kept.
     - Rows ``hold_common_mode`` and ``compression`` at ff_cold.
   * - V9
     - The starved inverter is at its charge limit at code 0.
     - medium
     - The starving devices are wide, so the starved node is not charge-limited, and the trim
       steps stay monotonic at tt.
     - Row ``window_monotonic`` at every corner.
   * - V10
     - The hold-side dummies cost gate swing and buy nothing.
     - low
     - Removed (U7).
     - ``conversion.gate_peak_mv`` at every corner.
   * - V11
     - The switch gates may peak above 1.32 V with the 120 mV G2 offset.
     - low
     - The offset is 20 mV. The gate stress was not measured.
     - Not covered. Listed as not run.
   * - W1
     - Two RF phases fold the baseline, the even orders and part of the third order into the
       linear kernels, and single-pin drive does not cancel even terms as differential drive
       does.
     - high
     - The kernel bench drives the pins differentially through the bench balun in four phases
       per amplitude and takes half the difference of opposite phases. Baseline periods
       before and after the steps are subtracted.
     - ``tests/test_extract.py`` (kernels, drive angle and shares recovered from a synthetic
       core), row ``model_agreement``.
   * - W2
     - The hold kernel is taken without RF, so the model can show compression where the
       transistors scale pin and hold charge alike.
     - high
     - Not fixed. The model's compression curve is labelled as the model's, and the
       compression row is judged on the transistors of the ``conversion`` bench.
     - Row ``compression`` (transistors), model curve against the two transistor points in the
       datasheet.
   * - W3
     - The model bench has no extracted run at -6 dBm.
     - high
     - None needed. The ``conversion`` bench runs the whole IP with the extracted core at
       -6 dBm in four phases at every corner.
     - Row ``compression``.
   * - W4
     - Stepping one hold node moves the gate-bias servo, which senses the average of hp and hm.
     - medium
     - The servo of the kernel bench senses a fixed source at the hold level, and the hold
       steps are differential (hp up, hm down).
     - ``model/kernel.sp``, row ``model_agreement``.
   * - W5
     - Single-pin kernels cut to their own window drop the coupling of the pins into the shared
       gate buses.
     - medium
     - Differential drive through the balun, and each hold node keeps its whole-period
       response to it.
     - Row ``model_agreement``.
   * - W6
     - The clamp level of the hold nodes is copied from another run, and the followers are not
       on the hold nodes in the kernel bench.
     - medium
     - The level is taken from the bench's own whole-IP run at the same corner, after 30 ns.
       The followers load the hold only with their gates, whose capacitance the hold AC run
       includes. Not changed further.
     - ``model.hold_drift_mv`` printed at every corner.
   * - W7
     - The whole-IP run does not check its own settling.
     - medium
     - The model bench prints the change of the hold common mode over the last 5 ns.
     - ``model.hold_drift_mv`` at every corner.
   * - W8
     - A systematic IF offset enters the two-phase gain.
     - medium
     - The model bench runs the whole IP once without RF and subtracts that IF from each phase.
       The offset is 0.06 uV at tt.
     - ``model.if_offset_mv`` at every corner.
   * - W9
     - The model's follower is linear, while the transistor follower's input range ends at
       -0.05 V.
     - medium
     - Not fixed. The hold common mode is 0.02 to 0.16 V, and the -6 dBm swing is judged on the
       transistors.
     - Rows ``compression`` and ``follower_slope``.
   * - W10
     - A quarter RF period is not a whole number of model steps.
     - low
     - None needed. The testbench computes the delayed pin voltage from the stimulus at exactly
       a quarter RF period earlier, and the extraction uses exact phases.
     - ``tests/test_model.py`` (quadrature alone gives the in-phase gain 90 degrees later).
   * - W11
     - The model's spectrum shows no harmonics.
     - low
     - Labelled as the spectrum of a model that is linear at constant envelope.
     - Datasheet text.

   * - X1
     - The window count passes a dead LO chain, because it counts G1 edges at G1's own mid
       level and never compares min(G1, G2) with the turn-on level.
     - high
     - ``measure/window.py --count`` counts a window only where min(G1, G2) stays above von for
       at least 1 ps after falling 50 mV below it, for P and M separately. The start-up and
       divide benches write von from the replica.
     - ``tests/test_window.py`` (dead, divided, one pair dead in both orders); rows
       ``startup_windows`` and ``no_divide``.
   * - X2
     - The 25 MHz IF record is read while the circuit still settles.
     - medium
     - Not changed here. The hold loop now holds the hold common mode, and the record start is
       left to the model and IF work that follows.
     - Row ``main_function``.
   * - X3
     - Start-up begins with the hold nodes near their final level.
     - medium
     - The start-up bench runs twice, from hold nodes at 0 V and at vdd, and reports the later
       settling.
     - Rows ``startup`` and ``startup_windows`` at every corner.
   * - X4
     - The gate buses carry no estimated wire between the schematic gate bias and the core.
     - medium
     - 5 fF on every d, b, o and gate bus node and 10 fF on hp and hm in the top level and the
       model's kernel deck.
     - Rows ``gain`` and ``window`` at every corner.
   * - X5
     - The LO pins sit at 0 V and swing to -0.55 V, so a pad junction would clip them.
     - low
     - Each pin is biased at vdd/2 by two 39 kohm rhigh, so it swings between about 0.005 V and vdd.
       The LO still sees about 20 kohm.
     - Datasheet pin table; row ``low_lo_swing`` and ``lo_window`` at ss_hot.
   * - X6
     - The windows return the injected charge as DC, so the hold sits below vcm and each pair
       is asymmetric.
     - high
     - ``hold_loop``: matched pMOS sources into hp and hm with weak matched bleeds, under a
       loop against vcm.
     - Rows ``gain``, ``offset``, ``hold_common_mode`` and ``hold_loop_stability``.
   * - X7
     - The inverter last drivers have less than unity gain at 8 GHz at ss.
     - high
     - Tuned cascode pairs with 5 nH coils of Q 8, their tail current set by an amplitude loop.
     - Rows ``gain``, ``gain_spread_db`` and ``compression`` at every corner.
   * - X8
     - Gates larger than the supply can leave the device rating.
     - high
     - The amplitude loop holds the deepest gate trough at level1 less about 0.33 V. Settled,
       the largest device voltage is 1.33 V at ff_cold, but the loop starts with the tails at
       full current and the cascodes see 1.67 V before it settles; tt exceeds 1.32 V then
       too. Settled at 1.32 V and -40 C with typical or slow transistors the gates exceed it.
       Open.
     - Row ``device_stress`` at every corner.
   * - X9
     - The window trim barely moves the window with tuned drivers.
     - medium
     - The window is set by interpolation and the trim acts on the G2 inverter's starving
       current, which sets the weight of its output in the sum.
     - Rows ``window_monotonic`` and ``trim_window``.
   * - X10
     - The model's hold kernel is taken without RF.
     - high
     - Not changed here. The hold pole is now printed by the model bench.
     - Row ``model_agreement``.
   * - X11
     - The noise estimate leaves the gate-bus noise out.
     - medium
     - Not changed here.
     - Stretch row ``noise_figure``.
   * - X12
     - The README lost its results table.
     - low
     - The README opens with the block diagram and a results table with a column per corner.
     - README.
   * - Y1
     - With sinusoidal gates the window peak is about A w Wc / 2, too little against the
       -6 dBm crest.
     - high
     - Gate mean at the turn-on level (replica at six switch units, buses from level2), gate
       amplitude held by the amplitude loop, and the window widened by interpolation.
     - Row ``window_peak`` (``conversion.gate_peak_mv`` at least 160 mV) and ``compression``.
   * - Y2
     - A window from a fixed starving current less an inverter delay does not track.
     - high
     - Both delay-stage inverters are starved from one mirror, but the window comes from
       capacitive interpolation, because at 8 GHz both inverters act as integrators with about
       90 degrees of lag (design notes). Second windows are not counted in the -6 dBm runs.
     - Rows ``window``, ``window_monotonic`` and ``second_window``.
   * - Y3
     - The hold loop can only source current.
     - medium
     - Matched weak-inversion bleeds of about 1 uA keep the sources conducting when the windows
       need no current.
     - Row ``hold_loop_stability`` at 0 and 30 uA of need; ``hold_common_mode``.
   * - Y4
     - Shorter runs alone cannot bring CI to its time budget.
     - medium
     - Not changed here.
     - CI wall time in the README.
   * - Y5
     - The hold pole is never seen by the zero-IF rows.
     - medium
     - The model bench prints the average window conductance and the hold pole.
     - Row ``hold_pole`` (``model.hold_pole_mhz`` at least 160 MHz).
   * - Z1
     - The interpolated G2 input may be too small to switch the pair fully.
     - high
     - The amplitude loop raises the tail current where the drive is weak, and the loop
       regulates the largest of the four gate amplitudes.
     - Gate amplitudes in the conversion runs; row ``device_stress``.
   * - Z2
     - A saturated nMOS sink on a hold node has no headroom at the -6 dBm trough.
     - high
     - The bleeds are about 1 uA in weak inversion.
     - Row ``compression`` at ss_cold and ss_hot.
   * - Z3
     - A slow hold loop does not settle within a 30 ns run.
     - high
     - Each zero-IF bench steps the RF phase inside one run after 90 ns of settling, and rows
       hold each read within 0.05 dB of the read 15 ns earlier. The 30 ns runs read ff_cold
       2.5 dB low.
     - Rows ``gain_settling``, ``large_settling``, ``model_settling``, ``ifrun_settling`` and
       ``power_settling``.
   * - Z4
     - The hold-loop bench brackets the wrong conductance.
     - medium
     - The bench now includes 40 uS, the low end of the 35 to 63 uS that the model bench
       prints. The margin there is 12.6 degrees at ff_cold, so the row is open.
     - Row ``hold_loop_stability``.
   * - Z5
     - A hold pole of 160 MHz may be out of reach.
     - medium
     - Printed at every corner and judged by a project row.
     - Row ``hold_pole``.
   * - Z6
     - The window target and the peak budget disagree.
     - medium
     - The window was widened to 16.4 ps at tt by 20 fF of interpolation. The peak is 179 mV at
       tt but 152, 124 and 137 mV at ss_cold, ss_hot and ff_hot, the slow corners being where
       the amplitude loop runs out of range.
     - Row ``window_peak``.
   * - Z7
     - A second-window count against the fixed turn-on level cannot see the RF trough.
     - medium
     - Not fixed. The count stays against the level without RF.
     - Row ``compression`` at every corner.
   * - Z8
     - The cascode drain-source margin is small.
     - medium
     - The coupling capacitor is 60 fF, so the drains swing about 1.25 times the gates, and
       the amplitude loop bounds both once settled (see X8 for the start-up overshoot).
     - Row ``device_stress``.
   * - Z9
     - Tank tuning and G1/G2 matching are not budgeted.
     - medium
     - The tank capacitor is 40 fF with 10 fF of coil self-capacitance, and the G1 and G2
       drivers are drawn as mirrored copies with equal extracted loads.
     - Extraction of signoff/core.toml; row ``window``.
   * - Z10
     - The gate_bias servo needs a stability bench.
     - medium
     - It has one since the third revision.
     - Row ``gate_bias_stability``.
   * - Z11
     - The driver stack is tight at 1.08 V and 125 C.
     - low
     - The pair input level was raised by a 16 um rppd, and the amplitude loop adds tail
       current where the swing falls short.
     - Gain at ss_hot.
