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
on the next read-close edge. From there the output carries 1000 times the Hall
voltage, and the ripple loop settles within the periods given below.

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
ss_hot (ss, 3.0 V, 125 C, worst-case passives); ss_cold (ss, 3.0 V, -40 C); and
ff_cold (ff, 3.6 V, -40 C, best-case passives), with vddd at 1.08 V at the slow
corners and 1.32 V at ff_cold.

## Results

RESULTS_TABLE

## Power and area

POWER_AREA

## Real-number model

MODEL_SECTION

## Curves

CURVES
