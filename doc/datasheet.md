# lacspin datasheet

Lacspin reads a current-spun Hall plate in IHP SG13G2. It drives the plate
with 200 uA, spins the bias and read contacts every 25 us (a 10 kHz spin
period), and amplifies the Hall voltage by 60 dB with a capacitively coupled
chopper amplifier. A ripple reduction loop senses the 10 kHz ripple that the
first stage's offset and the plate's offset remainder leave at the output,
and feeds a cancelling current back into the first stage's folded nodes, so
no trim is needed. A SystemVerilog sequencer on the kit's standard cells runs
the spinning, the choppers and the loop from a 640 kHz clock.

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
 clk, rst_n, rrl_en ─► lacspin_seq ─► 15 buffers ─► LevelUp ─► 15 controls + 6 complements
```

## Pins

| pin | type | direction | level, min | level, max | use |
|---|---|---|---|---|---|
| vdda | supply | in | 3.0 V | 3.6 V | analog supply |
| vss | supply | in | 0 V | 0 V | ground |
| vddd | supply | in | 1.08 V | 1.32 V | sequencer, buffers, level-shifter inputs |
| iref | analog | in | 10 uA into the pin | 10 uA into the pin | bias reference |
| clk | digital | in | 0 | vddd | 640 kHz clock, 50% duty cycle |
| rst_n | digital | in | 0 | vddd | reset, active low |
| rrl_en | digital | in | 0 | vddd | ripple loop enable |
| plate_a to plate_d | analog | in/out | 0 V | 0.8 V | plate contacts; 200 uA leaves the bias-in contact |
| outp, outn | analog | out | VCM - 0.9 V | VCM + 0.9 V | differential output, 10 pF each, VCM = 0.394 vdda |

## Operation

After `rst_n` rises, the read switches follow the spinning for two spin
periods while the input nodes and both Cfb plates are tied to VCM and the
ripple loop is held in reset. The ties then open on the read-open edge before
a P1, the feedback chopper closes one tick later, and every chopper moves to P1
on the next read-close edge. From there the output carries the Hall voltage times
about 970 (59.70 dB at tt), and the ripple loop settles within the periods given below.
At 125 C the input nodes are not held between settle sequences, so the
channel loses its gain some time after the ties open.

`rrl_en` low holds both integrators in reset and steers both feedback
currents into a dump node, so the loop leaves the signal path untouched. The
sequencer applies a change of `rrl_en` at the next P1 read-close edge, and a
rising `rrl_en` first repeats the settle sequence so that the loop starts
with the full range of its integrators.

## Default conditions

Typical corner (tt, 25 C), vdda 3.3 V, vddd 1.2 V, iref 10 uA, clk 640 kHz with
20 ns edges through 100 Ohm, outputs into 10 pF each. The plate is the bench
model: four 3.3 kOhm arms, the A-B arm 1.5% high with 2e-3 per volt on its mean
potential, and a 1 kHz Hall tone of 700 uV at 200 uA (3.5 V/A). Corners are tt;
ss_hot (ss, 3.0 V, 125 C, worst-case passives); ss_cold (ss, 3.0 V, -40 C, worst-case passives); and
ff_cold (ff, 3.6 V, -40 C, best-case passives), with vddd at 1.08 V at the slow
corners and 1.32 V at ff_cold.

## Results

Every figure below comes from `signoff run signoff/lacspin.toml` on commit
cf01e2c, which ended SIGNOFF PASS. "Extracted" means the bench held `stage1` as extracted from its
layout (capacitance only) with every other block a schematic with junction
areas and wire-load estimates; "model" means the real-number model with its
parameters from block decks on transistors at the same corner or sample. The
margin is the worst corner's distance to the limit.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | margin | source |
|---|---|---|---|---|---|---|---|
| gain at 1 kHz, held (dB) | 59 to 61 | 59.54 | fails: input pair off; 59.57 with rshunt | 59.59 | 59.49 | fails at ss_hot | extracted |
| tone gain, running channel (dB) | 59 to 61 | 59.70 | 59.74 | 59.72 | 59.64 | 0.64 | extracted |
| ripple suppression (dB) | at least 30 | 47.41 | 50.73 | 51.38 | 45.16 | 15.16 | extracted |
| settling (spin periods) | at most 40 | 15.04 | 19.04 | 16.04 | 9.04 | 20.96 | extracted |
| noise at 1 kHz, estimate (nV/rtHz) | at most 20 | 10.8 | 14.3 | 9.0 | 8.8 | 5.7 | extracted, estimate |
| phase margin, amplifier (deg) | at least 55 | 89.3 | 89.4 | 89.5 | 89.2 | 34.2 | extracted |
| phase margin, first-stage CMFB, double injection (deg) | at least 55 | 66.5 | 69.6 | 73.4 | 62.6 | 7.6 | extracted |
| phase margin, output-stage CMFB (deg) | at least 55 | 89.1 | 91.5 | 92.4 | 86.2 | 31.2 | extracted |
| phase margin, integrator (deg) | at least 55 | 81.9 | 83.0 | 81.5 | 80.9 | 25.9 | extracted |
| phase margin, integrator CMFB (deg) | at least 55 | 76.8 | 75.1 | 82.6 | 75.7 | 20.1 | extracted |
| phase margin, ripple loop (deg) | at least 55 | 88.6 | 88.6 | 88.8 | 88.5 | 33.5 | extracted |
| model against transistors, suppression (dB) | at most 2 | 0.89 | 0.09 | 1.57 | 0.27 | 0.43 | model and extracted |
| power, plate current excluded (mW) | at most 1.8 | 1.331 | | | | 0.47 | extracted |

The held figures are taken with the simulator's rshunt holding stage1's
input nodes, which have no DC path of their own (`input_node_dc`). At 125 C
the held gain fails at the channel's own operating point, and the running
channel drifts there after each settle sequence, so its ss_hot figures hold
only for the 5 ms after reset that the run covers.

On three fixed mismatch seeds at tt the suppression reads 43.79, 45.97 and
36.70 dB (margin 6.70 dB) and settling 16.04, 16.04 and 14.04 periods
(extracted). The residual ripple at the plate over 30 fixed seeds at tt is
0.029 to 0.328 uV, mean 0.153 uV, against at most 40 uV (model). Over 100
seeds (`make residual-seeds`, `doc/model_records.md`, an earlier design) it reads 0.155 uV mean,
0.090 uV sigma and 0.453 uV at worst (model). The stretch
figures are 40 dB of suppression, met at every corner, and 12 nV/rtHz, missed
at ss_hot.

The noise figure is an estimate from one held .noise sweep, as ngspice has no
periodic noise analysis. Device groups ahead of the demodulators are folded
from the odd harmonics of 10 kHz, the others are taken at 1 kHz, and the read
switches' share of the blanking sample is added. The plate's own thermal noise
(7.4 nV/rtHz at tt) and its part of the blanking sample (19.5 nV/rtHz at tt)
are excluded from the figure but reach the output in use.

The sequencer, from the same run:

| figure | limit | value |
|---|---|---|
| self-checking bench failures | 0 | 0 |
| outputs unknown after reset | 0 | 0 |
| route violations, stock OpenROAD flow | 0 | 0 |
| setup slack, slow corner, 5% derate (ns) | at least 0 | 467.89 |
| hold slack, slow corner, 5% derate (ns) | at least 0 | 0.294 |
| setup slack, fast corner, 5% derate (ns) | at least 0 | 468.38 |
| hold slack, fast corner, 5% derate (ns) | at least 0 | 0.124 |

## Power and area

At tt the channel draws 605.0 uA from vdda and 0.012 uA from vddd, averaged
over the loop-on run's last ten spin periods, of which 201.8 uA is the plate's
bias: 1.331 mW without the plate (`channel`, extracted). Only `stage1` is
drawn. Its layout measures 0.446 mm2, most of it wiring channels
(`signoff/pending`); the other blocks have no layout yet, and the plan's MIM
budget for the whole channel (Cin 2 x 40 pF, C_int 4 x 20 pF, about 10 pF of
Miller capacitors) is about 0.12 mm2.

![stage1 layout](plots/stage1_layout.png)

## Real-number model

`model/lacspin_model.sv` is a real-number model of the channel for chip-level
simulation in SystemVerilog (Icarus runs it). It has the pins above, with
`real` for the analog ones, and three more outputs: `bias[3:0]`, the bias
switches, so that a plate model can steer its 200 uA to the right contacts
(a real-valued pin carries a voltage or a current, not both), and `idd_a` and
`idd_d`, the supply currents. The plate pins carry the contact voltages into
the model. The sequencer inside is the RTL `lacspin_seq` itself.

The analog part is evaluated sixteen times a clock tick. The read voltage of
the active phase is held while every read switch is open, and a step per
boundary type is added then. The settle ties store the plate's voltage on
Cin, so the gate sees the read voltage less that sample. Ahead of the
demodulator the error is that input plus the first stage's offset current and
less the two feedback currents, each over the pair's transconductance gm1; the
quadrature current is chopped by c2 first. The output is GAIN times the
error, demodulated by c, through one closed-loop pole, F_CLOSED while reading
and F_BLANKED while Cin floats. Each integrator charges C_int with gm_s times
the output, chopped by c or q, plus the error current after its chopper, and
leaks so that its path's DC gain is A_INT. The feedback currents are gm_fb
times the integrator outputs, limited to I_FB_MAX, and zero with `rrl_en` low.
White and 1/f noise in the spun domain and after the demodulator come from a
fixed seed.

The model's parameters at tt, each from a block deck run through the corner's
models and netlists (`scripts/model_params.py`, `channel` bench of the run on
cf01e2c):

| parameter | tt | from |
|---|---|---|
| GAIN | 948.4 (59.54 dB) | `gain` |
| F_CLOSED, F_BLANKED | 46.5 kHz, 306 kHz | `gain`'s 57 dB point for one pole; `loop_blank`, every read switch open |
| GM_S | 9.36 nS | `sense_error`, its calibration |
| GM_FB, I_FB_MAX | 2.15 uS, 2.13 uA | `gm_leaf`, inside the extracted `stage1` |
| C_INT | 20.0 pF a side | `int_cap`, drift from 10 pA |
| GM1_I, GM1_Q | 0.181 mS each | each path's unity gain in `loop_rrl` (836.6 Hz), fu = gm_s GAIN gm_fb / (2 pi gm1 C_int) |
| A_INT_I, A_INT_Q | 110.3 dB each | `loop_rrl`, loop gain at 0.01 Hz |
| I_ERR_I, I_ERR_Q | -0.14 and 0.46 fA | `sense_error`, the part the chopper does not flip |
| I_OS1 | -4.00 nA (-22.1 uV at the input) | `stage1_offset` (DC) plus the fit to the loop-off run |
| V_BLANK_180, V_BLANK_90 | 2.29 and 1.91 uV | fit to the loop-off run |
| OFFSET_P1 to P4, HALL_P1 to P4 | -2630, -2521, -2630, -2521 uV; +-703 uV | `plate` |

The `channel` bench prints the model's suppression against the transistors'
at its corner as `model_error_db`; the first stage's offset with the clock
running and the blanking steps are fitted to that corner's loop-off run, so
the loop-on figure is the model's own. The `residual` bench runs the model
with the DC mismatch benches of `stage1` and of the sense chain with the
integrators for each seed, and leaves the fitted terms out. In a mismatch
sample the held amplifier has no operating point, so the gain, the loop's
unity gain and the blanked pole come from the corner's nominal models. The
model's noise parameters come from the held .noise sweep (`make model`); the
suppression and residual runs leave the noise out, as the transistors'
transient has none.

## Curves

Gain against frequency, P1 held with the loop disabled (`gain` deck re-run
with the sign-off run's tt models and cells by `scripts/datasheet_plots.py`,
extracted). The closed-loop bandwidth is 46.5 kHz.

![gain against frequency](plots/gain.png)

Output with the loop on and off over the measured periods, and one blanking
interval (`scripts/plots.py`, `channel` at tt in the sign-off run on cf01e2c,
extracted).

![output, loop on and off](plots/output.png)

![one blanking interval](plots/blanking.png)

Settling of the ripple loop, the 10 kHz component of each spin period after
start-up (`channel` log at tt, run on cf01e2c, extracted).

![settling](plots/settling.png)

Noise estimate by device group at tt (`noise` post-processing log, run on
cf01e2c, extracted; an estimate from one held .noise sweep).

![noise by group](plots/noise_groups.png)

The model's output spectrum over one second with the loop on and off, noise
on, and the residual ripple over 100 mismatch seeds at tt, are records too
long for CI. `make model-spectrum` and `make residual-seeds` write them, with
their failures, into `doc/model_records.md` (model). The spectrum takes its
parameters from the block decks alone, without the blanking step and the
clocked offset that the channel bench fits, so its loop-on line (3 uV at the
output, within the noise) lies below the transistors' 0.19 mV.

![model output spectrum](plots/model_spectrum.png)

![residual over the seeds](plots/residual_seeds.png)
