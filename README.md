# Relaxation-oscillator biopotential front end (SKY130)

A single-bit front end for electrode signals on the SKY130 PDK. A chopped
pfet_01v8_lvt pair turns the differential input (full scale ±20 mV, except at
ss_cold, where the loop's gain is 1.12 times the ideal and the top 4 to 10 % of
the range overloads) into two currents, NMOS mirrors copy them into two
current-controlled relaxation oscillators, and the phase difference of the two
oscillators is the loop integrator. Kit flip-flops sample the oscillators'
toggles on CLK (512 kHz) and their XOR is DOUT, a first-order delta-sigma stream
whose density is (1 + vin/20 mV)/2. DOUT XOR CHOP steers a return-to-zero
current DAC back into the mirror inputs. A common-mode phase lock adds an equal
current to both oscillators, so that their mean phase sits 0.34 of a cycle past
each CLK rising edge and the sampled XOR becomes a fixed-threshold quantizer.
Everything runs from one 1.62 to 1.98 V supply, with analog (vdda) and logic
(vddd) on separate pins.

```
            vcm (bias)
             | 2 Mohm xhigh_po, one a side
inp, inn ---+--> input chopper --> PMOS pair --> sump, sumn --> NMOS mirrors --> output chopper --> cascodes --> oscillator P, N
                                                  ^     (bleed)                  ^ lock sinks (vtune)                   |
                                                  |                              |                              pulse P, pulse N
                                               RZ DAC <-- RZ gating <-- retimer: toggles, sampling DFFs, XOR --> dout
                                                                         phase detectors --> up, dn --> phase_lock --> vtune
```

## Status

The whole loop runs on transistors at every corner with the oscillator core drawn and
extracted, and the common-mode phase lock pulls it in from a supply ramp. Full-length runs of
all nine loop inputs outside CI meet `loop_typical`, `loop_density` and `power` at every corner
(`doc/loop.rst`, Full-length runs), but a loop run costs about 57 CPU-minutes, so CI ends each
at the loop bench's 15-minute limit and these rows stay in `signoff/pending`. The full scale at
ss_cold is under 20 mV (the model from its block runs overloads above about ±19.2 mV) and stands
open as `full_scale_ss_cold`.

The real-number SystemVerilog model (`model/sv/`, `doc/model.rst`) takes its parameters from
short transistor runs of each block at its corner and runs 2^17 clocks in about 30 s in
Verilator. It meets `model_sndr` at every corner in CI. The loop bench is now a command that
runs the transistor deck and, at tt, the block runs and the model over the same clocks, and
prints `density_gap` for `model_agreement`; since the tt loop runs end at the bench limit in CI,
that row stays open, with the agreement at the five inputs recorded outside CI.

The matched pumps tried for a centred lock point did not lock at every corner
(`doc/phase_lock.rst`), so the lock point still reads 0.285 at ss_cold and 0.384 at ff_hot
against 0.34 +- 0.02. These, the test-mode logic and its flow, and the datasheet stand in
`signoff/pending`.

The table comes from `.ci/run` on a clean clone of commit a8146a6 (2026-12-23, 4349 s of CI
wall time on 8 cores, with three to six other simulations on the machine), verdicts SIGNOFF PASS
for `oscillator_pair` and SIGNOFF OPEN for `frontend`. Later commits change docs, the README,
`signoff/pending` and the model bench's time limit (10 to 16 minutes) only. The oscillator pair
in the front end's rows is the extracted layout, and every other block is a schematic.

