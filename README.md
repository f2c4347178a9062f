# Relaxation-oscillator biopotential front end (SKY130)

A single-bit front end for electrode signals on the SKY130 PDK. A chopped
pfet_01v8_lvt pair turns the differential input (full scale ±20 mV) into two
currents, NMOS mirrors copy them into two current-controlled relaxation
oscillators, and the phase difference of the two oscillators is the loop
integrator. Kit flip-flops sample the oscillators' toggles on CLK (512 kHz) and
their XOR is DOUT, a first-order delta-sigma stream whose density is
(1 + vin/20 mV)/2. DOUT XOR CHOP steers a return-to-zero current DAC back into
the mirror inputs. A common-mode phase lock adds an equal current to both
oscillators, so that their mean phase sits 0.34 of a cycle past each CLK rising
edge and the sampled XOR becomes a fixed-threshold quantizer. Everything runs
from one 1.62 to 1.98 V supply, with analog (vdda) and logic (vddd) on separate
pins.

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

The phase lock (a phase-frequency detector per oscillator against CLK falling
in the retimer, the `phase_lock` cell with its pumps, the lock-point offset and
a 16 pF, 1.5 Mohm filter) pulls in from a supply ramp within 121 clocks at
every corner (ss_cold is the slowest). The vcm replica stacks a tail unit, the pair's device and a
sum-node diode, so the Gm stage keeps its headroom at the skewed crossings
(`doc/crossings.rst`). The oscillator core is drawn by a gdstk script
(`layout/oscillator_pair.py`, 291.6 by 63.3 um, 18,454 um^2), is DRC and LVS
clean, and is simulated extracted in both configurations.

The whole loop is not signed off in CI. A loop run costs 65 to 90 CPU-minutes
(128 settling and 256 counted clocks), which CI's budget cannot hold for nine
runs, so the loop rows stand in `signoff/pending` with the runs made outside
CI (`make loop`, `make loop-corners`, `doc/loop.rst`). The model, the
test-mode logic and its flow, and the datasheet are not built yet.

The table comes from `build/signoff/frontend/spec/table.md` of `.ci/run` on a
clean clone of commit 4a0530d (2026-12-22, 4541 s of CI wall time on 8 cores
shared with seven loop runs made at the same time, verdicts SIGNOFF PASS for
`oscillator_pair` and SIGNOFF OPEN for `frontend`). Later commits change docs,
the README and the reasons in `signoff/pending` only. signoff's table labels
the front end's rows "schematic"; the oscillator pair in them is the extracted
layout (`[[cell]]` with its layout key), and every other block is a schematic.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| pair_linearity (oscillator_pair) | at most 2 % | met at all three corners | | extracted | met |
| oscillator_linearity | at most 2 % | 0.972 % | ff_hot | extracted core | met |
| gm_offset, 10 samples | at most 200 uV | 49.2 uV | tt sample 4 | schematic | met |
| input_noise, estimate from .noise | at most 6 uVrms | 5.643 uVrms | ff_hot | schematic | met |
| lock_startup | at most 128 clocks | 121 | ss_cold | extracted core in the loop | met |
| lock_stability | at most 30 % | 16.6 % | tt | extracted core in the loop | met |
| toggle_faults (own row, flop bench) | 0 | 0 | all corners | schematic | met |
| oscillator_mismatch (own row), 10 samples | mean +- 3 sigma within +-0.25 % | -0.262 % | tt | extracted | missed, pending |
| loop_typical, loop_density, power | | | | | not measured in CI (runs end at the 15-minute limit), pending; outside CI see `doc/loop.rst` |
| model_sndr, model_agreement, logic and flow rows, stretch rows | | | | | not built, pending |

## Tools

The project needs ngspice, Magic, netgen and KLayout, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with numpy, matplotlib and gdstk, and `signoff`, the sign-off command installed on the
design machines (`signoff help`). signoff runs every bench at the locked
corners, compares the project's copy of the locked limits, and ends with one
verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items in `signoff/pending`.

## Commands

```
make test        # pytest, then the layout and signoff run on both configurations, then the open items
make layout      # draws the oscillator core into build/layout/oscillator_pair.gds
make loop        # the whole loop at typical, full length, at loop_typical's inputs (not run by CI)
make loop-corners  # loop_density's inputs at every corner, full length (not run by CI)
make lock        # the phaselock bench at every corner
make crossings   # each block's shortest bench at the crossings of the ranges (doc/crossings.csv)
make study-lock  # the quantizer study with the phase lock (doc/quantizer.rst)
```

`.ci/run` installs what these need (a Python venv from `requirements.txt`)
and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: bias, gm_stage, dac, oscillator, oscillator_pair, retimer, phase_lock, frontend |
| `layout/` | the gdstk script that draws the oscillator core, and its renderer |
| `benches/` | ngspice decks, one a row group, and their post scripts |
| `model/` | the quantizer event model, the free-running study and the lock study |
| `tools/` | measurement code (SNDR, density, linearity, edges and phases), table builders, the crossings runner |
| `tables/` | gm/ID and comparator delay tables, generated by `make tables` |
| `signoff/` | the two sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossings, which CI does not run |
| `doc/` | design notes, the review table and the failure notes |
| `tests/` | pytest tests of the measurement code and the model, and the planted faults |
