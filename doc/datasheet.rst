hoasmix datasheet
=================

hoasmix is a double-balanced passive sub-sampling downconversion mixer for the receive channel
of a 24 GHz radar, on IHP SG13G2 with the 1.2 V MOS devices only. It converts 24.0 to
24.25 GHz RF with the third harmonic of a 7.99 to 8.08 GHz LO into a 25 MHz IF. Each of its
four paths is two nMOS switches in series, one driven by the LO and one by an inverted,
delayed copy, so the path conducts only in the short window in which both gates are high.
The window is formed in the switch core itself, and no logic gate sits in the LO path.

You drive the LO pins from a 0 dBm generator through a 1:2 balun, the RF pins from a 100 ohm
differential source, and you read the IF from two follower outputs. A 50 uA reference
current and two static trim pins complete the interface.

Block diagram
-------------

::

   LO balun   lop  +-----------+ la,lb +-------------+ d1p..d2m +------------------+ hp  +----------+ ifp
   1:2 ------------| lo_buffer |---+---| delay_stage |--------->| mixer_core       |--+--| follower |---->
              lom  |  x2       |   |   |  x2 (P, M)  |          | 4 tuned pairs,   | CH  +----------+
              -----|           |   |   |  trim1:0    |  b1p..   | 8 switches       | hm  +----------+ ifm
                   +-----------+   +-->| driver_bias |--------->| (drawn)          |--+--| follower |---->
   RF         rfp -------------------------------------------->|                  | CH  +----------+
   100 ohm    rfm -------------------------------------------->+--+----------+----+
              iref ---> bias       drain coils o1p..o2m to vdd    |          gate_bias, amplitude_loop
                                   (you draw them)                hold_loop: hp, hm held at vcm

Every switch gate is three stages from its LO pin: the self-biased ``lo_buffer``, one
inverter of the ``delay_stage`` and a tuned differential pair in ``mixer_core`` whose drain
coil resonates near the LO, so the gates are near-sinusoidal. ``amplitude_loop`` sets the
pairs' tail current so that the gates swing about 0.4 to 0.45 V around the switch turn-on
level, which ``gate_bias`` sets from a replica of the switch. ``driver_bias`` adds a small share
of the opposite LO phase to the G2 inputs, which delays G2 and forms the window. Path A (rfp
to hp) and B (rfm to hm) close in the P window, C (rfm to hp) and D (rfp to hm) in the M
window half an LO period later. Each hold node is a 0.1 pF capacitor that drives a follower
into the IF pin, and ``hold_loop`` holds the two hold nodes' common mode at the RF common level.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V, 1.2 V nominal
   * - vss
     - ground
     - ground and substrate
   * - rfp, rfm
     - input
     - RF from a 100 ohm differential source. Each pin is terminated in 50 ohm to vcm, about
       0.17 VDD with the LO running (0.187 to 0.221 V).
   * - lop, lom
     - input
     - LO from a 0 dBm, 50 ohm generator through a 1:2 balun. The pins are not terminated. Each
       is biased at vdd/2 through two 39 kohm resistors (about 20 kohm to the LO), so it swings
       between about 0.005 V and vdd and no pad junction clips it. Each pin sees about 0.55 V.
   * - ifp, ifm
     - output
     - IF follower outputs for up to 2 pF each. The common mode is the hold common mode plus
       about 0.48 V.
   * - iref
     - input
     - 50 uA reference current, sunk by the IP
   * - trim1, trim0
     - input
     - window trim, static CMOS levels. Code 0 gives the widest window. Tie both high (code 3).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - LO
     - 7.99 to 8.08 GHz, 0 dBm from 50 ohm through a 1:2 balun
   * - RF
     - 24.0 to 24.25 GHz, up to -6 dBm from a 100 ohm differential source
   * - IF
     - 25 MHz, 2 pF on each output
   * - Reference
     - 50 uA into iref
   * - Trim code
     - 3 at every corner, chosen once at typical

Using the IP
------------

Tie trim1 and trim0 to vdd. ``make trim`` chose code 3 at tt as the code whose conduction
window is nearest 12 ps, and the code is held at every corner. Start the LO before you rely
on the IF: the IF common mode is within 5 mV of its final value 71 to 141 ns after the supply
reaches 90 %, with the hold capacitors discharged or charged at power-up. The IF carries the hold common mode plus the level shift of the
followers, so couple the IF pins to the next stage or reference them to each other.

