Design notes
============

Each note records a design failure, its cause and the fix, or the attempts made where no fix
was found. Where a note names a bench, the figure comes from ``signoff sim
signoff/hoasmix.toml BENCH`` at the corner named. Figures marked "LO path deck" come from a
stand-alone ngspice deck of the cells of ``build/`` with the bench balun and fixture, a 12 or
16 ns transient at the trim code named, which is not kept in the project. All figures are from the
schematic unless a note says that the extracted core was used.

First cut
---------

The first transistor cut had seven inverting stages from the LO pin to G1 and eight to G2,
50 ohm LO terminations, a keeper between the LO phases and vcm at a quarter of VDD. It
converted at tt (-8.59 dB) but the LO chain did not toggle at ss_cold and ss_hot, and the
window was 20.7 ps at tt because the extra stage of the delayed path set t50 near 26 ps. Four
attempts at that window (a fixed load, a pass gate, an opposite-phase starved pull-up and a
halved direct inverter) are kept in the history of this file. The cut was replaced by the
three-stage path below.

Three-stage LO path
-------------------

The path now has one self-biased buffer, one inverter of the delay stage and the last driver
between each LO pin and each gate, with open LO pins behind a 1:2 bench balun. The gate buses
are AC-coupled and biased from a replica of the switch. The keeper and the divide-by-two it was
added for are gone, because a single self-biased stage has no second state.

Starved stage that does not starve
----------------------------------

With the starving devices sized as the probe of the plan (a 4.4/0.26 um pMOS diode at 50 uA
mirrored into 17.6 to 35 um) the starved inverter was as fast as the plain one at every
corner. The edge-by-edge delays in the LO path deck at code 2 were 27.1 and 25.3 ps at tt and
34.8 and 34.7 ps at ss_cold. The wide starving devices leave a large capacitance on the starved node,
which supplies the first part of each edge. Narrow starving devices (a quarter and an eighth of
the width) did starve, but G2 then swung only 0.51 to 0.62 V at ss_hot and the window reached
25 to 27 ps at ff_cold, because a fixed current delays most where the plain inverter is
fastest. The stage is kept with the wide devices, and the trim still moves the window by 1.2 to
1.5 ps a code at tt (``lo_window`` at tt, extracted core).

Window edges of opposite device types
-------------------------------------

G1 rises through a pMOS, nMOS, pMOS chain and G2 falls through an nMOS, pMOS, nMOS chain,
because the two paths start from opposite LO phases with equal stage counts. The delay of G2
falling after G1 rising is therefore the n against p imbalance of about one stage plus the
starving, and it varies with corner. In the LO path deck at code 1 it was 11.1 ps at tt,
9.8 ps at ss_cold, 4.4 ps at ss_hot and 14.9 ps at ff_cold. This spread is the main reason the
window cannot be held within 8 to 15 ps at both slow corners and ff_cold.

Hold common mode below vcm
--------------------------

The hold nodes sit below vcm by 3 mV at ss_hot to 96 mV at ff_cold with vcm at 0.05 V
(LO path deck), and by up to 160 mV with vcm at 0.17 V (``conversion`` at ff_hot). When G2
turns off while G1 conducts, and when G1 turns off with G2 already off, part of the channel charge goes
to the hold node, and the windows return it only by pulling the hold below the RF level.
Hold-side dummies driven by G1P and G1M, or by G2P and G2M, moved the hold common mode by less
than 7 mV, because a dummy gives back at one edge what it took at the other. The dummies were
removed. A replica at vcm then sets the gate levels 60 to 130 mV above the real turn-on level
at tt and ff, which widened those windows and opened second windows. The fix is the servo of
``gate_bias``: a pMOS pair compares the replica source with the average of hp and hm and drives
an nMOS sink, so the replica reads the turn-on level at the hold common mode. vcm was raised
to about 0.17 V so that the hold common mode stays above 0.01 V, where the sink can still
work.

Gate bias servo stability
-------------------------

The first servo had a phase margin of 24 to 26 degrees, because the replica source node had no
DC conductance other than the output resistance of the sink, so the loop had two
high-impedance nodes. An 8 kohm resistor from the replica source to ground fixes the second
pole, a wider nMOS mirror keeps the pMOS pair out of triode at a hold level of 0.03 V, and a
capacitor at the sink gate sets the dominant pole. With 1.2 pF the crossed corner of slow
transistors at 1.32 V and -40 C gave 49.3 degrees, so the capacitor is 1.5 pF and the row
``gate_bias_stability`` now runs every corner at both supply ends and both temperature ends.
It gives 53.1 degrees at the worst of those 40 cases, at hold levels of 0.03 and 0.2 V.

