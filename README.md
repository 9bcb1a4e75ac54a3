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
`signoff run signoff/lacspin.toml` on commit cf01e2c, at the four corners of
the locked limits, which ended SIGNOFF PASS. It ran with `stage1`
extracted from its layout (capacitance only, parallel fingers merged by
`layout/merge_fingers.py`) and every other block a schematic with junction
areas and the kit's wire-load estimates (`cparasitic`). Every analog bench in the table holds `stage1`. The residual
ripple comes from the model, fed by block decks on transistors.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| gain | 59 to 61 dB | 59.54 | fails: input pair off; 59.57 with rshunt | 59.59 | 59.49 | `gain` (AC, P1 held) |
| function_tt, function | 59 to 61 dB | 59.70 | 59.74 | 59.72 | 59.64 | `channel`, loop on |
| suppression | at least 30 dB | 47.41 | 50.73 | 51.38 | 45.16 | `channel`, loop off over loop on |
| settling | at most 40 periods | 15.04 | 19.04 | 16.04 | 9.04 | `channel`, loop on |
| model_agreement | at most 2 dB | 0.89 | 0.09 | 1.57 | 0.27 | `channel`, model against transistors |
| power | at most 1.8 mW | 1.331 | | | | `channel`, plate current excluded |
| noise (estimate) | at most 20 nV/rtHz | 10.8 | 14.3 | 9.0 | 8.8 | `noise` (.noise, P1 held, chopped estimate) |
| pm_amp | at least 55 deg | 89.3 | 89.4 | 89.5 | 89.2 | `loop_amp` |
| pm_cm1 | at least 55 deg | 66.5 | 69.6 | 73.4 | 62.6 | `loop_cm1` (double injection) |
| pm_cm2 | at least 55 deg | 89.1 | 91.5 | 92.4 | 86.2 | `loop_cm2` |
| pm_int | at least 55 deg | 81.9 | 83.0 | 81.5 | 80.9 | `loop_int` |
| pm_int_cm | at least 55 deg | 76.8 | 75.1 | 82.6 | 75.7 | `loop_int_cm` |
| pm_rrl | at least 55 deg | 88.6 | 88.6 | 88.8 | 88.5 | `loop_rrl` |

On the three tt mismatch seeds suppression reads 43.79, 45.97 and 36.70 dB
and settling 16.04, 16.04 and 14.04 periods. The residual ripple over the 30
tt seeds is 0.029 to 0.328 uV at the plate (mean 0.153 uV), against 40 uV
(`residual`, model), and 0.453 uV at worst over 100 seeds (`make
residual-seeds`, an earlier design, `doc/model_records.md`). The suppression stretch (40 dB) is met at every corner;
the noise stretch (12 nV/rtHz) is missed at ss_hot. The sequencer's rows are
met: `seq_bench` 0 failures, `seq_reset` 0 unknown outputs, `seq_flow` no
route violation and setup and hold slack of 467.89 and 0.294 ns at the slow
corner and 468.38 and 0.124 ns at the fast one, each with a 5% derate. The
three planted faults are caught: `gm_i_crossed` drives `pm_rrl` negative at
every corner, `sense_trim_after_chopper` lifts the residual ripple over its
limit, and `seq_read_open_late` gives `seq_bench` failures.

Two rows of the project's own guard the suppression's reference:
`reference_drift` (every corner) and `reference_drift_mismatch` (the three
tt seeds) hold the loop-off run's 10 kHz ripple in its first and last
measured periods within 0.5 dB, printed by `channel` as
`reference_drift_db`. In the sign-off run on cf01e2c it reads 0.057,
0.028, 0.049 and 0.056 dB at tt, ss_hot, ss_cold and ff_cold and 0.007,
0.004 and 0.004 dB on the three seeds.

The model (`model/lacspin_model.sv`) takes every parameter from block decks
that the `channel` and `residual` benches run at their own corner and sample
(`scripts/model_params.py`). Its suppression agrees with the transistors'
within 0.09 to 1.57 dB at the corners. On the mismatch seeds it reads 32.18,
41.92 and 40.13 dB against 43.79, 45.97 and 36.70 dB, which the locked row does
not judge; that gap and the seeds' nominal held decks are listed in
`signoff/pending`. The blanking step and the clocked offset that the channel
bench fits are explained in `doc/notes/model_blanking_step.rst`. The datasheet,
`doc/datasheet.md`, gathers the figures and curves. Records too long for CI
run on the model as make targets that write `doc/model_records.md`: the output
spectrum with the loop on and off (`make model-spectrum`) and the residual
over 100 seeds (`make residual-seeds`); `make model` prints the model's
parameters, its tone gain and its noise at one corner.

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
running (`make sense-error`, schematic), against a budget of 17 pA.

