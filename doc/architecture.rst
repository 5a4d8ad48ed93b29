Architecture as built
=====================

hoasmix is a double-balanced passive sub-sampling downconversion mixer on IHP SG13G2. It
converts 24.0 to 24.25 GHz RF with the third harmonic of a 7.99 to 8.08 GHz LO into a 25 MHz
IF, from one 1.08 to 1.32 V supply at -40 to 125 C. Each of the four paths is two series nMOS
switches, G2 on the RF side and G1 on the hold side, and conducts only while both gates are
above the switch turn-on level. This page describes the design as it stands and where it
departs from the plan. Its figures come from ``signoff run signoff/hoasmix.toml`` with the
extracted switch core and the other blocks as schematics.

LO path
-------

Every switch gate is three inverting stages from its LO pin: the self-biased ``lo_buffer``,
one inverter of the ``delay_stage`` and the last driver in ``mixer_core``. The LO pins are not
terminated. Each pin has a 20 kohm rhigh to ground for its DC level and couples through
0.3 pF into one inverter (n 4.6 um, p 10.12 um) self-biased by 20 kohm, so ``la`` follows lop
and ``lb`` follows lom. Each buffer drives two inverters of half its size, a fan-out of 1. The
bench balun is 1:2, so the open pins see about 0.55 V per side from the 0 dBm, 50 ohm
generator.

Each ``delay_stage`` has a plain inverter (n 2.3 um, p 5.06 um) fed from the opposite phase,
which drives d1, and a starved inverter of the same size fed from its own phase, which drives
d2. The pull-down of the starved inverter is a 12/0.26 um nMOS mirrored from the 50 uA
reference. Its pull-up is a 17.6/0.26 um pMOS with legs of a quarter and a half of that, which
trim0 and trim1 switch on. Code 0 gives the least pull-up current and the widest window, and
``make trim`` chose code 3 at tt.

The last drivers (n 2.3 um, p 5.06 um) drive their gate buses through 40 fF cap_cmim coupling
capacitors. Each bus carries two 2/0.13 um switch gates. The DC level of each bus comes from
``gate_bias`` through 20 kohm rhigh.

Gate bias
---------

Four copies of the switch in parallel, diode-connected and fed 54 uA, give level1 for the G1
buses. A 0.37 kohm rppd above them gives level2, 20 mV higher, for the G2 buses. The source of
the replica is held at the hold common mode by a servo: a pMOS pair compares it with the
average of hp and hm (two half-size input devices on the hold nodes) and drives a 40 um nMOS
sink. An 8 kohm resistor from the replica source to ground sets the second pole of the loop,
and 1.5 pF at the sink gate the first. The gate levels then follow the turn-on level of the
switches at the level their sources really sit at, which is below vcm by 0 to 160 mV over the
corners.

Switch core and hold nodes
--------------------------

Path A (rfp to hp) and B (rfm to hm) close in the P window, C (rfm to hp) and D (rfp to hm) in
the M window. There are no dummies. The hold capacitors are 0.1 pF cap_cmim. The RF pins are
terminated in 50 ohm rppd to vcm, and an rppd divider of about 90 uA with 10 pF of decoupling
sets vcm to about 0.14 VDD (0.15 to 0.19 V).

The polarity is as planned. G1P is lom inverted three times and so follows lop. G2P is lop
inverted three times. The P window opens on the rising edge of G1P and closes on the falling
edge of G2P, which follows the rising output of the starved inverter. The M phase is the mirror
image, half an LO period later.

The core is drawn by layout/mixer_core.tcl (33.0 by 14.4 um). Each series pair is one diffusion
strip, the four strips sit in a mirrored row with P on the left and M on the right, and each
driver and its coupling capacitor sit beside the bus they drive. The benches of
signoff/hoasmix.toml simulate its capacitance-only extraction.

IF follower
-----------

Each hold node drives a pMOS source follower (60/0.5 um, bulk on its source, 75 uA) that
shifts the level up by about 0.48 V, then a two-stage Miller op-amp with an nMOS input pair,
wired as a unity-gain buffer into 2 pF. The IF output common mode is the hold common mode
plus the shift. Its input range is -0.05 to 0.30 V at every corner.

