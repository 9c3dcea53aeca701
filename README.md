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
The runs named in the table are `signoff run signoff/noumac.toml` inside `.ci/run` on clean clones,
on 2026-12-25: run A at commit 9e4cb23, with buf_2 and inv_2 write drivers, and run B at commit
35b7dc0, with the buf_8 and inv_8 drivers, stopped before its codes and inl runs ended because its
wake run at ss_cold had already failed.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| rout: unit Rout, least over a bitline of 0.35 to 0.9 V | at least 1 GOhm | 2.95 | 4.98 | 1.18 | B |
| rout_stretch | at least 5 GOhm (stretch) | 2.95 | 4.98 | 1.18, missed | B |
| codes: largest \|CODE - 2k\| over k = 0, 1, 5, 11, 16 | at most 1 code | 1 | 1 | 1 | A, with buf_2 write drivers |
| inl: INL of VINT at the end of integration, k = 0 to 16 | at most 0.5 unit | 0.0047 | 0.0188 | not measured | A, with buf_2 write drivers |
| unit_sigma: 40 seeds | at most 2.5% | 2.21% | | | B |
| dnl: worst of 20 seeds | at most 0.5 unit | 0.050 | | | B |
| supply: average over a full-scale conversion | at most 15 uA | 8.93 | | | A |
| standby: EN low, CLK stopped, reference off | at most 300 nA | | | 175.0 | B |
| function_typical: \|CODE - 32\| at k = 16, controller in transistors | at most 1 code | 1 (code 33) | | | A |
| wake_vddl: VDDL at the releasing clock edge | at least 99% | 100.01 | not measured | 99.35 | B (tt), A (ff_hot) |

The codes are 23, 11, 2, 0 and 33 for k = 11, 5, 1, 0 and 16 at tt and ff_hot, and 22, 10, 2, 1
and 32 at ss_cold (run A). The +1 at tt comes from the comparator's delay of about 30 ns, a third
of a clock, which adds to a discharge of 32.2 clocks (doc/notes/comparator-delay.rst).

Not yet measured with the final circuit: inl at ff_hot, where the buf_2 write drivers of run A
could not write all sixteen rows (doc/notes/write-driver-strength.rst), and the wake row at
ss_cold, whose operating point failed in runs A and B and which now starts from a transient
operating point (doc/notes/wake-operating-point.rst), and codes and inl with the buf_8 write
drivers.
A 1 us cut of the inl bench at ff_hot and at ss_cold wrote all sixteen rows with them.

Rows not built yet, and every figure not yet met, stand in `signoff/pending`, which CI prints.

### Run times

Seconds of one core per simulated microsecond, each bench run alone with `signoff sim` at tt on
an otherwise idle machine: codes (controller in d_cosim) 17 s/us (81.8 us in 23 min); fullscale
(controller in the kit's cells) 33 s/us (29.6 us in 16.2 min). Under `.ci/run`, with eight runs on
eight cores, each run is about 1.2 to 1.4 times slower. The longest run is inl, 230 us of the whole
column, about 75 minutes a corner. Run A took 100 minutes of wall time on 8 cores (385 minutes of
CPU), with a second CI run sharing the machine for part of it.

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
| `tests/` | pytest tests of the measurements, the generators and the stimulus; an Icarus test of the controller |
| `doc/` | the design review (`design_review.rst`) and a note for each design failure met (`notes/`) |
