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
 RF balun    rfp ---------------------------------------------->|  o1p..o2m  g1p..g2m | CH  +----------+
 (bench)     rfm ---------------------------------------------->+---+-----------+----+
 100 ohm diff.   50 ohm to vcm (bias)        drain coils 4.4 nH, Q 8   |  amplitude_loop: tail current
                                             (lumped, top level)       |  gate_bias: bus levels
             iref ---> bias: vcm, RF terminations, mirrors            hold_loop: hp, hm held at vcm
```

## Pins and results

`doc/datasheet.rst` is the user guide: pins, operating conditions, every row of the
specification and of the project with its limit and its figure at each corner, the curves and
the model. The figures there come from `signoff sim` runs of this tree with the extracted
switch core and name their runs.

At 30 ns the gain is -4.75 dB at tt, -11.1 dB at ss_cold, -14.9 dB at ss_hot, -7.89 dB at
ff_cold and -6.18 dB at ff_hot, so the gain row misses at ss_hot, and compression misses at
both slow corners. The real-number model's gain lies -0.19 to +0.50 dB from the transistors'
at the five corners. The noise figure, a stretch row, is estimated at 37.7 dB at tt.

The drawn core has its own configuration, `signoff/core.toml`. Its run ends in SIGNOFF PASS:
no DRC error in the kit's KLayout deck, an LVS match, and a DC track gain on the extracted
core within its row. The planted layout fault, which joins the G1 and G2 buses of P and M, is
caught by LVS. The planted circuit faults are a follower whose Miller capacitor returns to
vss, caught by the phase margin row, and a delay stage whose starving mirror is fed from vdd,
caught by the row `trim_window`.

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
A run of commit 89e928c in a clean clone with an empty HOME took 3191 s (53 minutes) on 8
cores, over the 30 minutes that CI aims at. It ended SIGNOFF OPEN for the top level and
SIGNOFF PASS for the core. The zero-IF transients run 30 ns each, because at 12 ns the hold
common mode was still settling, and a whole-IP transient advances only about 0.3 ns per CPU
second. The planted faults took 623 s of that run, most of it the delay-stage fault rerunning
the five transients of `lo_window` at tt. That fault is now aimed at the one-transient
`trim_window` bench.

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
| cells/ | xschem schematics and symbols of the six leaf cells |
| spice/ | hoasmix.spice, the hand-written top level |
| layout/ | mixer_core.tcl, the Magic script of the drawn core |
| benches/ | ngspice decks, the bench fixture, the balun models and the crossed-corner configuration |
| measure/ | Python measurement scripts, the trim search and the noise folding |
| model/ | the real-number model, its Verilator testbench and runner, and the model bench with its decks |
| tests/ | pytest tests of measure/ and model/, their cases and the planted faults |
| signoff/ | configurations, copied limits and the pending list |
| doc/ | datasheet, architecture, design notes, design review and plots |