Gain at the slow corners
------------------------

The gain row still misses at ss_cold. At the slow corners the gates swing only 0.3 to 0.5 V
peak to peak, so within a window of about 10 ps the lower gate peaks only 20 to 60 mV above
the turn-on level. The switches then conduct about 1 fF of charge-transfer integral per
window, which is comparable to the change of their injected charge with the hold level. The
hold node then follows the RF only in part, and the -6 dBm swing moves the turn-on level by
more than the peak. For attempt 3 a 24 ns run gave the same or lower gain than 12 ns. The
three recorded attempts, each a whole ``conversion`` run at five corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1. Replica diode at vcm, G2 level 120 mV above G1, code 3, CH 0.3 pF
     - -6.02 dB
     - -16.6 dB
     - -21.5 dB
     - -6.71 dB
     - -7.43 dB
   * - 2. Hold-referenced servo, G2 level 50 mV above G1, no dummies, vcm 0.17 V, code 1
     - -5.24 dB
     - -17.1 dB
     - -15.4 dB
     - -7.62 dB
     - -5.44 dB
   * - 3. As 2 with CH 0.1 pF
     - -3.60 dB
     - -13.4 dB
     - -11.1 dB
     - -7.28 dB
     - -4.26 dB

Further runs did not do better at ss_cold: G2's level 100 mV above G1's gave -16.1 dB, 100 fF
coupling capacitors -14.8 dB, and the replica of attempt 1 with its level 40 mV above G1 left
ss_hot closed in ``lo_window``. Starving both paths of the delay stage at 600 and 300 uA, as a
review proposed, collapsed the gates to 0.59 to 0.69 V at ss_cold.

Design 3 is kept, with G2's level 20 mV above G1's (a 50 mV offset opened second windows of 4
to 5 ps at ss with the extracted core) and trim code 3, which ``make trim`` chose at tt with
the extracted core. The runs of attempts 1 to 3 used the schematic core with 5 fF of estimated
wire on each gate bus, and they read the gain at 12 ns with the hold nodes started at 0 V,
before the slow corners had settled. The kept design starts the hold nodes at 0.12 VDD. Its
sign-off run with the extracted core gave -5.72, -14.2, -18.1, -7.40 and -6.57 dB at tt,
ss_cold, ss_hot, ff_cold and ff_hot at 12 ns. The kept design was still settling then (see
"Zero-IF benches at 12 ns" below). At 30 ns (``signoff sim signoff/hoasmix.toml conversion``
at every corner) it gives -4.75, -11.1, -14.9, -7.89 and -6.18 dB, so the gain row now misses
at ss_hot only. The compression row misses at ss_cold and ss_hot for the same reason (-3.65
and -3.41 dB at 30 ns). Only more gate swing at the slow corners, which three stages
at 8 GHz do not give here, would close both rows. At ss the G2 bus swings about half as much
as the G1 bus, because the starved inverter loses swing, so a stronger delayed path is where
the next attempt should start.

Zero-IF benches at 12 ns
------------------------

The conversion, lo_window and compress0 benches ran 12 ns per transient. The model bench showed
that the whole IP was still settling then: the hold common mode at tt fell from 0.069 V at 8 ns
to 0.059 V at 12 ns and 0.044 V at 24 ns, with a time constant of about 5 ns from the 0.12 VDD
that the bench starts it at, and the gate levels follow it through the servo. The gain at tt
read -5.72 dB at 12 ns and -4.75 dB at 30 ns, and at ss_cold -14.2 and -11.1 dB. Every zero-IF
bench was then made to run 30 ns, as the plan had it, and to read its hold level from 29 to
30 ns. At 30 ns the hold common mode still moved by 0.15 to 2.1 mV over the last 5 ns
(``model.hold_drift_mv``), most at ss_hot, and the ifrun bench still started its FFT at 8 ns.
"Figures read before the IP settled" below gives the runs as they are now. The crossed-corner
table below is from 12 ns runs. The longer runs and the model bench took CI from 19 to 53
minutes on 8 cores, against the 30 minutes it aims at. A clean-clone CI of that tree spent
623 s on the planted faults, most of it rerunning the five transients of ``lo_window`` for the
delay-stage fault, which is now aimed at the one-transient ``trim_window`` bench.

