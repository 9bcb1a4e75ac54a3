# lacspin

Lacspin is a current-spun Hall plate read-out channel in IHP SG13G2. A switch
matrix spins a 200 uA plate bias every 25 us, a capacitively coupled chopper
amplifier gives 60 dB from plate to output, and a ripple reduction loop
cancels the 10 kHz ripple that the chopped offsets leave. A SystemVerilog
sequencer runs the spinning, the choppers and the loop's start-up. The analog
leaves are xschem schematics on the kit's 3.3 V devices; the levels above them
are hand-written SPICE.

```
 iref ─► bias ─┬─ vcm and reference currents to every block
               │
 plate A..D ◄─► spin ─► inp/inn ─► stage1 ──────────► stage2 ─┬─► outp/outn (10 pF each)
  (bench)      200 uA   Cin 40 pF  folded cascode      Miller   │
                          ▲        demodulator at the  CS stage │
                          │        folded nodes                 │
                          └── Cfb 40 fF ◄── feedback chopper ◄──┤
                                      ▲ in-phase  ▲ quadrature  │
                                    rrl_gm      rrl_gm (c2)     │
                                      ▲           ▲             │
                                    rrl_int     rrl_int ◄── rrl_sense (c, q)
 clk, rst_n, rrl_en ─► lacspin_seq (d_cosim) ─► buffers ─► LevelUp ─► 22 switch controls
```

## Results

Every figure below comes from a schematic simulation with junction areas and
the kit's wire-load estimates (`cparasitic`) on the nets that matter; nothing
is extracted yet. All of them come from one whole sign-off run,
`signoff run signoff/lacspin.toml` in a clean clone through `.ci/run`, at the
four corners of the locked limits.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| gain | 59 to 61 dB | 59.84 | 59.85 | 59.85 | 59.83 | `gain` (AC, P1 held) |
| function_tt, function | 59 to 61 dB | 60.35 | 60.36 | 60.35 | 60.31 | `channel`, loop on |
| suppression | at least 30 dB | 58.1 | 57.7 | -3.5 | 57.3 | `channel`, loop off over loop on |
| settling | at most 40 periods | 14.0 | 19.0 | none | 9.0 | `channel`, loop on |
| power | at most 1.8 mW | 1.40 | | | | `channel`, plate current excluded |
| noise (estimate) | at most 20 nV/rtHz | 21.5 | 26.6 | 18.7 | 18.2 | `noise` (.noise, P1 held) |
| pm_amp | at least 55 deg | 90 | 90 | 90 | 90 | `loop_amp` |
| pm_cm1 | at least 55 deg | 97 | 101 | 103 | 91 | `loop_cm1` |
| pm_cm2 | at least 55 deg | 84 | 87 | 90 | 81 | `loop_cm2` |
| pm_int | at least 55 deg | 90 | 90 | 90 | 90 | `loop_int` |
| pm_int_cm | at least 55 deg | 94 | 93 | 107 | 92 | `loop_int_cm` |
| pm_rrl | at least 55 deg | 88 | 88 | none | 88 | `loop_rrl` |

The ripple loop's unity gain is 603 Hz (ss_hot), 859 Hz
(tt) and 1229 Hz (ff_cold) in each path (`loop_rrl`). At ss_cold the
quadrature path of the ripple loop does not cancel, and the held loop bench
finds no crossing there; on three tt mismatch seeds the loop leaves 19 to
58 mV of ripple (suppression 6.0 to 10.5 dB, settling 9 to 12 periods, tone
gain 60.35 to 60.36 dB). These and the other open items are in
`signoff/pending`.

The mismatch rows, the residual ripple, the model and the logic's own benches
are listed with their reasons in `signoff/pending` too, which CI prints. The
design review and the runs that cover each of its cases are in
`doc/design_review.rst`; each design failure met on the way has a note in
`doc/notes/`.

The whole-channel bench runs two ngspice processes one after the other, loop
on (5.5 ms) and loop off (1.5 ms). In the same sign-off run at tt the loop-on
run took 1579 s and the loop-off run 418 s of CPU on one core (26 and 7
minutes; 26 to 28 and 6 to 7 minutes at the other corners and seeds, seven
channel runs at once on eight cores), over the plan's 12 minutes a corner
(`doc/notes/channel_cpu_time.rst`).

The plots in `doc/plots/` are made by `scripts/plots.py` (`make plots
RUN=folder`): `output.png` (output with the loop
on and off), `blanking.png` (one blanking interval) and `settle.png` (the
three-tick settle release). They come from the tt channel run of
`signoff sim signoff/lacspin.toml channel --samples 0`, before the wire-load
estimates of bias, rrl_sense and rrl_gm were added.

## Where the design departs from the plan

| plan | as built | reason |
|---|---|---|
| pseudo-resistors from the input nodes to vcm | pseudo-resistors across each Cfb, a DC bias loop through the feedback chopper | the input nodes had no operating point (`doc/notes/stage1_dc_bias_loop.rst`) |
| read switches open one tick before a boundary | they open two ticks before it, one tick before the bias make | the make reached the input capacitors (`doc/notes/seq_read_open_hazard.rst`) |
| sense gm about 30 nS, feedback gm 3 uS | 9.5 nS and 2.2 uS at tt | the loop's unity gain was 3.8 kHz at tt (`doc/notes/rrl_unity_gain.rst`) |
| both `rrl_gm` inside `stage1` | beside `stage1` in `lacspin_analog` | they move into `stage1` when it is drawn |
| a rising `rrl_en` applied at the next P1 read-close edge | it restarts the whole settle sequence first | the second review's case 2 |
| loop-off run released like the loop-on run | released at a zero crossing of the tone | the second review's case 1 |

`lacspin_analog` keeps five joins that `lacspin_core` closes (feedback input,
the two common-mode loops, the two feedback transconductors' inputs) so that
the loop benches can break each loop without touching a leaf.

## Set-up on a fresh machine

The whole channel at typical, loop on and loop off, printing its figures:

    make setup channel

The tests: the measurement scripts' unit tests, the two leaf benches (`make
leaf`), then the whole sign-off:

    make setup test

`make setup` installs what is missing (Debian packages for ngspice, Icarus
Verilog and xschem; numpy, pytest and matplotlib from PyPI). The project also
needs:

- `signoff`, the project's sign-off command, on PATH. Only a last line of
  `SIGNOFF PASS` from `signoff run signoff/lacspin.toml` counts as signed off;
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- The IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).
- ngspice 45 with XSPICE and its `ivlng` library for d_cosim, and Icarus
  Verilog 13 built with libvvp. Debian's ngspice may lack `ivlng`; the
  machine's own build has it.

## Where things are

| path | content |
|---|---|
| `xschem/` | leaf schematics: bias, spin, stage1, stage2, rrl_sense, rrl_int, rrl_gm |
| `spice/` | `lacspin_core` (analog part, control drivers), `lacspin` (core and sequencer), the d_cosim wrapper |
| `rtl/` | `lacspin_seq` and its d_cosim wrapper |
| `benches/` | ngspice decks under the locked bench names, the plate model, leaf benches |
| `scripts/` | channel runner and measurements, plate phase check, noise grouping, plots, setup |
| `signoff/` | the project's configuration, the locked limits (a copy) and the pending list |
| `tests/` | unit tests, test inputs in `tests/cases/`, the planted fault in `tests/faults/` |
| `doc/` | block ports, design review, design notes, plots |
| `tools/sch_draw.py` | places a device list on an xschem sheet; the first cut of each leaf was placed with it, and the sheets are the sources since |