Three checks that no locked row judges have rows of the project's own in
`signoff/lacspin.toml`, so that `signoff run` runs them. The `spin` bench
(spin leaf, bias, sequencer in d_cosim, control drivers, plate model) is
judged by `scripts/spin_check.py`, which also fails the run on a gap with no
bias switch on or on a plate still moving at a read-close edge. The
`sense_error` rows hold the mean and 3 sigma of ten fixed mismatch seeds at
each corner within the 17 pA budget. The `bias_leaf` row holds VCM at 0.394
of vdda within 2%. The figures come from the sign-off run on cf01e2c
(`signoff run signoff/lacspin.toml` in the working tree, schematic); the CPU
figures come from earlier `signoff sim signoff/lacspin.toml BENCH --corner C`
runs, user and system time of that whole command on a machine shared with
other simulations.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| spin_overlap | at most 0 ticks | 0 | 0 | 0 | 0 |
| plate_current_low | at least 180 uA | 200.56 | 199.60 | 199.10 | 201.81 |
| plate_current_high | at most 220 uA | 203.28 | 202.31 | 201.77 | 204.60 |
| sense_error_in_phase | -17 to 17 pA | -0.93 to 1.83 | -1.09 to 2.10 | -0.99 to 1.92 | -0.91 to 1.80 |
| sense_error_quadrature | -17 to 17 pA | -1.96 to 2.44 | -2.44 to 2.99 | -1.84 to 2.32 | -1.84 to 2.32 |
| vcm_ratio | 0.38612 to 0.40188 | 0.39408 | 0.39409 | 0.39422 | 0.39406 |

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `spin`, CPU s | 30.3 | 24.5 | 30.4 | 29.2 |
| `sense_error`, ten samples, CPU s | 35.0 | 29.3 | 40.3 | 47.6 |
| `bias_leaf`, CPU s | 1.2 | 1.2 | 1.2 | 1.2 |

`stage1` alone has its own configuration, `signoff/stage1.toml` (kind
analog): DRC shows no errors, LVS matches, the extracted feedback
transconductance is 2.15 uS at tt (1.89 at ss_hot, 2.42 at ff_cold) against
its own 1.6 to 2.8 uS row, and the planted layout fault (two pair units'
drains crossed) is caught by LVS. Its area is 0.446 mm2, most of it wiring
channels (`signoff/pending`).

Each block's shortest benches ran once outside CI at ten corner crossings
(`make crossings` on cf01e2c, `doc/crossings.md`, stage1 extracted). Every
crossing meets its rows; pm_cm1 is lowest at ff, 3.0 V and 125 C (59.73 deg),
and the level shifters at ss, 1.08 V into 3.6 V switch within 3.42 ns. At
125 C the held benches' operating point rests on the simulator's rshunt,
because stage1's input nodes rest on leakage, in the chip as in a held bench;
this is not mended yet and stands in `signoff/pending`. A current-limited DC path across Cfb was drawn and run,
but it rectified the chopped output into the input nodes and was not landed
(`doc/notes/stage1_dc_path_attempt.rst`). With the loop enabled after a long time disabled, the
ripple settles in 15.04 periods from a preset charge (`make preset-charge`)
and 15.24 periods after an `rrl_en` edge (`make restart-enable`), hand runs at
tt on the schematic (`doc/notes/preset_charge.rst`).

At tt the tone gain (59.70 dB) and the held gain (59.54 dB) agree within
0.16 dB (`doc/notes/tone_gain_vs_held_gain.rst`).

### CPU of the whole-channel bench

The channel bench runs two ngspice processes one after the other, loop on
(5.03 ms, ending ten periods after the latest settling it can judge) and loop
off (1.3 ms), then the model's block decks and its two Icarus runs (about 35 s
at tt). CPU seconds of each ngspice run in `.ci/run` in a clean clone of
472987b (the circuit of cf01e2c, stage1 extracted), seven channel runs at
once on eight cores with nothing else simulating:

| run | tt | ss_hot | ss_cold | ff_cold | tt seed 1 | tt seed 2 | tt seed 3 |
|---|---|---|---|---|---|---|---|
| loop on | 1800 | 1833 | 1824 | 1869 | 1799 | 1793 | 1761 |
| loop off | 492 | 471 | 454 | 493 | 507 | 508 | 509 |

That CI run took 349 CPU minutes and 55 minutes of wall time; the sign-off's
spec items took 2450 s and its faults 722 s of wall time. The tt loop-off
deck, rerun two at a time on cf01e2c's stage1 and on the one before it (hand
runs, stage1 extracted), took 343 s of CPU each with 23,207 and 23,246 time
points: the change of the CMFB diode left the bench's cost as it was, and
this machine is slower than the one of the sign-off run on b751cae, which
took 172 CPU minutes (838 and 217 s at tt). The bench's own cap is 60
minutes; the tt runs used 38 of them in that CI run. Scaled by the
two-at-a-time rerun (343 s against 492 s), the CI run would take some 240
CPU minutes, about 120 minutes on two cores of this machine, which is not
well inside the 120 (`signoff/pending`, channel_cpu). That is an estimate;
no run on two cores was made. The attempts to cut the bench's steps and
where they go are in `doc/notes/channel_cpu_time.rst`.

The plots in `doc/plots/` are made by `scripts/plots.py` (`make plots
RUN=folder`) from the tt channel run of the sign-off run on cf01e2c: `output.png`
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

`make channel` runs the sign-off's own `channel` bench through `signoff sim`
at `CORNER` (default tt), with the same header, netlists and script as
`signoff run`, and leaves the run in `build/channel/CORNER`. Its two ngspice runs
took 38 CPU minutes at tt in the CI run on 472987b, seven channels at once
on eight cores (CPU of the whole-channel bench, above).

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