Model agreement
---------------

The model must give the transistor conversion gain within 1 dB at every corner. The kernels
went through four forms, each compared with a whole-IP run at the same corner. Figures are
model gain less transistor gain. The first two forms were compared with 12 ns transistor runs.

.. list-table::
   :header-rows: 1

   * - Form
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1. One kernel per path on pin less hold, from DC steps of the pins; middle-node share at
       the window start
     - -0.3 dB
     -
     - +13.4 dB
     - -1.6 dB
     - 0.0 dB
   * - 2. In-phase and quadrature kernels from RF on each pin alone in two phases through
       24.7 ohm; hold kernel from DC steps
     - +0.8 dB
     -
     - -7.1 dB
     - +0.1 dB
     -
   * - 3. As 2, both pins driven through the bench balun in four phases, IF offset taken off,
       30 ns transistor runs
     - -0.50 dB
     - -8.5 dB
     - -8.7 dB
     - +0.61 dB
     - +0.49 dB
   * - 4. As 3, with the kernel bench's supply ideal
     - +0.33 dB
     - +0.23 dB
     - -0.19 dB
     - +0.29 dB
     - +0.50 dB

Form 1 failed because a window takes more charge from its hold node per volt than it delivers
per volt of pin voltage. In the kernels of the form 4 runs (extracted core), at tt the two
windows of a hold node take 7.9 fF per volt of hold
voltage and deliver 4.8 fF per volt of differential pin voltage at 24 GHz, a ratio of 0.61.
At ss_cold and ss_hot the ratio is 0.26 and 0.19, which is where the slow corners lose their
gain. A kernel taken from DC steps also places the charge where it flows, while the middle
node's part of it was set by the pin earlier. Variants of form 1 gave -3.2 dB at tt with a
first-order lag on the middle node and +1.8 dB with the whole DC kernel and no separate
share. Form 2 drove one pin at a time, so the coupling of each pin into the shared gate buses
did not cancel as it does for a differential RF. Form 3 ran the LO path from a 1 nH bond wire
without the decoupling of the top level, so its supply rang at the LO rate and the marginal
gates of the slow corners moved. Differential hold steps (hp up and hm down) in place of steps
of one node moved tt and ss_cold by under 0.3 dB and are kept. Form 4 supplies the cells directly and is kept; its figures
come from ``signoff sim signoff/hoasmix.toml model`` at every corner.

Crossed corners
---------------

The shortest bench of each block ran once, outside CI, at the corners that the ranges of the
specification allow beyond the five locked ones, with the extracted core and trim code 3. The
command is ``make crossed``, which runs ``signoff sim benches/crossed_corners.toml BENCH`` for
each bench. The gate bias figures below were taken with 1.2 pF at the servo's sink gate, before
it became 1.5 pF. The other runs do not depend on that capacitor once settled.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO buffer loop (deg)
     - Follower loop (deg), slope
     - Gate bias loop (deg)
     - Window, code step (ps)
     - Gain, compression (dB)
     - Hold common mode (V)
   * - sf, 1.08 V, -40 C, slow R and C
     - 76.5
     - 69.7, 0.970
     - 55.8
     - 15.85, -0.72
     - -6.08, -0.82
     - 0.102
   * - fs, 1.32 V, 125 C, fast R and C
     - 80.5
     - 65.7, 0.979
     - 64.2
     - 8.01, 1.91
     - -3.23, -0.19
     - 0.079
   * - ff, 1.08 V, 125 C, fast R and C
     - 80.7
     - 64.8, 0.977
     - 66.6
     - 12.07, 0.58
     - -6.30, -0.31
     - 0.053
   * - ss, 1.32 V, -40 C, slow R and C
     - 78.0
     - 68.2, 0.977
     - 49.3
     - 13.39, 1.11
     - -5.87, +0.17
     - 0.063
   * - ff, 1.20 V, 27 C, slow R and C
     - 84.9
     - 71.5, 0.979
     - 54.6
     - 15.16, 0.99
     - -7.04, +0.00
     - 0.025
   * - ss, 1.20 V, 27 C, fast R and C
     - 75.2
     - 66.0, 0.973
     - 61.6
     - 12.61, -1.37
     - -7.54, -1.09
     - 0.144

No second window opened at any crossed corner. These miss a limit:

