# lacspin

Lacspin is a current-spun Hall plate read-out channel in IHP SG13G2. A switch
matrix spins a 200 uA plate bias every 25 us, a capacitively coupled chopper
amplifier gives 60 dB from plate to output, and a ripple reduction loop
cancels the 10 kHz ripple that the chopped offsets leave. A SystemVerilog
sequencer runs the spinning, the choppers and the loop's start-up. The analog
leaves are xschem schematics on the kit's 3.3 V devices; the levels above them
are hand-written SPICE.

```
 iref ─► bias ─┬─ vcm (0.394 vdda) and reference currents to every block
               │
 plate A..D ◄─► spin ─► inp/inn ─► stage1 ──────────► stage2 ─┬─► outp/outn (10 pF each)
  (bench)      200 uA   Cin 40 pF  folded cascode      Miller   │
                          ▲        demodulator at the  CS stage │
                          │        folded nodes                 │
                          └── Cfb 40 fF ◄── feedback chopper ◄──┤
                                 ▲ in-phase gm  ▲ quadrature gm (c2), inside stage1
                                 │              │               │
                               rrl_int       rrl_int ◄── rrl_sense (c, q, common-mode trim)
 clk, rst_n, rrl_en ─► lacspin_seq (d_cosim) ─► 15 buffers ─► LevelUp ─► 15 controls + 6 complements (inv_hv)
```

`stage1` is drawn in Magic (`layout/stage1.tcl`) and its rows run on the
netlist extracted from that layout. The other blocks are schematics.

![stage1 layout](doc/plots/stage1_layout.png)

## Results

The figures below come from one whole sign-off run,
`signoff run signoff/lacspin.toml` through `.ci/run` in a clean clone of
commit 3909cf8, at the four corners of the locked limits, with `stage1` extracted from its layout
(capacitance only, parallel fingers merged by `layout/merge_fingers.py`) and
every other block a schematic with junction areas and the kit's wire-load
estimates (`cparasitic`). Every bench in the table holds `stage1`.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| gain | 59 to 61 dB | 59.54 | 59.57 | 59.59 | 59.49 | `gain` (AC, P1 held) |
| function_tt, function | 59 to 61 dB | 59.70 | 59.74 | 59.72 | 59.64 | `channel`, loop on |
| suppression | at least 30 dB | 47.4 | 50.7 | 51.4 | 45.1 | `channel`, loop off over loop on |
| settling | at most 40 periods | 15.0 | 19.0 | 16.0 | 9.0 | `channel`, loop on |
| power | at most 1.8 mW | 1.32 | | | | `channel`, plate current excluded |
| noise (estimate) | at most 20 nV/rtHz | 10.8 | 14.3 | 9.0 | 8.8 | `noise` (.noise, P1 held, chopped estimate) |
| pm_amp | at least 55 deg | 89 | 89 | 90 | 89 | `loop_amp` |
| pm_cm1 | at least 55 deg | 80 | 84 | 86 | 75 | `loop_cm1` |
| pm_cm2 | at least 55 deg | 80 | 83 | 86 | 76 | `loop_cm2` |
| pm_int | at least 55 deg | 82 | 83 | 81 | 81 | `loop_int` |
| pm_int_cm | at least 55 deg | 77 | 75 | 83 | 76 | `loop_int_cm` |
| pm_rrl | at least 55 deg | 88.6 | 88.6 | 88.8 | 88.5 | `loop_rrl` |

On the three tt mismatch seeds suppression reads 51.6, 67.9 and 41.1 dB and
settling 16.0, 16.0 and 15.0 periods. The suppression stretch (40 dB) is met
at every corner; the noise stretch (12 nV/rtHz) is missed at ss_hot. The
residual ripple, the model's agreement and the sequencer's rows are not built
yet and stand in `signoff/pending`, which CI prints. The planted fault
`gm_i_crossed` drives `pm_rrl` negative and is caught at every corner.

The noise figure is an estimate from one held .noise sweep. Device groups
ahead of the demodulators are folded from the odd harmonics of 10 kHz, the
rest are taken at 1 kHz, and the read switches' share of the blanking sample
is added. The plate's own thermal noise and its part of the blanking sample
are excluded and logged, as is the plain held figure (an upper bound, 22.9
nV/rtHz at tt in a hand run on the schematic).

