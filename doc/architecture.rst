Architecture as built
=====================

hoasmix is a double-balanced passive sub-sampling downconversion mixer on IHP SG13G2. It
converts 24.0 to 24.25 GHz RF with the third harmonic of a 7.99 to 8.08 GHz LO into a 25 MHz
IF, from one 1.08 to 1.32 V supply at -40 to 125 C. Each of the four paths is two series nMOS
switches, G2 on the RF side and G1 on the hold side, and conducts only while both gates are
above the switch turn-on level. This page describes the design as it stands and where it
departs from the original plan.

Signal path
-----------

The LO arrives from a 0 dBm, 50 ohm generator through a bench balun. Each LO pin is terminated
in 50 ohm to an on-chip AC ground and feeds its own ``lo_buffer``: two AC-coupled inverters,
each self-biased by a feedback resistor, then three tapered inverters. The buffer inverts, so
lom feeds the P phase ``lo_p`` and lop feeds ``lo_m``. A keeper inverter of a quarter of the
output driver, driven from the opposite phase, holds each buffer output complementary to the
other.

Each phase drives one ``delay_stage``. The direct path is one inverter to d1. The delayed path
is an inverter whose pull-down is starved by binary nMOS legs (base 16 um, then 3 and 6 um
switched by trim0 and trim1), then one inverter to d2. The ``mixer_core`` holds four inverting
last drivers, so G1 = LO delayed and G2 = NOT LO delayed further, and the window runs from the
rising edge of G1 to the starved falling edge of G2. Both edges come from the rising edge of
the same phase.

Path A (rfp to hp) and B (rfm to hm) close in the P window, C (rfm to hp) and D (rfp to hm) in
the M window. The switches are 2/0.13 um, the hold-side dummies 1/0.13 um, driven by the
complementary phase d1. Hold capacitors are 0.3 pF cap_cmim. A two-stage Miller follower with a
pMOS input pair buffers each hold node into 2 pF.

The ``bias`` cell sinks iref into a long nMOS diode that feeds a pMOS diode for the followers
(``pbias``) and a short nMOS diode for the starving legs (``nstarve``), both at 50 uA. An rppd
divider sets vcm to a quarter of VDD with 10 pF of decoupling, and holds the 50 ohm RF
terminations. The top level adds 22 pF of supply decoupling and a second 22 pF in series with
about 6 ohm.

Departures from the plan
------------------------

The figures below are schematic results at tt. The gate edges, t50 and windows come from the
``lo_window`` bench of ``signoff sim signoff/hoasmix.toml lo_window --corner tt``. The inverter
delays come from stand-alone ngspice decks of inverter chains.

* The plan asked for last-driver edges of 25 ps at tt. A fan-out-1 inverter here has 30 ps from
  10 to 90 %, so the gate edges are about 32 ps (0 to 100 %) at tt.
* The extra stage of the delayed path makes t50 at least one inverter delay, about 26 ps at tt
  with all trim legs on. A fixed load on the direct inverter cannot make up for it at 8 GHz, and
  a pass gate in the direct path and a delayed path taken from the opposite phase both failed
  to swing the gates at 8 GHz. The measured window at tt is 20.7 to 23.8 ps over the codes.
* The switches use the minimum length. The window then depends on a turn-on level near
  0.61 VDD at tt, which narrows it by about 5 ps compared with a longer switch.
* The keeper between the LO phases and the damped decoupling branch were added because the LO
  chains otherwise fall into dividing by two at 8 GHz after the bond-wire resonance rings.
* At ss_cold and ss_hot a fan-out-1 inverter delay is 42 ps against a 62 ps half period, and
  the LO chain does not switch.