* The gate bias servo had 49.3 degrees at ss, 1.32 V and -40 C. It was mended (1.5 pF, see
  above), and that case is now part of the row ``gate_bias_stability``.
* The window is 15.85 ps at sf and 1.08 V, and 15.16 ps with fast transistors and slow
  resistors and capacitors, against 15 ps.
* The window does not narrow at every trim step at sf, 1.08 V (-0.72 ps from code 1 to 2) and
  with slow transistors and fast resistors and capacitors (-1.37 ps).
* Compression is -1.09 dB with slow transistors and fast resistors and capacitors.
* The gate swing with the LO 3 dB low is 0.24 to 0.81 of VDD, under 0.95 at every crossed
  corner, as at the locked ones.

These misses are listed in signoff/pending under ``crossed_corners``.

Tuned drivers and the window
----------------------------

The inverter last drivers gave too little swing at the slow corners (gain -11.1 dB at ss_cold
and -14.9 dB at ss_hot with the extracted core). They were replaced by one nMOS differential
pair per gate with a cascode and a 5 nH drain coil of Q 8. The attempts below were made on a
hand-written schematic netlist of the new core, two small-signal phases of 30 ns each (15 ns
for the first five), outside the project's benches. Their figures are not sign-off figures.

Attempt 1, window from the ratio of two starved currents. Both delay-stage inverters were
starved from one mirror, the direct one at 1 mA and the G2 one at 0.2 to 0.4 mA, so that the
ratio set the delay. The fundamental of G2 lagged the inverse of G1 by only 0.6 to 5 ps. At
8 GHz with a near-sinusoidal input neither inverter reaches its rails, so each acts as an
integrator whose output lags its input by close to 90 degrees whatever its current (measured
with a sine-driven delay stage alone: 28 to 33 ps of lag on both paths). A delay-based window
is therefore not available once the gates are sinusoidal. Both paths stay starved from one
mirror, which sets their amplitude, and the trim legs act on the G2 path's current.

Attempt 2, window by phase interpolation at fixed tail current. Each G2 pair input also takes
the opposite pin's buffer output through 12 to 24 fF, against the 100 fF from its delay stage,
so G2 lags by the angle of a capacitor-weighted sum. This gave a window that no longer depends
on a tank difference, but with a fixed 0.7 to 1 mA tail the gate amplitude followed the drive:
0.19 V at ss_hot against 0.8 V at ff_cold. At 0.7 mA ss_hot gave -5.7 dB, and at 1 mA the gate
buses reached 1.59 V at ff_cold and 1.41 V at tt, beyond the 1.32 V rating.

Attempt 3, amplitude loop on a peak detector. nMOS followers on the G1 buses against a
reference 0.5 V above level1 drove the tails. The reference needed a level above the supply at
the slow corners, the error amplifier's output could not fall far enough to shut the tails,
and the peak held for tens of ns after the amplitude fell, so the loop latched with the
drivers off (-47 dB at tt).

Attempt 4, trough detector. pMOS followers on all four gate buses read the deepest trough,
which sits well inside the supply, against a follower from level1 less 0.29 to 0.42 V. With a
3 uA release into 0.1 pF the detector recovered at 30 mV/ns and the loop limit-cycled at tt
and the fast corners (-35.6 dB at ff_cold). With a 12 uA release into 50 fF it settles within
the 30 ns runs: gate amplitude 0.37 to 0.51 V over the corners, gain -1.3 to -3.1 dB, spread
1.8 dB (scratch runs with 20 fF of interpolation). The trough follower reads a short trough
about 0.1 V shallow, so the reference is set for it.

Attempt 5, the drawn core. With the extracted core (tail 32 um, 40 fF tank, 60 fF coupling),
4.4 nH coils, 16 fF of shunt on the G2 inputs and a 0.29 V reference, a clean-clone
``bash .ci/run`` of commit b4e8423 (stopped after the conversion, model, offset, power and
start-up benches) gave -2.71, -4.16, -6.36, -2.88 and -7.17 dB at tt, ss_cold, ss_hot,
ff_cold and ff_hot, a spread of 4.46 dB, and compression of -0.71 to +0.01 dB. At ss_hot the
amplitude loop reached the end of its range with the gates at 0.26 V, and at ff_hot it held
them at 0.35 V. A 24 um control device (16 um before), 0.75 pF of compensation and a 0.33 V
reference gave -5.48 and -4.33 dB at ss_hot and ff_hot (``signoff sim signoff/hoasmix.toml
conversion`` at those corners), and that is the design as it stands. The clean-clone
``bash .ci/run`` of commit bab9564 gave -2.15, -3.45, -5.48, -4.19 and -4.33 dB at tt,
ss_cold, ss_hot, ff_cold and ff_hot, a spread of 3.33 dB, and compression of -0.64 to
+0.25 dB except +1.07 dB at ff_cold, where the -6 dBm gain rises above the small-signal gain.
The gain and spread rows are met and the compression row misses by 0.07 dB at one corner.