Coils you must draw
-------------------

The drivers' drain coils are not part of the drawn core. The simulations use a lumped model
of each, and you must draw coils that match it. Draw one centre-tapped coil per gate pair,
from o1p to o1m and from o2p to o2m, with its centre tap on vdd.

.. list-table::
   :header-rows: 1

   * - Quantity, per half
     - Value in every simulation
   * - Inductance between the tap and the drain pin, differential mode
     - 4.4 nH
   * - Quality factor at 8.035 GHz
     - at least 8 (27.8 ohm in series)
   * - Self-capacitance at the drain end
     - at most 10 fF
   * - Wire from the core's drain pin to the coil
     - at most 5 fF

The model has no mutual coupling between the two halves. With a coupling coefficient k, draw
each half with L (1 + k) equal to 4.4 nH. The G1 and G2 coils must be identical and placed
symmetrically, because the window is a phase difference between the two tanks.

Performance
-----------

Every figure below comes from one clean-clone ``bash .ci/run`` of commit 70c932b, which runs
``signoff run signoff/hoasmix.toml`` whole at the trim code of ``benches/trim.inc``. The
switch core and its drivers are the capacitance-only extraction of the drawn ``mixer_core``,
the coils are the lumped models of the top level and every other block is its schematic. The
loop benches simulate their cell alone. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V,
-40 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C).

The zero-IF figures are read once the loops have settled. Each RF level runs as one transient
with the trapezoidal rule at a 2 ps step: the RF stays at phase 0 until 90 ns, and each further phase has a segment of
its own, 40 ns at -30 dBm and 50 ns at -6 and 0 dBm. Each figure is the mean over the last 8
LO periods of its segments. The settling rows compare it with the same read 15 ns earlier,
and they hold the 25 MHz IF record (68 to 108 ns) and the supply power (78 to 80 ns) in the
same way. The gain spread over the corners is 3.83 dB against 4 dB, and the gain is
highest at ff_cold (1.32 V, -40 C).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Conversion gain (``conversion.gain_db``)
     - at least -12 dB
     - -2.06 dB
     - -3.48 dB
     - -5.52 dB
     - -1.69 dB
     - -4.26 dB
   * - Gain at -6 dBm less small-signal gain (``conversion.gain_change_db``)
     - -1 to +1 dB
     - -0.19 dB
     - -0.26 dB
     - -0.73 dB
     - -0.18 dB
     - -0.54 dB
   * - 25 MHz IF gain, coherent FFT (``ifrun.gain_db``)
     - at least -12 dB
     - -2.33 dB
     -
     -
     -
     -
   * - Output offset, 30 mismatch samples (``offset.offset_mv``), 3 sigma
     - 20 mV
     - 7.8 mV
     -
     -
     -
     -
   * - Supply power (``power.supply_mw``)
     - at most 30 mW
     - 6.47 mW
     -
     -
     -
     -
   * - Follower phase margin into 2 pF, worst hold level (``follower_loop.pm_deg``)
     - at least 50 deg
     - 69.7 deg
     - 71.5 deg
     - 75.1 deg
     - 62.0 deg
     - 65.2 deg
   * - LO buffer loop phase margin (``buffer_loop.pm_deg``)
     - at least 50 deg
     - 73.5 deg
     - 70.8 deg
     - 75.5 deg
     - 73.7 deg
     - 78.3 deg
   * - Start-up of the IF common mode (``startup.settle_ns``)
     - at most 200 ns
     - 105.4 ns
     - 131.5 ns
     - 139.9 ns
     - 71.0 ns
     - 75.2 ns
   * - Model gain less transistor gain (``model.gain_error_db``)
     - -1 to +1 dB
     - +0.21 dB
     - +0.25 dB
     - +0.15 dB
     - +0.04 dB
     - -0.12 dB
   * - Noise figure, single sideband, estimate (``noise.nf_ssb_db``, stretch)
     - at most 20 dB
     - 34.1 dB
     -
     -
     -
     -
   * - Gain at 0 dBm less small-signal gain (``compress0.gain_change_db``, stretch)
     - -1 to +1 dB
     - -0.95 dB
     -
     -
     -
     -