The ripple loop crosses unity at 602 Hz (ss_hot), 793 Hz (ss_cold), 859 Hz
(tt) and 1228 Hz (ff_cold) in each path (`loop_rrl` log, hand runs on the
schematic). The error current after the sense chopper spreads 2.9 pA (tt) and
3.4 pA (ss_hot) at 3 sigma over 30 seeds, and 5.2 and 6.0 pA with the choppers
running (`make sense-error`, schematic), against a budget of 17 pA. The `spin`
bench (spin leaf, bias, sequencer in d_cosim, control drivers, plate model)
finds no bias switch overlap or gap and a plate current of 199.1 to 204.6 uA
at every corner (hand runs, schematic, about 23 s of CPU each).

`stage1` alone has its own configuration, `signoff/stage1.toml` (kind
analog): DRC shows no errors, LVS matches, the extracted feedback
transconductance is 2.15 uS at tt (1.89 at ss_hot, 2.42 at ff_cold) against
its own 1.6 to 2.8 uS row, and the planted layout fault (two pair units'
drains crossed) is caught by LVS. Its area is 0.446 mm2, most of it wiring
channels (`signoff/pending`).

Each block's shortest benches ran once outside CI at ten corner crossings
(`make crossings`, `doc/crossings.md`, stage1 extracted). At fast transistors
and 125 C the amplifier's held benches lose their operating point (gain 52.47
and 57.64 dB), because stage1's input nodes rest on leakage in a held bench;
every other crossing meets its rows, and the level shifters at ss, 1.08 V
into 3.6 V switch within 3.42 ns. This is not mended yet and stands in
`signoff/pending`. With the loop enabled after a long time disabled, the
ripple settles in 15.04 periods from a preset charge (`make preset-charge`)
and 15.24 periods after an `rrl_en` edge (`make restart-enable`), hand runs at
tt on the schematic (`doc/notes/preset_charge.rst`).

At tt the tone gain (59.70 dB) and the held gain (59.54 dB) agree within
0.16 dB (`doc/notes/tone_gain_vs_held_gain.rst`).

### CPU of the whole-channel bench

The channel bench runs two ngspice processes one after the other, loop on
(5.03 ms, ending ten periods after the latest settling it can judge) and loop
off (1.3 ms). CPU seconds of each run in the sign-off run above, seven channel
runs at once on eight cores:

| run | tt | ss_hot | ss_cold | ff_cold | tt seed 1 | tt seed 2 | tt seed 3 |
|---|---|---|---|---|---|---|---|
| loop on | 863 | 819 | 867 | 922 | 856 | 858 | 868 |
| loop off | 207 | 196 | 213 | 219 | 205 | 208 | 210 |

At tt this is 0.53 of the first cut's 2027 s on the same machine, not the
third that was aimed at; the attempts and where the steps go are in
`doc/notes/channel_cpu_time.rst`. The bench's own cap is 60 minutes, over three times its 18 minutes of CPU at tt.

The plots in `doc/plots/` are made by `scripts/plots.py` (`make plots
RUN=folder`) from the tt channel run of the sign-off run above: `output.png`
(output with the loop on and off), `blanking.png` (one blanking interval) and
`settle.png` (the three-tick settle release). `stage1_layout.png` comes from
`make layout-png`.

The design review and the runs that cover each of its cases are in
`doc/design_review.rst`; each design failure met on the way has a note in
`doc/notes/`.

## Where the design departs from the plan

