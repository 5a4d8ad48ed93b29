# hoasmix

hoasmix is a double-balanced passive sub-sampling downconversion mixer for the receive channel
of a 24 GHz radar, built on IHP SG13G2 with the 1.2 V MOS devices only. It converts 24.0 to
24.25 GHz RF with the third harmonic of a 7.99 to 8.08 GHz LO into a 25 MHz IF, from one supply
of 1.08 to 1.32 V at -40 to 125 C. Each of its four paths is two nMOS switches in series, one
driven by the LO and one by an inverted, delayed copy, so the AND of the two phases that forms
the sampling window is made in the switch core itself and no logic gate sits in the LO path.

This is the first transistor cut: every block is a schematic, nothing is drawn yet, and the
design converts at the typical corner. The open rows are listed in `signoff/pending`.

## Block diagram

```
 LO balun        lop  +-----------+ lo_p +-------------+ d1p,d2p +--------------+ hp  +----------+ ifp
 (bench) --------lom--| lo_buffer |------| delay_stage |-------->|  mixer_core  |--+--| follower |----> 2 pF
  0 dBm, 50 ohm       |  x2, with | lo_m |  x2 (P, M)  | d1m,d2m | 4 drivers,   |  CH +----------+
                      |  keepers  |------|  trim1:0    |-------->| 8 switches,  | hm  +----------+ ifm
 RF balun        rfp ---+----------------------------------------->| 4 dummies    |--+--| follower |----> 2 pF
 (bench) --------rfm ---+----------------------------------------->|              |  CH +----------+
 100 ohm diff.     50 ohm to vcm (bias cell)                        +--------------+
                 iref ---> bias: vcm divider, RF terminations, 50 uA mirrors (nstarve, pbias)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, 1.2 V nominal |
| vss | ground | ground and substrate |
| rfp, rfm | input | RF from a 100 ohm differential source, each pin terminated in 50 ohm to vcm |
| lop, lom | input | LO from a 0 dBm, 50 ohm generator through a balun, each pin terminated in 50 ohm to an on-chip AC ground |
| ifp, ifm | output | IF follower outputs, each loaded with 2 pF |
| iref | input | 50 uA reference current, sunk by the IP |
| trim1, trim0 | input | window trim, static CMOS levels; code 0 gives the widest window |

## Results

Every figure comes from the schematic (no block is drawn or extracted yet), from one
`bash .ci/run` in a clean clone, whose `signoff run signoff/hoasmix.toml` simulated each bench
at each corner with the trim code of `benches/trim.inc` (code 3). One bench at one corner is
rerun with `signoff sim signoff/hoasmix.toml BENCH --corner CORNER`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain (conversion.gain_db) | at least -12 dB | -8.59 dB | -38.7 dB | -35.3 dB | -6.20 dB | -6.80 dB |
| compression (conversion.gain_change_db) | -1 to +1 dB | -0.17 dB | -0.08 dB | -3.00 dB | -0.10 dB | -0.11 dB |
| main function (ifrun.gain_db) | at least -12 dB | -8.78 dB | | | | |
| power (power.supply_mw) | at most 30 mW | 13.2 mW | | | | |
| phase margin (follower_loop.pm_deg) | at least 50 deg | 74.9 deg | 79.0 deg | 77.9 deg | 69.7 deg | 68.9 deg |
| LO buffer loops (buffer_loop.pm_deg, worst loop) | at least 50 deg | 72.2 deg | 67.3 deg | 70.8 deg | 75.9 deg | 81.0 deg |
| offset (offset.offset_mv, 30 samples) | 20 mV at 3 sigma | 8.8 mV | | | | |
| start-up (startup.settle_ns) | at most 200 ns | 147 ns | 13 ns | 176 ns | 132 ns | 138 ns |
| 0 dBm compression, stretch (compress0.gain_change_db) | -1 to +1 dB | -0.74 dB | | | | |
| noise figure, stretch | at most 20 dB | not built | | | | |
| model agreement | -1 to +1 dB | not built | | | | |

The project adds rows of its own from the design review. Their figures come from the same
runs.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| conduction window (lo_window.window_ps) | 2 to 15 ps | 20.7 ps | 0 ps | 0 ps | 19.8 ps | 22.9 ps |
| window step between codes (lo_window.code_step_min_ps) | at least 0.5 ps | 0.82 ps | 0 ps | 0 ps | 0.68 ps | 0.63 ps |
| second window (lo_window.second_window_ps) | at most 0.1 ps | 0 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| gate swing, LO 3 dB low (lo_window.low_lo_swing) | at least 0.95 | | 0.0001 | | | |
| hold common mode (conversion.hold_cm_v) | 0.12 to 0.40 V | 0.143 V | 0.266 V | 0.255 V | 0.189 V | 0.181 V |
| RF level at -6 dBm (conversion.rf_level_large_dbm) | -6.1 to -5.9 dBm | -6.01 dBm | -6.01 dBm | -6.01 dBm | -6.01 dBm | -6.01 dBm |
| windows per LO period after a disturbance (lo_divide.windows_per_period) | 0.99 to 1.01 | 1.00 | 0 | 0.06 | 1.00 | 1.00 |

At ss_cold and ss_hot the 8 GHz LO chain does not switch, so the gates stay at the rails, no
window opens and the gain collapses. That failure, the wide window and their causes are
described in `doc/design_notes.rst`, and every open row is in `signoff/pending`.

The switch gates at tt and the 25 MHz IF record at tt, both from the schematic, are drawn by
`make plots` after a sign-off run:

![Switch gates at tt](doc/window_tt.png)

![IF record at tt](doc/ifrun_tt.png)

## Running it

The main job is the 25 MHz IF record at tt, which prints the conversion gain from a coherent
FFT:

```
make ifrun
```

The tests run as CI runs them, from a clean clone with `../shared` beside it:

```
bash .ci/run
```

`.ci/run` installs the Python packages of `requirements.txt`, builds the netlists with
`make netlists`, then runs `make check`, which is `python3 -m pytest -q tests` followed by
`signoff run signoff/hoasmix.toml`, and prints `signoff/pending`. One run in a clean clone took
764 s (about 13 minutes) on 8 cores, most of it in the 300 ns start-up runs.

## Tools

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the
sign-off command installed on the machine. Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols of the five leaf cells |
| spice/ | hoasmix.spice, the hand-written top level |
| benches/ | ngspice decks, the bench fixture and the balun models |
| measure/ | Python measurement scripts and the trim search |
| tests/ | pytest tests of measure/, their cases and the planted faults |
| signoff/ | configuration, copied limits and the pending list |
| doc/ | design notes, design review and the architecture as built |