Bias
----

The ``bias`` cell sinks iref into a long nMOS diode that feeds the follower line ``pbias`` and
a 2/0.26 um nMOS diode ``nstarve`` at 50 uA. Each delay stage and ``gate_bias`` mirror
``nstarve`` locally. The top level adds 22 pF of supply decoupling and a second 22 pF in series
with about 6 ohm.

Model
-----

``model/hoasmix.sv`` is a real-number SystemVerilog model of the sampling core, run in
Verilator. It steps 256 times per LO period. At each step every path adds to its hold node
the current

    i = g_i(t, e) v(t) + g_q(t, e) v(t - T_RF/4) - g_h(t) v_hold

where v is the Thevenin voltage of the path's pin, e its envelope and T_RF the RF period. At
the column where a window opens, the path first shares its middle node (capacitance C_mid,
held at the pin voltage) into the hold node. Each hold node is a capacitance C_H, and its
voltage passes through a one-pole follower.

The model bench (``model/bench.py``, a command bench) measures every parameter at the corner
it runs at, from blocks of the extracted netlist. It first runs the whole IP for 30 ns in two
RF phases and once without RF, which gives the transistor gain to compare and the settled hold
level. AC runs of the RF balun with the terminations and the core give the pin transfer, of
the middle node with G2 on give C_mid, and of the hold node with the follower give C_H and the
follower gain and pole. A kernel transient then drives the LO path, the gate bias and the
drawn core from an ideal supply, with the hold nodes clamped at the hold level. After 20 ns
of settling, the RF generator drives both pins through the bench balun at 24.105 GHz in four
phases at six amplitudes, and differential DC steps of the hold nodes follow. Half the
difference of opposite phases gives g_i and g_q, and the steps give g_h. Each hold node's
whole response to the differential drive is given to the path that feeds it from rfp, so the
model's sum over the node's two paths reproduces it, and the middle-node shares are taken out
of the kernels at the start columns. The model is never given a transistor gain. The bench
prints the two gains and their difference.

Departures from the plan
------------------------

* vcm is about 0.17 V at 1.2 V instead of 0 to 0.1 V. The gate buses are AC-coupled and follow
  the replica, so the source level no longer sets the gate overdrive, and the higher level
  keeps the hold common mode where the servo sink works.
* The gate levels are referred to the hold common mode, not to vcm, because the switches leave
  charge on the hold nodes that pulls them below vcm by up to 160 mV at the fast corners.
* G2's level is 20 mV above G1's instead of 40 mV, and the starving legs are the wide devices
  of the probe. Larger offsets and narrow starving devices both made the slow corners worse.
* The hold capacitors are 0.1 pF instead of 0.25 to 0.5 pF, so that the weak windows of the
  slow corners move the hold nodes faster.
* The hold-side dummies were removed, because they did not move the hold common mode.
* The trim target at tt is 12 ps instead of 10 ps, the centre of the windows seen over the
  corners.
* The model's kernel acts on the pin voltage in phase and in quadrature and has a separate
  hold term, where the plan had one conductance kernel acting on the difference of pin and
  hold. At tt (kernels of ``signoff sim signoff/hoasmix.toml model``, extracted core) the two
  windows of a hold node take 7.9 fF of charge per volt of hold voltage
  but deliver only 4.8 fF per volt of differential pin voltage at 24 GHz, and the charge that
  reaches the hold as a window opens was set by the pin before it flows. One kernel taken from
  DC steps missed the transistor gain by 13 dB at ss_hot (design notes).
* Every zero-IF bench runs 30 ns, as planned, instead of the 12 ns of the earlier cut. The
  hold common mode settles with a time constant of about 5 ns from its starting level, and at
  12 ns the gain at tt read 0.9 dB low.
* The gain and compression rows still miss at ss_cold and ss_hot. The attempts are in
  doc/design_notes.rst.
