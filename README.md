# hoasmix

hoasmix is a double-balanced passive sub-sampling downconversion mixer for the receive channel
of a 24 GHz radar, built on IHP SG13G2 with the 1.2 V MOS devices only. It converts 24.0 to
24.25 GHz RF with the third harmonic of a 7.99 to 8.08 GHz LO into a 25 MHz IF, from one supply
of 1.08 to 1.32 V at -40 to 125 C. Each of its four paths is two nMOS switches in series, one
driven by the LO and one by an inverted, delayed copy, so the AND of the two phases that forms
the sampling window is made in the switch core itself and no logic gate sits in the LO path.

Each gate bus is driven by a tuned nMOS differential pair with a cascode and a drain coil, so
the gates swing near-sinusoidally by about 0.4 to 0.5 V around the switch turn-on level at
every corner. A loop on the drivers' tail current holds that amplitude, and a second loop holds
the hold nodes at the RF common level so that the windows carry signal only. The window is the
lag of G2 behind the inverse of G1, made by adding a small share of the opposite LO phase to
the G2 driver inputs. The switch core and its drivers are drawn in Magic and simulated from
their extraction; the coils are lumped models in the top level.

## Block diagram

```
 LO balun    lop  +-----------+ la,lb +-------------+ d1p..d2m +--------------------+ hp  +----------+ ifp
 1:2 (bench) -----| lo_buffer |---+---| delay_stage |--------->| mixer_core (drawn) |--+--| follower |----> 2 pF
 0 dBm       lom  |  x2, pins |   |   |  x2 (P, M)  |          | 4 tuned pairs,     | CH  +----------+
             -----|  at vdd/2 |   |   |  trim1:0    |  b1p..   | 8 switches         | hm  +----------+ ifm
                  +-----------+   +-->| driver_bias |--------->|                    |--+--| follower |----> 2 pF
 RF balun    rfp --------------------------------------------->| o1p..o2m  g1p..g2m | CH  +----------+
 (bench)     rfm --------------------------------------------->+---+-----------+----+
 100 ohm diff.   50 ohm to vcm (bias)        drain coils 4.4 nH, Q 8   |  amplitude_loop: tail current
                                             (lumped, top level)       |  gate_bias: bus levels
             iref ---> bias: vcm, RF terminations, mirrors            hold_loop: hp, hm held at vcm
```

## Results

The figures below come from one clean-clone `bash .ci/run` of commit 70c932b (the whole
`signoff run signoff/hoasmix.toml`, trim code 3). The switch core and its drivers are the
capacitance-only extraction of the drawn core and every other block is its schematic
("extracted core"); the loop benches simulate their cell alone ("schematic"). Every zero-IF
figure is read from one transient per RF level once the loops have settled (phase 0 until
90 ns, then a segment for each further RF phase), and its settling row compares it with the
same read taken 15 ns earlier. The hold loop phase margins in the table are the worst at
each corner's supply and temperature ends, all at a window conductance of 40 uS, near the 35
to 61 uS that the model bench measures; at 100 and 500 uS the margin is 58.9 degrees or more.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| Conversion gain, zero IF, -30 dBm | at least -12 dB | -2.06 dB | -3.48 dB | -5.52 dB | -1.69 dB | -4.26 dB | extracted core |
| Gain less the same read 15 ns earlier | -0.05 to +0.05 dB | -0.009 dB | -0.004 dB | +0.005 dB | +0.001 dB | -0.027 dB | extracted core |
| Gain at -6 dBm less small-signal gain | -1 to +1 dB | -0.19 dB | -0.26 dB | -0.73 dB | -0.18 dB | -0.54 dB | extracted core |
| 25 MHz IF gain, coherent FFT | at least -12 dB | -2.33 dB |  |  |  |  | extracted core |
| Offset, 30 mismatch samples, 3 sigma | 20 mV | 7.8 mV |  |  |  |  | extracted core |
| Supply power | at most 30 mW | 6.47 mW |  |  |  |  | extracted core |
| Follower phase margin into 2 pF | at least 50 deg | 69.7 deg | 71.5 deg | 75.1 deg | 62.0 deg | 65.2 deg | schematic |
| Start-up of the IF common mode | at most 200 ns | 105 ns | 132 ns | 140 ns | 71 ns | 75 ns | extracted core |
| Model gain less transistor gain | -1 to +1 dB | +0.21 dB | +0.25 dB | +0.15 dB | +0.04 dB | -0.12 dB | extracted core |
| Window peak over the turn-on level | at least 160 mV | 179 mV | 152 mV | 124 mV | 178 mV | 137 mV | extracted core |
| Conduction window | 2 to 15 ps | 16.4 ps | 16.3 ps | 14.5 ps | 18.2 ps | 19.8 ps | extracted core |
| Hold pole | at least 160 MHz | 51 MHz | 62 MHz | 45 MHz | 49 MHz | 41 MHz | extracted core |
| Hold common mode | -0.05 to 0.30 V | 0.214 V | 0.196 V | 0.197 V | 0.226 V | 0.223 V | extracted core |
| Largest thin-oxide device voltage, -6 dBm | at most 1.32 V | 1.271 V | 1.148 V | 1.081 V | 1.672 V | 1.470 V | extracted core |
| Hold loop phase margin | at least 50 deg | 17.3 deg | 20.9 deg | 20.9 deg | 12.6 deg | 12.6 deg | schematic |
| Noise figure, estimate (stretch) | at most 20 dB | 34.1 dB |  |  |  |  | extracted core |