The project adds rows of its own, with figures from the same run. The hold loop's margin is the
worst at a window conductance of 40 uS, near the 35 to 61 uS that the model bench measures;
at 100 and 500 uS it is 58.9 degrees or more.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Conduction window (``lo_window.window_ps``)
     - 2 to 15 ps
     - 16.40 ps
     - 16.30 ps
     - 14.49 ps
     - 18.23 ps
     - 19.77 ps
   * - Window at typical with the chosen code (``trim_window.window_ps``)
     - 11 to 14 ps
     - 16.40 ps
     -
     -
     -
     -
   * - Narrowest step between trim codes (``lo_window.code_step_min_ps``)
     - at least 0.5 ps
     - 0.02 ps
     - 0.04 ps
     - 0.04 ps
     - -0.09 ps
     - -0.09 ps
   * - Second window (``lo_window.second_window_ps``)
     - at most 0.1 ps
     - 0.00 ps
     - 0.00 ps
     - 0.00 ps
     - 0.00 ps
     - 0.00 ps
   * - Window peak over the turn-on level (``conversion.gate_peak_mv``)
     - at least 160 mV
     - 179 mV
     - 152 mV
     - 124 mV
     - 178 mV
     - 137 mV
   * - Hold pole (``model.hold_pole_mhz``)
     - at least 160 MHz
     - 50.8 MHz
     - 62.3 MHz
     - 45.3 MHz
     - 48.5 MHz
     - 41.2 MHz
   * - Largest thin-oxide device voltage, -6 dBm, 9.4 to 10 ns after the LO starts
       (``stress.stress_max_v``)
     - at most 1.32 V
     - 1.271 V
     - 1.148 V
     - 1.081 V
     - 1.672 V
     - 1.470 V
   * - Gate swing with the LO 3 dB low (``lo_window.low_lo_swing``)
     - at least 0.95 of VDD
     -
     - 0.255
     -
     -
     -
   * - Hold common mode (``conversion.hold_cm_v``)
     - -0.05 to 0.30 V
     - 0.214 V
     - 0.196 V
     - 0.197 V
     - 0.226 V
     - 0.223 V
   * - Gain less the same read 15 ns earlier (``conversion.gain_settle_db``)
     - -0.05 to +0.05 dB
     - -0.009 dB
     - -0.004 dB
     - +0.005 dB
     - +0.001 dB
     - -0.027 dB
   * - Gain at -6 dBm less the same read 15 ns earlier (``conversion.gain_large_settle_db``)
     - -0.05 to +0.05 dB
     - -0.018 dB
     - +0.018 dB
     - +0.037 dB
     - -0.026 dB
     - -0.039 dB
   * - Model bench transistor gain less the same read 15 ns earlier (``model.transistor_settle_db``)
     - -0.05 to +0.05 dB
     - -0.009 dB
     - -0.004 dB
     - +0.004 dB
     - +0.001 dB
     - -0.027 dB
   * - 25 MHz IF gain less the same record 15 ns earlier (``ifrun.gain_settle_db``)
     - -0.05 to +0.05 dB
     - +0.020 dB
     -
     -
     -
     -
   * - Supply power less the same span 15 ns earlier (``power.supply_settle_pct``)
     - -1 to +1 %
     - +0.03 %
     -
     -
     -
     -
   * - RF power at -6 dBm into a matched load (``conversion.rf_level_large_dbm``)
     - -6.1 to -5.9 dBm
     - -5.99 dBm
     - -5.99 dBm
     - -5.99 dBm
     - -5.99 dBm
     - -5.99 dBm
   * - Follower DC slope (``follower_loop.slope_min``)
     - at least 0.9
     - 0.977
     - 0.957
     - 0.964
     - 0.979
     - 0.978
   * - Gate bias servo phase margin, supply and temperature ends (``gate_bias_loop.pm_deg``)
     - at least 50 deg
     - 55.8 deg
     - 53.3 deg
     - 53.3 deg
     - 56.7 deg
     - 56.7 deg
   * - Hold loop phase margin, supply and temperature ends (``hold_loop.pm_deg``)
     - at least 50 deg
     - 17.3 deg
     - 20.9 deg
     - 20.9 deg
     - 12.6 deg
     - 12.6 deg
   * - Windows per LO period after start-up (``startup.windows_per_period``)
     - 0.99 to 1.01
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - Windows per LO period after a disturbance (``lo_divide.windows_per_period``)
     - 0.99 to 1.01
     - 1.00
     - 1.00
     - 1.00
     - 0.62
     - 1.00

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the ``noise`` bench folds a ``.noise`` analysis of the open P window
over the LO harmonics with the conduction shape of the window. The switches and the follower
make almost all of the added noise.

