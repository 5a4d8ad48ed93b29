Design notes
============

Each note records a design failure met while building the first transistor cut, its cause and
the fix. Figures are from schematic-level ngspice runs at tt. Where a note names a bench, the
figure comes from ``signoff sim signoff/hoasmix.toml BENCH --corner tt``. The other figures come
from stand-alone ngspice decks of the cells and their loads, which are not kept in the project.

Gate edges slower than planned
------------------------------

The plan budgeted 25 ps (0 to 100 %) for the last-driver edges at tt. A chain of fan-out-1
inverters in the kit's PSP models gives 25 ps of delay and 30 to 37 ps from 10 to 90 % at tt,
and 42 ps of delay at ss_cold. The last drivers were sized for a fan-out below 2 into the
switch gates, which gives 32 ps at tt. The window budget uses the measured edge.

Window set by an extra stage
----------------------------

With the delayed path one stage longer than the direct path, t50 is never shorter than one
inverter delay, about 26 ps at tt with every trim leg on. Three attempts were made to bring the
window to 10 ps.

1. A fixed load on the direct inverter (20 to 40 fF) slowed d1 so much that it no longer
   reached the rails within the 62 ps half period.
2. A pass gate ahead of the direct inverter matched the stage count and gave 11.2, 7.1, 2.8 and
   0.4 ps for codes 0 to 3 with ideal 30 ps LO edges, but with the real LO buffer the pass-gate
   node swung only 0.2 to 0.9 V and the gates stopped toggling.
3. A delayed path taken from the opposite LO phase through a pull-up-starved inverter kept the
   stage counts equal, but the starved pull-up could not charge d2 past 0.4 V in the time the
   opposite phase stays low.

4. With the keeper and the damped decoupling in place, the direct inverter was halved
   (3.5/2 um) to slow d1 instead of loading it. G1 then no longer had a full rising edge at tt.

The first cut keeps the plan's topology without a load on the direct inverter, and measures
20.7 ps at code 3 with ``signoff sim signoff/hoasmix.toml lo_window --corner tt``. The
``window`` row stays open with that figure.

Starving legs against a long reference
--------------------------------------

The reference diode of the bias cell is 10/2 um. Mirrored into 0.13 um starving legs it gave a
poorly defined current that did not track over corners. The bias cell now feeds a 1/0.13 um
diode at 50 uA (``nstarve``), which the legs match in length.

LO chain dividing by two
------------------------

With the 1 nH bond wire of the bench and 22 pF of bare decoupling, the supply rings near 1 GHz
for tens of nanoseconds. The LO buffers then settled into toggling at half the LO rate, which
an ideal supply did not show. Two changes fixed it at tt: a second 22 pF decoupling branch in
series with about 6 ohm damps the ring, and a keeper inverter driven from the opposite phase
holds the two buffer outputs complementary. Both chains now toggle at the LO rate from about
3 ns after the start.

Floating hold nodes at the operating point
------------------------------------------

The hold nodes have no DC path besides the switches, and the operating point at the start of a
transient left them near 0.8 V, above the switch turn-on level, where they decayed only slowly.
Every bench now starts the hold nodes at 0.25 VDD.

LO chain at the slow corners
----------------------------

At ss_cold and ss_hot the LO buffer does not switch at all, with either LO level. A self-biased
inverter driving its own copy has a gain of about 0.5 at 8 GHz there. The rows at those corners
are open in signoff/pending with their figures. The start-up row passes at ss_hot with 176 ns
against 200 ns, but a run before the LO source of the benches gained its cycle-dropping term
gave 260 ns there, so that corner has little margin while the LO chain does not switch.

Slow recovery after an LO disturbance
-------------------------------------

The ``lo_divide`` bench drops every other LO cycle for the first 2 ns and dips the supply by
about 90 mV for 100 ps at 8 ns. At tt the chains return to one window per LO period about 5 ns
after the cycles come back and about 7 ns after the dip, because the AC-coupled self-biased
stages restore their bias through 1.2 pF and 10 kohm. Between those times the chains toggle at
a quarter to a half of the LO rate, and the keeper does not prevent it. The row ``no_divide``
counts the windows from 18 to 20 ns, so it checks that the chains come back, not how fast.