The gain spread over the corners is 3.83 dB against 4 dB, with the highest gain at ff_cold
(1.32 V, -40 C). The window is wider than its row allows and the trim barely moves it, the
window peak misses at ss_cold, ss_hot and ff_hot, the hold pole is 41 to 62 MHz, the hold loop
has 12.6 to 20.9 degrees of margin at the window conductance it sees, and the stress row, read
9.4 to 10 ns after the LO starts, gives 1.67 V on a driver cascode at ff_cold; at tt too the
devices exceed 1.32 V earlier in the start, while the amplitude loop settles. Every open row is
in `signoff/pending` with its figure, and `doc/design_notes.rst` records the attempts.
`doc/datasheet.rst` is the user guide, with the pins, the coils you must draw and every row at
each corner.

The drawn core has its own configuration, `signoff/core.toml`. Its run ends in SIGNOFF PASS:
no DRC error in the kit's KLayout deck, an LVS match (30 devices, 23 ports), and a DC track
gain on the extracted core within its row. The planted layout fault, which joins the G1 and
G2 buses of P and M, is caught by LVS. The planted circuit faults are a follower whose Miller
capacitor returns to vss, caught by the phase margin row, and a delay stage whose starving
mirror is fed from vdd, aimed at the row `trim_window`.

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
`make netlists`, the core layout with `make layout` and the model with `make model`, then
runs `make check`, which is `python3 -m pytest -q tests` followed by `signoff run` on
`signoff/hoasmix.toml` and `signoff/core.toml` side by side, and prints `signoff/pending`.
A clean-clone run of commit 70c932b with an empty HOME took 4752 s (79 minutes) on 8 cores.
Its `signoff run signoff/core.toml` ended SIGNOFF PASS and its top-level run SIGNOFF OPEN,
with everything that failed on `signoff/pending`. The zero-IF, 0 dBm, 25 MHz IF, model and
window benches use the trapezoidal rule at a 2 ps step, which reads the gain within 0.02 dB of
gear's rule at 1 ps in half the time (`doc/design_notes.rst`). Each zero-IF bench runs 130 ns
at -30 dBm and 240 ns at -6 or 0 dBm, because the loops settle only after about 75 ns at
ff_cold.

Other make targets, not run by CI: `make trim` picks the trim code at tt (target 12 ps) and
writes `benches/trim.inc`, `make crossed` runs the shortest bench of each block at the
crossed corners of `benches/crossed_corners.toml`, `make model-curves` runs the model for the
25 MHz IF spectrum and the compression curve from the parameters of a sign-off run, and
`make plots` draws the datasheet plots.

## Tools

The project needs ngspice 45, xschem, Magic, Verilator 5, the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols of the nine leaf cells |
| spice/ | hoasmix.spice, the hand-written top level |
| layout/ | mixer_core.tcl, the Magic script of the drawn core |
| benches/ | ngspice decks, the bench fixture, the balun models and the crossed-corner configuration |
| measure/ | Python measurement scripts, the trim search and the noise folding |
| model/ | the real-number model, its Verilator testbench and runner, and the model bench with its decks |
| tests/ | pytest tests of measure/ and model/, their cases and the planted faults |
| signoff/ | configurations, copied limits and the pending list |
| doc/ | datasheet, architecture, design notes, design review and plots |