The gate bus mean was raised to the turn-on level. With square gates the old replica level sat
above Von and the windows were set by edges. With sinusoidal gates a mean above Von opens a
second window at the other LO edge, and a mean below it narrows the main window and its peak.
The replica now runs at six switch units (9 uA each) and both buses hang from level2, 60 mV
above it, which puts the mean within about 15 mV of Von at tt.

Trim authority with interpolation
---------------------------------

``make trim`` on the design with 5 nH coils (lo_window at tt, extracted core) gave windows of
17.92, 17.85, 17.79 and 17.75 ps for codes 0 to 3. The trim legs add 100 and 200 uA to a G2
inverter that already carries 800 uA, and at tt that inverter swings nearly rail to rail, so
its fundamental, and with it the interpolation angle, hardly changes with the code. The
window is also wider than the 2 to 15 ps of the window row, because 20 fF of interpolation
was chosen for the window peak at the slow corners. A trim that acts on the interpolation
capacitor ratio, or a G2 inverter starved enough that its amplitude follows the code, is the
next step. Code 3 stays chosen.

Hold loop stability at the real window conductance
--------------------------------------------------

The hold loop was sized against window conductances of 100 and 500 uS per hold node, but the
model bench measures only 38 to 63 uS with near-sinusoidal gates (``model.hold_conductance_us``
of a clean-clone run of commit b4e8423). The loop gain rises as the conductance falls, and at
40 uS the phase margin of ``signoff sim signoff/hoasmix.toml hold_loop`` is 12.6 degrees at
ff_cold (1.32 V, -40 C) and 17.3 degrees at tt at the same supply and temperature end. The
bench now includes 40 uS. In the 30 ns whole-IP runs of that design the hold common mode still
drifted by 2 to 13 mV over the last 5 ns (``model.hold_drift_mv``). A 1.5 pF capacitor from
ctl to vdd (a scratch copy of the cell and bench) raised the worst margin to 41.7 degrees,
still short of 50, and slows the loop's settling. The loop needs a
compensation that holds its unity gain under the hold pole at the lowest conductance, or
windows with a larger conductance, and the row stays open.

Figures read before the IP settled
----------------------------------

The zero-IF benches (``conversion``, ``compress0`` and the transistor run of ``model``) ran
30 ns per transient and read the last 8 LO periods, ``ifrun`` started its FFT at 8 ns and
``power`` averaged from 4 to 6 ns. None of them checked that its figure had settled. At
ff_cold the amplitude loop starts with the tails at full current and pulls the gates from
about 1.9 V to 1.0 V peak to peak over the first 20 ns, and the gate swing and the hold
common mode then ring until about 60 to 75 ns. The published gain there was -4.19 dB,
against -1.69 dB settled, and the compression of +1.07 dB came from the same unsettled runs.
The row ``gain_settling`` now compares the gain with the same read taken 15 ns earlier in
each phase. On the 30 ns runs it gave -1.18 dB at ff_cold against 0.05 dB (``signoff sim
signoff/hoasmix.toml conversion --corner ff_cold`` with the 30 ns deck).

A transient per phase that runs until the loops settle would take 540 ns per corner. Each
bench now runs one transient per RF level instead, with the RF phase stepped inside it
(``rf_phase_step`` in ``benches/fixture.inc``). Phase 0 runs to 90 ns, and every later phase,
and the model's segment without RF, gets a segment of its own. Stand-alone runs of the whole
IP with the extracted core (not kept in the project) set the segments.

* At -30 dBm, with phase 0 read at 75 ns, the gain differed from the read 15 ns earlier by
  0.05 to 0.07 dB at tt and ff_cold. Read at 90 ns it differed by under 0.01 dB at tt,
  ss_hot and ff_cold. After a 90 degree step the IF settles within about 15 ns, so the
  later segments are 40 ns.
