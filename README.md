# noumac

noumac is a 16-row current-mode compute-in-memory column for the always-on inference tile of an
edge accelerator, in IHP SG13G2 on sg13_lv MOS at 1.2 V. Each row holds a weight bit in a 6T cell.
A row whose input X and weight bit are both 1 is an active cell, and it sinks a cascoded 200 nA
unit current from the bitline. A PMOS cascode mirror divides the bitline current by 8 onto a 4 pF
integrator for 32 clocks, and a 400 nA reference then discharges it while a counter runs, so a
count of k active cells becomes the 6-bit code 2k at a 10 MHz clock.

Every cell source is a CS-CG cascode whose cascode gate comes from a wide-swing bias, so the unit
current holds while the bitline moves from 0.35 V to 0.9 V.

## Block diagram

```
 IBIAS --> cim_bias --VBN,VCN,VRST------------+----------------------+
                                              |                      |
 X(i),W(i) --> cim_branch x16 == BL ==> cim_integrator --VINT--+--> cim_comparator --CMP--+
 (cim_bitcell x16, written by WL, WD)   (8:1 PMOS cascode,     |                          |
                                         steering, 4 pF,       +<-- cim_reference x16     |
                                         reset to VRST)             (25 nA units, steered)|
 CLK, START, EN --> always-on glue --> cim_header --VDDL--> cim_control <-----------------+
                                                              +--> CODE[5:0], VALID, READY
```

## Results

