# hoasmix

hoasmix is a double-balanced passive sub-sampling downconversion mixer for the receive channel
of a 24 GHz radar, built on IHP SG13G2 with the 1.2 V MOS devices only. It converts 24.0 to
24.25 GHz RF with the third harmonic of a 7.99 to 8.08 GHz LO into a 25 MHz IF, from one supply
of 1.08 to 1.32 V at -40 to 125 C. Each of its four paths is two nMOS switches in series, one
driven by the LO and one by an inverted, delayed copy, so the AND of the two phases that forms
the sampling window is made in the switch core itself and no logic gate sits in the LO path.

Every gate is three inverting stages from its LO pin. The gate buses are AC-coupled from
their last drivers, and a replica of the switch, held at the hold common mode by a small servo,
sets their DC levels, so the gates cross at the turn-on level of the switches at every corner.
The switch core and its last drivers are drawn in Magic and simulated from their extraction.
The design converts at tt and the fast corners but loses gain at the slow corners. The open
rows are listed in `signoff/pending`, and `doc/design_notes.rst` explains them.

## Block diagram

```
 LO balun      lop  +-----------+ la,lb +-------------+ d1p,d2p +----------------+ hp  +----------+ ifp
 1:2 (bench) -------| lo_buffer |-------| delay_stage |-------->|  mixer_core    |--+--| follower |----> 2 pF
 0 dBm, 50 ohm lom  |  x2, open |       |  x2 (P, M)  | d1m,d2m | 4 drivers,     | CH +----------+
               -----|  pins     |       |  trim1:0    |-------->| 4 x 40 fF,     | hm  +----------+ ifm
                    +-----------+       +-------------+         | 8 switches     |--+--| follower |----> 2 pF
 RF balun      rfp ------------------------------------------->| (drawn)        | CH +----------+
 (bench)       rfm ------------------------------------------->|                |
 100 ohm diff.      50 ohm to vcm (bias)          g1p..g2m <---+----------------+
               iref ---> bias: vcm, RF terminations, 50 uA mirrors   gate_bias: replica, servo to hp/hm
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, 1.2 V nominal |
| vss | ground | ground and substrate |
| rfp, rfm | input | RF from a 100 ohm differential source, each pin terminated in 50 ohm to vcm (about 0.14 VDD) |
| lop, lom | input | LO from a 0 dBm, 50 ohm generator through a 1:2 balun. The pins are open (20 kohm to ground), so each sees about 0.55 V per side. |
| ifp, ifm | output | IF follower outputs, each loaded with 2 pF. The common mode is the hold common mode plus about 0.48 V. |
| iref | input | 50 uA reference current, sunk by the IP |
| trim1, trim0 | input | window trim, static CMOS levels; code 0 gives the widest window |

## Results

The figures come from one `signoff run signoff/hoasmix.toml` of this tree, in which every
bench simulated the schematic netlists of the other blocks with the capacitance-only
extraction of the drawn `mixer_core`, at the trim code of `benches/trim.inc` (code 3). One
bench at one corner is rerun with `signoff sim signoff/hoasmix.toml BENCH --corner CORNER`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain (conversion.gain_db) | at least -12 dB | -5.72 dB | -14.2 dB | -18.1 dB | -7.40 dB | -6.57 dB |
| gain spread (goal) | at most 4 dB | 12.4 dB over the corners | | | | |
| compression (conversion.gain_change_db) | -1 to +1 dB | +0.13 dB | -4.02 dB | -4.10 dB | -0.13 dB | +0.13 dB |
| main function (ifrun.gain_db) | at least -12 dB | -5.12 dB | | | | |
| offset (offset.offset_mv, 30 samples) | 20 mV at 3 sigma | 7.7 mV | | | | |
| power (power.supply_mw) | at most 30 mW | 4.90 mW | | | | |
| follower phase margin, worst level (follower_loop.pm_deg) | at least 50 deg | 69.7 deg | 71.5 deg | 75.1 deg | 62.0 deg | 65.2 deg |
| LO buffer loop (buffer_loop.pm_deg) | at least 50 deg | 79.0 deg | 76.3 deg | 81.1 deg | 79.0 deg | 83.5 deg |
| start-up (startup.settle_ns) | at most 200 ns | 54.1 ns | 51.2 ns | 63.1 ns | 18.8 ns | 38.7 ns |
| 0 dBm compression, stretch (compress0.gain_change_db) | -1 to +1 dB | -0.49 dB | | | | |
| noise figure, stretch | at most 20 dB | not built | | | | |
| model agreement | -1 to +1 dB | not built | | | | |

The project adds rows of its own from the design review. Their figures come from the same run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| conduction window (lo_window.window_ps) | 2 to 15 ps | 12.7 ps | 21.2 ps | 11.8 ps | 15.7 ps | 13.1 ps |
| window step between codes (lo_window.code_step_min_ps) | at least 0.5 ps | 0.77 ps | 0.66 ps | -3.08 ps | 1.26 ps | 1.08 ps |
| second window (lo_window.second_window_ps) | at most 0.1 ps | 0 ps | 0.57 ps | 0 ps | 0 ps | 0 ps |
| gate swing, LO 3 dB low (lo_window.low_lo_swing) | at least 0.95 | | 0.056 | | | |
| hold common mode (conversion.hold_cm_v) | -0.05 to 0.30 V | 0.059 V | 0.135 V | 0.153 V | 0.040 V | 0.030 V |
| RF level at -6 dBm (conversion.rf_level_large_dbm) | -6.1 to -5.9 dBm | -6.01 dBm | -6.01 dBm | -6.01 dBm | -6.01 dBm | -6.01 dBm |
| follower slope (follower_loop.slope_min) | at least 0.9 | 0.977 | 0.957 | 0.964 | 0.979 | 0.978 |
| gate bias servo, every supply and temperature end (gate_bias_loop.pm_deg) | at least 50 deg | 55.7 deg | 53.1 deg | 53.1 deg | 56.7 deg | 56.7 deg |
| windows per LO period at the end of start-up (startup.windows_per_period) | 0.99 to 1.01 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| windows per LO period after a disturbance (lo_divide.windows_per_period) | 0.99 to 1.01 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |

The drawn core has its own configuration, `signoff/core.toml`. Its run of this tree ended in
SIGNOFF PASS: no DRC error in the kit's KLayout deck, an LVS match of 20 devices and 14 ports,
33.7 fF of extracted wiring, and a DC track gain of 0.53 (ff_cold) to 0.82 (ss_cold) against
at least 0.5 on the extracted core. The planted layout fault, which joins the G1 and G2 buses
of P and M, is caught by LVS.

At the slow corners the gates swing only 0.3 to 0.5 V, so the lower gate peaks only tens of
mV above the turn-on level and the windows conduct too little. The gain, compression, spread
and window rows miss there. The causes and the attempts are in `doc/design_notes.rst`, and
the crossed corners (slow and fast transistors at the other supply end, and against the other
resistor and capacitor sets) are tabulated there too.

The switch gates at tt and the 25 MHz IF record at tt, both with the extracted core, are drawn
by `make plots` after a sign-off run. The layout plot is drawn by `doc/layout_png.py`.

![Switch gates at tt](doc/window_tt.png)

![IF record at tt](doc/ifrun_tt.png)

![mixer_core layout](doc/mixer_core_layout.png)

## Running it

The main job is the 25 MHz IF record at tt, which prints the conversion gain from a coherent
FFT:

```
make ifrun
```

The tests run as CI runs them, from a clean clone:

```
bash .ci/run
```

`.ci/run` installs the Python packages of `requirements.txt`, builds the netlists with
`make netlists` and the core layout with `make layout`, then runs `make check`, which is
`python3 -m pytest -q tests` followed by `signoff run` on `signoff/hoasmix.toml` and
`signoff/core.toml` side by side, and prints `signoff/pending`. One run in a clean clone took
1163 s (about 19 minutes) on 8 cores. It ended SIGNOFF OPEN for the top level and SIGNOFF PASS
for the core.

Other make targets, not run by CI: `make trim` picks the trim code at tt (target 12 ps) and
writes `benches/trim.inc`, and `make crossed` runs the shortest bench of each block at the
crossed corners of `benches/crossed_corners.toml`.

## Tools

The project needs ngspice 45, xschem, Magic, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols of the six leaf cells |
| spice/ | hoasmix.spice, the hand-written top level |
| layout/ | mixer_core.tcl, the Magic script of the drawn core |
| benches/ | ngspice decks, the bench fixture, the balun models and the crossed-corner configuration |
| measure/ | Python measurement scripts and the trim search |
| tests/ | pytest tests of measure/, their cases and the planted faults |
| signoff/ | configurations, copied limits and the pending list |
| doc/ | architecture, design notes, design review and plots |