The window is wider than the window row allows and the trim barely moves it. Its peak misses at
ss_cold and ss_hot, where the amplitude loop runs out of tail current, and at ff_hot. The
stress row is read 9.4 to 10 ns after the LO starts, where the driver cascodes see 1.67 V at
ff_cold; at tt too the cascodes and gates exceed 1.32 V earlier in the start, while the
amplitude loop settles. Settled at 1.32 V and -40 C with typical or slow transistors, which the
corners do not cover, the gates exceed 1.32 V. The hold pole is 41 to 62 MHz and the hold
loop's margin is 12.6 to 20.9 degrees at the window conductance it sees.
``doc/design_notes.rst`` records the attempts, and ``signoff/pending`` lists every open row.

Curves
------

Every plot comes from the run of commit 70c932b above (``make model-curves`` and ``make plots``
with ``RUN`` set to its ``build/signoff/hoasmix`` folder).

.. image:: gain_corners.png

Conversion gain of the transistors and of the model at each corner, from the ``model`` bench.

.. image:: window_codes.png

Conduction window against trim code at each corner, from the ``lo_window`` bench. The gain
was simulated at code 3 only.

.. image:: compression_tt.png

Gain against input level at tt. The curve is the model's (``make model-curves`` on the
``model`` bench's parameters of tt), the two points are the transistors' at -30 and -6 dBm
from the ``conversion`` bench.

.. image:: spectrum_tt.png

IF spectrum of the model at tt for -30 dBm at 24.100 GHz against an 8.025 GHz LO.

.. image:: ifrun_tt.png

Differential IF of the transistors at tt over the coherent 40 ns record of the ``ifrun``
bench, -30 dBm at 24.100 GHz.

.. image:: window_tt.png

Switch gates of the P pair at tt with the turn-on level of the replica, from the
``lo_window`` bench.

.. image:: mixer_core_layout.png

The drawn switch core with its tuned drivers (50.4 by 22.9 um).

Model
-----

``model/hoasmix.sv`` is a real-number SystemVerilog model of the sampling core that runs in
Verilator. ``doc/architecture.rst`` gives its equations. Its parameters come from block
simulations of the extracted netlist at one corner, which the ``model`` bench makes and writes
to ``model.params`` in its run folder. To run the model on a parameter file:

::

   make model
   python3 model/run_model.py gain PARAMS --h-mag H --h-deg DEG
   make model-curves RUN=build/signoff/hoasmix CORNER=tt

The model bench compares the model with one whole-IP transient of the transistors at the
same corner and -30 dBm: the RF at phase 0 until the loops settle at 90 ns, then at phase 90
for 40 ns and then off for 40 ns. Each segment is read over its last 8 LO periods, and the
IF of the segment without RF (under 2 uV at every corner) is subtracted from each
phase. The figures come from the run of commit 70c932b above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Difference
     - Hold level
     - Its change over the last 5 ns
   * - tt
     - -2.06 dB
     - -1.85 dB
     - +0.21 dB
     - 0.214 V
     - -0.002 mV
   * - ss_cold
     - -3.48 dB
     - -3.23 dB
     - +0.25 dB
     - 0.197 V
     - +0.003 mV
   * - ss_hot
     - -5.53 dB
     - -5.37 dB
     - +0.15 dB
     - 0.199 V
     - +0.019 mV
   * - ff_cold
     - -1.69 dB
     - -1.65 dB
     - +0.04 dB
     - 0.226 V
     - +0.000 mV
   * - ff_hot
     - -4.26 dB
     - -4.38 dB
     - -0.12 dB
     - 0.223 V
     - -0.003 mV

``make model-curves RUN=build/signoff/hoasmix`` on that run ran the model of tt for the
25 MHz IF and the compression curve. The coherent FFT of the model's IF gives -2.09 dB,
against -2.33 dB from the transistors' ``ifrun`` bench, and its largest spur is 68.7 dB below
the IF. The model's gain falls by 0.21 dB at -6 dBm and by 0.81 dB at 0 dBm, against 0.19 and
0.95 dB for the transistors (``conversion`` and ``compress0``). A cubic fit to its curve puts
the input 1 dB compression point at +3.0 dBm (rms residual 0.18 dB), above the levels at which
the transistors were run. The model takes its hold term without RF (W2 in
``doc/design_review.rst``) and its follower is linear, so use it for the small-signal gain and
the IF response, and the transistor rows for compression.
