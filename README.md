# Sakit

Sakit is a sizing tool in Tcl for discrete-time delta-sigma front ends on IHP SG13G2 at 1.2 V. It follows the method of Yamamoto's thesis (A Multi-bit Delta-Sigma Modulator with a Passband Tunable from DC to Half the Sampling Frequency, chapters 3 and 4): the modulator specification gives the integrator requirements, and those give the transistors. The reference design is the first integrator of a second-order CRFF modulator with a 4-bit quantizer, clocked at 40 MHz with an OSR of 32.

Today Sakit covers the system layer (Release 1), the device tables and the sizing of the first integrator's OTA (the start of Release 2), and the first two drawn cells. `sakit system` reads the modulator specification (`specs/reference.tcl`) and the switched-capacitor circuit around the integrators (`specs/reference_circuit.tcl`). It evaluates the SQNR bound of the thesis's eqs. 3.1 and 3.2, solves the CRFF coefficients for the target NTF and simulates the loop behaviourally to give the peak SQNR against input level. It then scales and quantizes the coefficients, sizes the first integrator's capacitors from kT/C, and derives each integrator's C_L/β in every configuration, its gain requirement and its slew-and-settling requirement (see `doc/system.md`). `sakit gmid` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice into gm/ID tables at every corner of the limits file, and `sakit mismatch` measures their mismatch coefficients (see `doc/devices.md`). `sakit size` turns the first integrator's requirements into every device of its OTA, iterates the configuration table with the sized capacitances, and writes `build/size/int1.tcl` with its predictions of gain, settling, current, swing, common-mode error, noise and phase margin (see `doc/sizing.md`). `sakit loads` turns the capacitors into the loads that the benches add. The two drawn cells of the integrator are drawn from the sizes file and taken through sign-off.

| cell | what it is | sized values |
|---|---|---|
| int1_pair | PMOS input pair of the OTA, common-centroid (ABBA over BAAB) with a dummy at each row end, an ntap guard ring in its own N-well and a ptap ring outside | 72 fingers of 5 um at L = 0.13 um per side |
| int1_caparray | one side's cap_cmim array: Cs, the 15 DAC units and Ci interleaved about a common centroid, with a ring of dummy units | 6.10 um units (56.8 fF), Cs 15, DAC 15 x 1, Ci 23 |

The first cut from the architecture's budget stays in `tests/cases/int1_first_cut.tcl` as a test input. The OTA (int1_ota) is sized but not drawn yet, and the integrator (int1) is neither.

## Use

    make          # device tables, system layer, sizing, both cells and their netlists into build/
    make test     # unit tests, independent checks, the layout check and the whole sign-off
    make bench    # time one 65536-sample loop run and its FFT, one table sweep and one sizing
    make doc      # plots of doc/system.md and doc/devices.md (needs gnuplot)

`make` runs `bin/sakit gmid` once per corner and device (`make -j4 gmid` runs them side by side) and `bin/sakit mismatch`, which write `build/gmid/`. It runs `bin/sakit system`, which writes `build/system/reference.tcl` (the result that later steps read), a text report and the SQNR table, then `bin/sakit size`, which writes `build/size/int1.tcl` and rewrites the system result with the sized table, and `bin/sakit loads`, which writes `build/size/int1_loads.spice`. It also runs `bin/sakit plan`, which decides where every unit of the capacitor array goes and writes `build/plan/int1_caparray.tsv`, then `bin/sakit layout` (Magic with the kit's device generators writes `build/gds/CELL.gds`, the array from its plan) and `bin/sakit netlist` (xschem netlists the schematic with the same sizes as literal values into `build/spice/CELL.spice`, which LVS reads). `bin/sakit help` lists the commands and options.

Every command checks its inputs and its output folder before it starts work, and refuses bad input in one line that names the option or key and its value. Numbers are read in decimal only (Tcl would take 040 as octal). A run works in a scratch folder in `build/tmp` and moves its outputs into place only when all of them are written, so a failed run leaves earlier results as they were. The scratch folder of a failed run is kept and named in the error, and that of a run that worked is removed. No output may name an input or another output. `sakit system` prints a progress line for each sweep level and search step, and refuses a run of more than 50 million loop samples (see `sakit help`).

## What it needs

| tool | use |
|---|---|
| Tcl 8.6 with tcltest | Sakit and its tests |
| tcllib | FFT (`math::fourier`) and the linear solve of the coefficients |
| numpy (in `$PYTHON_EXE`) | the independent checks in `tests/independent` only (SQNR, and the C_L/β table with eq. 3.19 and the loads file) |
| gnuplot (Debian's gnuplot-nox) | the plots of `make doc` |
| Magic 8.3 | layout, with the kit's Magic technology |
| xschem 3.4 | schematics and netlists |
| netgen | LVS, run by `signoff` |
| KLayout with its Python module (`$PYTHON_EXE`) | the kit's DRC deck, run by `signoff`, and our layout check |
| ngspice 45 | the device tables, the mismatch run, the second-simulation check, the unit-capacitor and loads-file tests, and the benches once they exist |
| `signoff` | the project's sign-off command |

PDK_ROOT must point at the folder that holds ihp-sg13g2.

## Sign-off

Sign-off is the `signoff` command, configured in `signoff/int1.toml`, which includes the locked limits in `signoff/int1.limits.toml`. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. That list holds every row, cell and view of the specification that is not built or not met yet.

The specification's load_minmax_swap fault is two `[[fault]]` entries, one patch planted in the configuration table and one where the loads file is written (`tests/faults/`). Each is caught by the independent numpy check (`make check-loads`).

Our own layout checks read the GDS of one drawn cell each, with their shared GDS helpers in `sakit/layout_gds.py`. On int1_pair (`sakit/pair_check.py`) it confirms that the ntap ring is closed around every gate and the ptap ring around it, that each ring has contacts on all four sides and closed Metal1 and is on its net (BODY and VSS), that the centroids of INP and INN coincide within 10 nm, that every row ends in a dummy and that every dummy has its gate, source and drain on BODY. On int1_caparray (`sakit/caparray_check.py`) it confirms that the centroids of Cs, the DAC group and Ci each lie within 10 nm of the array centre, that a ring of dummies on VSS closes around every active unit and, given the plan, that every unit sits where the plan puts it with its bottom plate on the plan's net.