* At -6 dBm a phase step moves the hold common mode, and the hold loop, with its low margin
  at the real window conductance, rings for 30 to 40 ns. With 40 ns segments and 0.5 ns
  steps the -6 dBm gain differed from the read 15 ns earlier by up to 0.24 dB at ss_hot.
  With 0.5 ns steps and 60 ns segments (tt, ss_hot) and with steps turned over 10 ns and
  50 ns segments (tt, ss_hot, ff_cold) it stayed within 0.04 dB. The large-signal run
  turns each step over 10 ns and holds it for 50 ns.
* ``zero_if.py`` checks that the reference steps by the stated phase between reads, so a
  read that falls outside its segment fails.

A 2 ps step would halve these runs, but it reads the gain low: -2.11, -1.75 and -5.66 dB at
tt, ff_cold and ss_hot against -2.06, -1.69 and -5.53 dB with 1 ps. At ss_hot a 0.5 ps step
gives -5.52 dB, 0.02 dB above the 1 ps figure, so the benches kept 1 ps (``signoff sim
signoff/hoasmix.toml conversion`` on a copy of the deck with the step changed, -30 dBm run
alone). The trapezoidal rule later removed this error at 2 ps; see "CI over its time limit".

The conversion bench now runs 130 ns at -30 dBm and 240 ns at -6 dBm, about 50 CPU minutes
per corner, ``ifrun`` reads 68 to 108 ns and ``power`` 78 to 80 ns. Settled, the gain is
-2.06, -3.48, -5.53, -1.69 and -4.26 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot (spread
3.84 dB), compression is -0.73 to -0.18 dB and the model is within -0.12 to +0.24 dB of the
transistors (``signoff sim signoff/hoasmix.toml conversion`` and ``model`` at each corner).
The window peak now misses at ff_hot too (129 mV), where the 30 ns runs read it before the
amplitude loop had settled.

Rows on a dead LO
-----------------

With the LO source at zero (``lo_emf = 0`` in a copy of ``benches/levels.inc``, ``signoff sim
signoff/hoasmix.toml conversion --corner tt``, -30 dBm run only) the gain read -146.8 dB, its
settling row -2.57 dB and the window peak 28 mV, all failing, but the hold common mode read
0.189 V, inside its row, because the hold loop holds the level without any window.
``zero_if.py`` now reads no common mode from a record whose gain is under -60 dB, so the row
fails for want of its figure.

The start-up row has the same fault. With the LO at zero, the ``startup`` bench at tt read
169.6 ns for the discharged start, inside 200 ns, because the IF common mode settles without
the LO. The deck now prints ``settle_ns`` only when each gate swings at least 0.1 V over the
last 20 ns of both starts.

CI over its time limit
----------------------

The CI run of the settled benches took 146 minutes here and did not finish within the
7200 s that CI allows at landing. The whole-IP transients spend nearly all their time in
device evaluation: 223 PSP transistors and 31 poly resistors, about 2.5 ms a Newton
iteration, at 1000 time points a ns with the step held at 1 ps.

A step that follows the truncation error was tried on every long record. On the -30 dBm
part of the conversion bench (130 ns, ``signoff sim signoff/hoasmix.toml conversion`` on a
copy of the deck; the 1 ps figures come from the clean-clone run of commit 19df4c1):

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_hot
     - ff_cold
     - Window peak, ff_cold
     - Points per ns
   * - 0.5 ps
     - not run
     - -5.52 dB
     - -1.676 dB
     - 171.8 mV
     - 2000
   * - 1 ps
     - -2.057 dB
     - -5.532 dB
     - -1.692 dB
     - 166.4 mV
     - 1000
   * - at most 5 ps, ``trtol=1``
     - not run
     - not run
     - -1.622 dB
     - 166.6 mV
     - about 660
   * - at most 5 ps, ``trtol=2``
     - -2.087 dB
     - -5.526 dB
     - -1.593 dB
     - 178.2 mV
     - about 500
   * - at most 5 ps, ``trtol=7``
     - -2.209 dB
     - -6.061 dB
     - not run
     - not run
     - about 280
   * - 2 ps
     - -2.113 dB
     - -5.664 dB
     - -1.75 dB
     - not run
     - 500