First cut, schematic only: every figure comes from the schematic netlists (xschem leaf cells with
junction areas and the kit's `cparasitic` wire loads, hand-written levels above them). Nothing is
drawn or extracted yet. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ff_hot (1.32 V, 70 C).
The table comes from `signoff run signoff/noumac.toml` inside `.ci/run` on a clean clone at commit
c87a6ee, on 2026-12-25, which took 95 minutes on 8 cores; `scripts/results_table.py` typed it
out of that run's `spec/values.csv`. Sampled rows show their worst sample. Later commits moved the
dnl bench's waveforms into the stimulus writer (same waveforms) and dropped `m=1` from the benches'
MIM capacitors; the dnl and rout benches gave the same figures in `signoff sim` runs at tt after
that.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| rout: Unit branch output resistance at 200 nA, least over a bitline of 0.35 to 0.9 V | at least 1 | GOhm | 2.949 | 4.983 | 1.181 |
| rout_stretch: Unit branch output resistance, stretch | at least 5 | GOhm | 2.949 | 4.983 | 1.181 |
| codes: Largest \|CODE - 2k\| over k = 0, 1, 5, 11 and 16, with the weights written and read through the column | at most 1 | code | 1 | 1 | 1 |
| inl: INL of the integrator voltage at the end of integration over k = 0 to 16, endpoint fit | at most 0.5 | unit | 0.00466 | 0.00537 | 0.01826 |
| unit_sigma: Unit current sigma over its mean, 40 seeds | at most 0.025 |  | 0.02211 |  |  |
| dnl: Worst DNL of the DC column current, each of 20 seeds | at most 0.5 | unit | 0.05037 (worst of 20) |  |  |
| supply: Supply current averaged over a full-scale conversion, bench reference included | at most 15 | uA | 8.925 |  |  |
| standby: Supply current with EN low, CLK stopped and the bench reference off | at most 300 | nA |  |  | 177.7 |
| function_typical: Full-scale conversion with the controller in transistors, \|CODE - 32\| | at most 1 | code | 1 |  |  |
| noise_stretch: Noise at the end of a conversion, estimated from .noise, stretch | at most 0.05 | unit | not measured |  |  |
| model_inl: Largest difference over k between the model's INL and the transistors' | at most 0.25 | unit | not measured |  |  |
| logic_bench: Failures of the controller's self-checking bench | at most 0 |  | not measured |  |  |
| logic_reset: Controller outputs that are unknown after reset in Icarus | at most 0 |  | not measured |  |  |
| flow_setup: Worst setup slack of the routed controller at slow and fast, 5% derate | at least 0 | ns | not measured |  |  |
| flow_hold: Worst hold slack of the routed controller at slow and fast, 5% derate | at least 0 | ns | not measured |  |  |
| flow_routed: Violations left in the routed controller | at most 0 |  | not measured |  |  |
| wake_vddl: Switched supply VDDL when the synchronizer releases the controller's reset, as a share of VDD | at least 99 | % | 100 | 100.2 | 99.35 |

The codes for k = 11, 5, 1, 0 and 16 are 23, 11, 2, 0, 33 at tt, 23, 10, 2, 1, 32 at ss_cold and
23, 11, 2, 0, 33 at ff_hot. A code one above 2k comes from the comparator's delay of about 30 ns,
a third of a clock, which adds to the discharge (doc/notes/comparator-delay.rst).

Rows not built yet, and every figure not yet met, stand in `signoff/pending`, which CI prints.

### Run times

Seconds of one core per simulated microsecond, each bench run alone with `signoff sim` at tt on
an otherwise idle machine: codes (controller in d_cosim) 17 s/us (81.8 us in 23 min); fullscale
(controller in the kit's cells) 33 s/us (29.6 us in 16.2 min). Under `.ci/run`, with eight runs on
eight cores, each run is about 1.2 to 1.4 times slower. The longest run is inl, 230 us of the whole
column, 70 to 95 minutes a corner. The whole of `.ci/run` took 95 minutes on 8 cores.

## Set-up

The project needs the tools of the kit's machine image on PATH: ngspice, xschem, Yosys, Icarus
Verilog and `signoff`, the project's sign-off command, with `PDK_ROOT` pointing at the kit. Only
a run whose last line reads SIGNOFF PASS is signed off. Python's pytest is installed from
requirements.txt.

Run one full-scale conversion of the whole column at typical, which prints the code:

    make column

Run the project's tests:

    make test

`make column` prints the full-scale code (`code_k16`, expected 32 within 1) and the average supply
current; it takes about 16 minutes of one core. `make signoff` runs the whole sign-off, and
`.ci/run` does everything that CI does: it installs what the tests use, builds from source, runs
the tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.
Only a sign-off whose last line reads SIGNOFF PASS is signed off; while rows stand in
`signoff/pending` it ends SIGNOFF OPEN.

## Records outside CI

Two records are kept outside CI and rerun by hand when a circuit changes. Each names the commit
that it ran on.

    make crossings
    make mismatch

`make crossings` runs each block's shortest bench (rout, vbn_step, integrator, comparator, dnl
and wake) once at each crossing of the specification's supply and temperature ranges that
`sweeps/crossings.toml` adds to the sign-off configuration, without mismatch, two runs at a time.
It writes `doc/records/crossings.rst`, which lists every figure that misses its row or budget and
every run that failed. `make mismatch` runs the unit bench with 200 samples and the dnl bench
with 100 at tt and writes `doc/records/mismatch.rst`. Both records are typed out of the runs'
printed figures by `scripts/write_records.py`, which exits non-zero when a run failed or its
output could not be read. Each target uses two cores at a time.

## Files

| Path | What it holds |
|---|---|
| `xschem/` | leaf cells: cim_branch, cim_bitcell, cim_bias, cim_integrator, cim_reference, cim_comparator, cim_header (some typed out by `scripts/`, which say so) |
| `spice/` | hand-written levels: the column top, and the d_cosim wrapper of the controller; `cim_array.spice` is written by `scripts/write_array.py` |
| `rtl/` | the conversion controller in SystemVerilog, and its d_cosim top |
| `synth/` | Yosys synthesis onto the kit's sg13g2_stdcell cells, the SPICE netlist of the result and the Icarus model for d_cosim (all built into `build/control/`) |
| `benches/` | ngspice decks, and the measurements that read their tables (`measure.py`, `rout.py`) |
| `scripts/` | generators: array, schematics, bench stimulus, Verilog-to-SPICE |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | the crossings of the ranges, run outside CI |
| `tests/` | pytest tests of the measurements, the generators and the stimulus; an Icarus test of the controller |
| `doc/` | the design review (`design_review.rst`), a note for each design failure met (`notes/`) and the records run outside CI (`records/`) |