| Row | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| pair_linearity (oscillator_pair) | at most 2 % | 1.007 % | ff_hot | extracted | CI of b9a229e; SIGNOFF PASS again in CI of a8146a6 | met |
| gm_offset, 10 samples | at most 200 uV | 49.2 uV | tt sample 4 | schematic | CI of a8146a6 | met |
| input_noise, estimate from .noise | at most 6 uVrms | 5.643 uVrms | ff_hot | schematic | CI of a8146a6 | met |
| lock_stability | at most 30 % | 16.9 % | tt | extracted core in the loop | CI of a8146a6 | met |
| lock_startup | at most 128 clocks | 120 | ss_cold | extracted core in the loop | outside CI on eb1bb0b, met in CI of a8146a6 | met (20 at tt, 91 at ff_hot) |
| model_sndr | at least 60 dB | 61.43 dB | ss_cold | model from the block runs | CI of a8146a6 | met (63.28 tt, 62.52 ff_hot) |
| model_sfdr (stretch) | at least 70 dB | 67.37 dB | ss_cold | model | CI of a8146a6 | missed (stretch) |
| hold_droop (own row) | at most 0.1 % | 0.032 % | ff_hot | schematic | CI of a8146a6 | met |
| oscillator_mismatch (own row), 10 samples | within +-0.25 % | -0.262 % | tt | extracted | CI of a8146a6 | missed, pending |
| loop_typical | at most 0.04 | 0.0195 | tt +15 mV | extracted core in the loop | outside CI, eb1bb0b (doc/loop.rst) | met outside CI, pending in CI |
| loop_density | at most 0.04 | 0.0352 | ff_hot +10 mV | extracted core in the loop | outside CI, eb1bb0b | met outside CI, pending in CI |
| power | at most 12 uW | 8.75 uW | tt | extracted core in the loop | outside CI, eb1bb0b | met outside CI, pending in CI |
| model_agreement | at most 0.02 | 0.0234 | tt -10 mV | model and transistors | outside CI (doc/model.rst) | missed outside CI, pending |
| logic and flow rows, testmode_gain | | | | | | not built, pending |

## Tools

The project needs ngspice, Magic, netgen and KLayout, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with numpy, matplotlib and gdstk, and `signoff`, the sign-off command installed on the
design machines (`signoff help`). signoff runs every bench at the locked
corners, compares the project's copy of the locked limits, and ends with one
verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items in `signoff/pending`.

## Commands

The Makefile builds its own Python venv (`build/venv`, from `requirements.txt`) on first use,
so a new checkout needs only the tools above. The two main commands are:

```
make loop        # the main job: the whole loop on transistors at typical, one run (VIN=0.0 by default), then the block runs and the model over the same clocks: about 60 minutes on one core
make test        # the tests: pytest, the layout, signoff run on both configurations, then the open items (73 minutes in CI on 8 cores, 4349 s on a8146a6)
```

The other targets, none of which CI runs:

```
make loop-typical   # loop_typical's three inputs at typical, JOBS at a time (default 3): about 60 minutes with JOBS=3
make loop-corners   # loop_density's two inputs at every corner, JOBS at a time: about 100 minutes with JOBS=3, 55 with JOBS=6
make loop-overload  # the loop at +-30 mV at typical, JOBS at a time: about 60 minutes with JOBS=2
make lock           # the phaselock bench at every corner, JOBS at a time: about 35 minutes with JOBS=3
make model-blocks   # the model bench's block runs and model at every corner, JOBS at a time: about 5 minutes with JOBS=3
make model-amplitude  # the model's SNDR against tone amplitude at every corner (doc/model.rst, Records): about 15 minutes
make model-dc       # the model's density over +-20 mV in 0.1 mV steps at every corner: about 10 minutes
make headroom       # operating point and margins at tt, ss_cold and ff_hot: a minute
make crossings      # each block's shortest bench at the crossings of the ranges (doc/crossings.csv): about two hours
make study-lock     # the quantizer study with the phase lock (doc/quantizer.rst)
make layout         # draws the oscillator core into build/layout/oscillator_pair.gds: seconds
```

The times are for runs on this project's 8-core machine with other runs beside them. A loop run
takes one core, so `JOBS` above the free cores only queues runs. `.ci/run` installs what these
need and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: bias, gm_stage, dac, oscillator, oscillator_pair, retimer, phase_lock, frontend |
| `layout/` | the gdstk script that draws the oscillator core, and its renderer |
| `benches/` | ngspice decks, one a row group, and their post scripts; `benches/blocks/` holds the block runs that `model_blocks.py` turns into the model's parameters |
| `model/` | the real-number SystemVerilog model (`model/sv/`) and its driver, the quantizer event models, the free-running study and the lock study |
| `tools/` | measurement code (SNDR, density, linearity, edges and phases), table builders, the crossings runner |
| `tables/` | gm/ID and comparator delay tables, generated by `make tables` |
| `signoff/` | the two sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossings, which CI does not run |
| `doc/` | design notes, the review table and the failure notes |
| `tests/` | pytest tests of the measurement code and the model, and the planted faults |