In the clean-clone run of commit 6c8509f, with ``trtol=2`` and at most 5 ps on every RF
bench, the -6 dBm RF level into the matched load read -6.088 dBm against -6.011 dBm at 1 ps,
and the 25 MHz IF gain -2.22 dB against -2.31 dB. That step does not follow the 24 GHz
sinusoid closely enough, so the zero-IF, 0 dBm, 25 MHz IF and model benches keep 1 ps. The
offset bench (no RF), the power bench (RF at -30 dBm, supply current only) and the core
tracking bench use the truncation-error step: 7.77 mV against 7.75 mV, 6.467 mW against
6.492 mW, and track gains equal to the fourth digit, with the core tracking runs 2.4 times
faster. The start-up record ends at 250 ns instead of 300 ns; its final level is read from
230 to 250 ns, after the 200 ns limit.

The clean-clone run of commit 12c972b, with these steps, started the ``lo_window`` runs late
and under a full load. At tt, ss_cold, ss_hot and ff_cold, ngspice had not finished after
the 30 minutes that signoff allows a run by default (trim codes 0 to 2 and the low-LO case
written, code 3 missing), so the window rows had no value and the spec check ended in ERROR. In
the run of 19df4c1 the same bench took at most 24 minutes. ``lo_window`` now has a 60-minute
budget.

Gear's second-order rule damps a sinusoid, and at 24 GHz it damps it noticeably: at 1 ps the
reference load reads 0.017 dB low, and at 2 ps the gain read 0.06 to 0.13 dB low. The
trapezoidal rule does not damp. With ``.options method=trap`` and a 2 ps step (``signoff sim
signoff/hoasmix.toml conversion --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` on commit 70c932b,
against the clean-clone run of 12c972b with gear at 1 ps):

.. list-table::
   :header-rows: 1

   * - Figure
     - Gear, 1 ps
     - Trapezoidal, 2 ps
   * - Gain at -30 dBm, tt / ss_cold / ss_hot / ff_cold / ff_hot
     - -2.057 / -3.478 / -5.532 / -1.692 / -4.264 dB
     - -2.056 / -3.484 / -5.525 / -1.692 / -4.263 dB
   * - Gain at -6 dBm less small-signal gain, same corners
     - -0.192 / -0.280 / -0.726 / -0.181 / -0.536 dB
     - -0.193 / -0.261 / -0.729 / -0.181 / -0.538 dB
   * - Gain at 0 dBm less small-signal gain, tt (``compress0``)
     - -0.951 dB
     - -0.954 dB
   * - RF level at -6 dBm into the matched load
     - -6.011 dBm
     - -5.993 dBm
   * - Hold common mode, window, t50, tt
     - 0.21357 V, 15.479 ps, 13.444 ps
     - 0.21357 V, 15.479 ps, 13.442 ps
   * - Transistor gain of the model bench, tt / ff_cold
     - -2.058 / -1.692 dB
     - -2.057 / -1.692 dB
   * - Window at codes 0 to 3, tt (``lo_window``, gear from the run of 19df4c1)
     - 16.497 / 16.455 / 16.424 / 16.401 ps
     - 16.501 / 16.459 / 16.428 / 16.404 ps

Two reads depended on where the time points fall rather than on the waveform:

* ``window.py`` took the window peak as the highest time point of min(G1, G2). With
  near-sinusoidal gates that top is sharp, so at 2 ps it read 10 to 12 mV lower than at
  1 ps, and at 1 ps it already varied by about 6 mV with the step. It now adds the
  interpolated crossing of G1 and G2: 179.5 mV with gear at 1 ps and 179.4 mV with the
  trapezoidal rule at 2 ps at tt, where the old read gave 169.7 mV.
* ``fft_gain.py`` took the 24.1 GHz reference from the FFT of a linear interpolation of the
  record, which loses 0.017 dB of it at 1 ps and 0.066 dB at 2 ps. It now fits the
  reference sine on the time points: the 25 MHz IF gain at tt reads -2.330 dB from the gear
  1 ps record and -2.329 dB from the trapezoidal 2 ps record, against -2.313 dB read the old
  way.

The zero-IF, 0 dBm, 25 MHz IF, model transistor, ``lo_window`` and ``trim_window`` benches
now run the trapezoidal rule at a 2 ps step. Under the same load these runs take about half
as long: 29 to 30 minutes for the conversion bench against 58 to 59, 28 against 71 for
``compress0``, 18 against 30 for the model bench. The start-up, stress, ``lo_divide`` and
noise benches keep gear.
The clean-clone ``bash .ci/run`` of commit 70c932b took 4752 s (79 minutes) here, against
146 minutes for 19df4c1, with the same rows open.
