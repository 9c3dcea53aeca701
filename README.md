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

RESULTS_TABLE

## Set-up

The project needs the tools of the kit's machine image on PATH: ngspice, xschem, Yosys, Icarus
Verilog and `signoff`, the project's sign-off command, with `PDK_ROOT` pointing at the kit. Only
a run whose last line reads SIGNOFF PASS is signed off. Python's pytest is installed from
requirements.txt.

Run one full-scale conversion of the whole column at typical, which prints the code:

    make column

Run the project's tests:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does everything that CI does.
