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

Every switch gate is three stages from its LO pin: the self-biased ``lo_buffer``, one
inverter of the ``delay_stage`` and the tuned last driver in ``mixer_core``. The LO pins are
not terminated. Each pin is biased at vdd/2 by two 39 kohm rhigh, so its swing stays inside
the supply, and couples through 0.3 pF into one inverter (n 4.6 um, p 10.12 um) self-biased
by 20 kohm, so ``la`` follows lop and ``lb`` follows lom. The bench balun is 1:2, so the open
pins see about 0.55 V per side from the 0 dBm, 50 ohm generator.

Each ``delay_stage`` has two inverters (n 3.45 um, p 7.59 um), both starved on both edges by
devices mirrored from ``nstarve`` at 800 uA. The inverter fed from the opposite phase drives
d1, the one fed from its own phase drives d2. The trim legs add 100 and 200 uA to the d2
inverter (trim0 and trim1). At 8 GHz neither inverter reaches its rails, so each acts as an
integrator whose output lags its input by about 90 degrees, and its amplitude follows its
starving current.

Tuned drivers and the window
----------------------------

Each gate index (G1, G2) is driven by one nMOS differential pair (8/0.13 um) with 16/0.13 um
cascodes whose gates are at vdd and a 32/0.26 um tail. The pair inputs ``b1p`` to ``b2m`` are
AC-coupled from d1 and d2 through 100 fF and biased at about 0.85 V through 20 kohm by
``driver_bias``. Each cascode drain has 40 fF of cap_cmim and a coil to vdd, and couples
through 60 fF into its gate bus. The coils are lumped models in the top level: one
centre-tapped coil per gate pair, modelled as two 5 nH halves with 31.6 ohm in series (Q 8 at
8.035 GHz) and 10 fF of self-capacitance at each drain, without mutual coupling. The gates
are then near-sinusoidal.

The window is the lag of G2 behind the inverse of G1. ``driver_bias`` also couples the opposite
pin's buffer output into each G2 input through 20 fF (lb into b2p, la into b2m). The G2 input
is then the capacitor-weighted sum of the d2 integrator output and a buffer output 90 degrees
ahead of it, so G2 lags by an angle set by a capacitor ratio and by the d2 amplitude, which the
trim current sets. Code 0 gives the least current and the widest window.

``amplitude_loop`` sets the tail current of all four drivers. pMOS followers on the four gate
buses pull a 50 fF node down to the deepest trough plus a threshold, against a 12 uA release.
A matched follower reads level1 less 10 uA across 12.9 um of rhigh (about 0.33 V). A
one-stage amplifier with 0.75 pF on its output drives a 24 um pMOS that feeds the tail diode,
so the tails carry 16 times its current. The trough follower reads a short trough about 0.1 V shallow,
so the gate amplitude settles near 0.45 V where the drive allows it. At ss_hot the loop runs
out of range and the gates swing about 0.3 V. Settled at the five corners, this holds the
gate peaks near the 1.32 V rating and gives the slow corners the current they need. At 1.32 V
and -40 C with typical or slow transistors, and while the loop settles after the LO starts,
the gates exceed it.

Gate bias
---------

Six copies of the switch in parallel, diode-connected and fed 54 uA, give level1. A 1.1 kohm
rppd above them gives level2, 60 mV higher, for all four buses, which puts the bus mean within
about 15 mV of the switch turn-on level. With sinusoidal gates a mean above that level opens a
second window at the other LO edge, and a mean below it narrows the main window. The source of
the replica is held at the hold common mode by a servo: a pMOS pair compares it with the
average of hp and hm and drives a 40 um nMOS sink. An 8 kohm resistor from the replica source
to ground sets the second pole of the loop, and 1.5 pF at the sink gate the first.

Switch core and hold nodes
--------------------------

Path A (rfp to hp) and B (rfm to hm) close in the P window, C (rfm to hp) and D (rfp to hm) in
the M window. The hold capacitors are 0.1 pF cap_cmim. The RF pins are terminated in 50 ohm
rppd to vcm, and an rppd divider of about 90 uA with 10 pF of decoupling sets vcm. With the
LO running it settles at 0.16 to 0.18 of VDD (0.187 to 0.221 V over the corners).

``hold_loop`` holds (hp + hm)/2 at vcm. Two matched pMOS sources (48/1.4 um) feed hp and hm
from a common gate ``ctl`` through cascodes and series clamps that limit the current once a
hold node rises about 0.12 V above vcm. Matched weak-inversion bleeds of about 0.7 to 0.9 uA
keep the loop live when the windows need no current. pMOS followers on hp and hm, averaged by
two rhigh resistors, and a matched follower on vcm feed an nMOS pair whose output is ``ctl``.
The windows then carry signal only, and the pair is symmetric. The loop was sized against
window conductances of 100 and 500 uS, but the windows give only 35 to 61 uS, where its phase
margin falls to 12.6 degrees at ff_cold (design notes).

The core is drawn by layout/mixer_core.tcl (50.4 by 22.9 um). Each series pair is one
diffusion strip. P and M, and hp and hm, are mirror images, each driver sits beside the buses
it drives, and each tail is shared by the P and M halves of its pair. The drain pins are on
TopMetal1 for the coils. The benches of signoff/hoasmix.toml simulate its capacitance-only
extraction.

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
it runs at, from blocks of the extracted netlist. It first runs the whole IP once, with the
RF at phase 0 until the loops have settled at 90 ns, then at phase 90 and then off for 40 ns
each, which gives the transistor gain to compare and the settled hold level. AC runs of the RF balun with the terminations and the core give the pin transfer, of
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

* The window is not set by the starved delay. At 8 GHz both delay-stage inverters act as
  integrators with about 90 degrees of lag, so the ratio of their starving currents moved the
  G2 fundamental by at most 5 ps. The window comes from capacitive interpolation of the
  opposite LO phase into the G2 driver inputs instead (design notes).
* The trim legs still act on the G2 inverter's current, but with the inverters near their
  rails at tt they move the window by under 0.1 ps per code.
* The driver tail current comes from an amplitude loop, not from a fixed mirror. A fixed tail
  gave 0.19 V of gate amplitude at ss_hot and put 1.59 V on the gates at ff_cold.
* The coils are 4.4 nH per half instead of 5 nH, so the tanks resonate near 8 GHz with the
  slow-corner capacitors, where the drive is weakest.
* The gate buses of G1 and G2 share one level, 60 mV above the replica, because a mean above
  the turn-on level opens a second window with sinusoidal gates.
* vcm settles at about 0.17 of VDD (0.209 V at tt), above the 0.14 of the plan.
* The hold capacitors are 0.1 pF instead of 0.25 to 0.5 pF.
* The model's kernel acts on the pin voltage in phase and in quadrature and has a separate
  hold term, where the plan had one conductance kernel acting on the difference of pin and
  hold (design notes).
* Each zero-IF bench settles once per RF level rather than once per corner, because a step
  from -30 to -6 dBm rings the hold loop for longer than a segment. The RF phase then steps
  inside that run.