| plan | as built | reason |
|---|---|---|
| pseudo-resistors from the input nodes to vcm | pseudo-resistors across each Cfb, a DC bias loop through the feedback chopper | the input nodes had no operating point (`doc/notes/stage1_dc_bias_loop.rst`) |
| all edges on the rising clock edge | bias switches on the falling edge, half a tick from the read edges; blanking is 2 ticks at 90 degrees and 4 at 180 | no contact ever has both bias switches on (`doc/notes/seq_bias_overlap_short.rst`) |
| sense gm about 30 nS, feedback gm 3 uS | 9.5 nS and 2.2 uS at tt | the loop's unity gain was 3.8 kHz at tt (`doc/notes/rrl_unity_gain.rst`) |
| VCM at 1.3 V within about +-0.1 V | 0.394 of vdda, 1.18 to 1.42 V | a ratio of like resistors; the supply sets the rest (`doc/notes/bias_vcm_corner.rst`) |
| one level shifter for each control | one for each of the sequencer's 15 outputs, complements made at 3.3 V by `inv_hv` | fewer level-shifter latches for the transient to resolve |
| a rising `rrl_en` applied at the next P1 read-close edge | it restarts the whole settle sequence first | the second review's case 2 |
| loop-off run released like the loop-on run | released at a zero crossing of the tone | the second review's case 1 |
| the model's plate pins as real values | `plate_a` to `plate_d` are the contact voltages into the model, and a `bias` output tells a plate model which contacts to drive | a real-valued net carries one value, not a voltage and a current |
| the model's offsets from the plan's three sources | also a blanking step and the chopped offset that the clock's charge leaves, fitted to the channel's own loop-off run at that corner, and a faster pole while Cin floats | without them the model read 72.0 dB of suppression at tt against 47.37 (`doc/notes/model_blanking_step.rst`) |

`lacspin_analog` keeps the joins that `lacspin_core` closes (feedback input,
the two common-mode loops, the two feedback transconductors' inputs, each
integrator's reset) so that the loop benches can break each loop without
touching a leaf.

## Set-up on a fresh machine

The whole channel at typical, loop on and loop off, printing its figures:

    make setup channel

The tests: the measurement scripts' unit tests, the two leaf benches (`make
leaf`), `stage1`'s layout sign-off, then the whole sign-off:

    make setup test

`make setup` installs what is missing: Debian packages for ngspice, Icarus
Verilog and xschem; numpy, pytest and matplotlib from PyPI, or from Debian's
python3-* packages where python3 is Debian's own and refuses pip (PEP 668);
KLayout's Python module for `PYTHON_EXE` (default python3). The project also
needs:

- `signoff`, the project's sign-off command, on PATH. Only a last line of
  `SIGNOFF PASS` from `signoff run signoff/lacspin.toml` counts as signed off;
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- The IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).
- Magic for the layout; `make all` draws `stage1` and extracts it with
  `signoff extract`.
- OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` with the
  ihp-sg13g2 platform, and Yosys with `read_slang`, for the sequencer's flow
  (`seq_flow`, `make seq-flow`).
- ngspice 45 with XSPICE and its `ivlng` library for d_cosim, and Icarus
  Verilog 13 built with libvvp. Debian's ngspice may lack `ivlng`; the
  machine's own build has it.

## Where things are

| path | content |
|---|---|
| `xschem/` | leaf schematics: inv_hv, bias, spin, stage1 (with both feedback transconductors), stage2, rrl_sense, rrl_int |
| `layout/` | Magic script that draws stage1 with the kit's generators, the EXTBlock fix for its rppd, the finger merge for simulation |
| `spice/` | `lacspin_core` (analog part, control drivers), `lacspin` (core and sequencer), the d_cosim wrapper |
| `rtl/` | `lacspin_seq` and its d_cosim wrapper |
| `model/` | the real-number model `lacspin_model` (it runs `lacspin_seq` itself) and its channel bench |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and timing report |
| `benches/` | ngspice decks under the locked bench names, the plate model, leaf benches; `benches/model/` the block decks that only the model needs; `benches/seq/` the sequencer's Icarus bench, reference model and reset test |
| `scripts/` | channel runner and measurements, the model's parameters, runs and residual bench, plate phase and spin checks, noise grouping and estimate, sense error spread, plots, layout picture, setup |
| `signoff/` | the project's configuration, stage1's layout configuration, the locked limits (a copy) and the pending list |
| `tests/` | unit tests, test inputs in `tests/cases/`, the planted circuit and layout faults in `tests/faults/` |
| `doc/` | block ports, design review, design notes, plots |
