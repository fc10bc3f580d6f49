# Drawn cells of the first integrator

Two cells of int1 are drawn so far, both by Sakit generators from the sizes that `sakit size` writes (`build/size/int1.tcl`), so a new size is a rerun of `make`. The first cut from the architecture's budget stays in `tests/cases/int1_first_cut.tcl` as a test input.

## int1_pair

The OTA's PMOS input pair (sg13_lv_pmos). Each side has 72 fingers of 5 um at L = 0.13 um, so 360 um of width, split into four units of 18 fingers. The units are placed ABBA in the upper row and BAAB in the lower one, so the two devices share one centroid in both directions. Each row ends in a 2-finger dummy whose gate, source and drain tie to the well. The gates of both rows face a shared channel that carries INP and INN on Metal2, and three Metal2 tracks over each row collect the sources and the two drains.

The pair sits in its own N-well, closed by an ntap ring (BODY), with a ptap ring (VSS) outside the well. BODY is brought out on its own so that the OTA can tie the well to the tail or to VDD.

| pin | layer | use |
|---|---|---|
| INP, INN | Metal2, left edge | gates of device A and device B |
| DP, DN | Metal3, right edge | drains of A and B (to the folding nodes) |
| TAIL | Metal3, right edge | common source |
| BODY | Metal1, ntap ring | N-well |
| VSS | Metal1, ptap ring | substrate |

## int1_caparray

One side's capacitor array of cap_cmim units of 6.10 um x 6.10 um. A unit is 56.79 fF at the typical corner by Sakit's cap_cmim formula (test size-3 of the kT/C tests), which test unitcap-3 holds within 0.1% of an AC run of the kit's ngspice model at 6.10 um. The cap_bcs and cap_wcs corners scale the model's area term by 0.9 and 1.1 and leave its perimeter term alone. By hand that moves the 6.10 um unit by 0.902 and 1.098 times, and test unitcap-2 measures 0.90 and 1.10 in the kit's model on the first cut's 5.95 um unit. Cs (15 units in parallel), the 15 DAC units and Ci (23 units in parallel) are interleaved in an 11 x 5 core, with two filler dummies and one ring of dummy units around it. The centroids of Cs, of the DAC group and of Ci fall on the array centre. The DAC units are kept off the core boundary to even out the top-plate parasitic between them, and D0 and D1, the first units of the thermometer code, are mirror images.

The planner puts each group on the centre exactly or refuses the counts. A group of odd count can only be centred along odd sides, and a single filler can never be, so the core is the smallest one within 1:3 whose sides and filler count allow it. Fillers go on the boundary in mirror pairs (plus one zero-sum triple for an odd count), the odd groups take the centre cell and zero-sum triples, and everything else is dealt in mirror pairs. Counts that no core can centre (for example Cs, DAC and Ci of one unit each) fail in `sakit plan` with the offset of each group named. Every count set that sizing may choose, Cs from 12 to 20 and Ci from 16 to 32 with the DAC at 15, is centred exactly (tests centre-9 in `tests/sakit/caparray.test`). In six of them on a 7 x 7 core (Cs 12 with Ci 17 or 19, Cs 13 with Ci 16 or 18, Cs 14 with Ci 17, Cs 15 with Ci 16) two or three DAC units sit next to a filler, because a filler triple leaves too few clean mirror pairs inside.

The planner is its own step, `sakit plan` (`sakit/caparray.tcl`). It prints the arrangement and the centroid offsets, and writes `build/plan/int1_caparray.tsv` with the drawing rules, the pitches and each unit's row, column, group and net. `sakit layout` draws from that file and `sakit netlist` takes its counts from it, both refusing a plan made from other sizes, and the layout check compares the GDS with it, so the arrangement is decided once. The integrator's two mirrored arrays and the later tunable loop's arrays will come from the same planner.

Every active unit's top plate is on TOP, which goes to the OTA's virtual-ground input, so the bottom plates take the switch and output nodes. As drawn, Cs and the DAC units share Ci's top plate, so the array cannot integrate (R32 of the design review), and it will be redrawn with their top plates on a net of their own before int1 is built.

| pin | layer | use |
|---|---|---|
| TOP | TopMetal2, right edge | top plates, to the OTA input |
| BS | Metal3, below the array | Cs bottom plates |
| BD0 to BD14 | Metal4, bottom edge | one DAC unit's bottom plate each |
| BI | Metal3, below the array | Ci bottom plates, to the OTA output |
| VSS | TopMetal1, left edge | both plates of every dummy |

## Cells still to draw

int1_ota and int1 are not drawn yet. Three rules from the design review fix what they are, and the benches will hold them.

int1_ota holds its compensation capacitor on each output. Every capacitor that int1 puts around the OTA (Ci, the CMFB capacitors and the integrator wiring) lies outside that cell, and the OTA's benches take those from the loads file's set for int1_ota, so nothing is counted in both the cell and the bench.

In int1 the DAC code has one sense. In phase 1 every DAC unit's bottom plate returns to VCM. In phase 2, D[k] = 1 takes unit k to VREFP on the P side and to VREFN on the N side, and D[k] = 0 does the opposite. Cs samples the input in phase 1 and its bottom plate goes to VCM in phase 2, so the input and the DAC enter with opposite signs and the loop subtracts. One period moves the differential output by

    dVout = (Cs/Ci) (VINP - VINN) - (Cu/Ci) sum over k of (2 D[k] - 1) (VREFP - VREFN)

with Cu the DAC unit, so with the drawn counts (Cs 15 units, Ci 23 units) code 15 at zero input moves the output by -(15/23) × 0.6 V = -0.39 V. The step bench compares each step of int1 with this formula, sign included.

Every switch gate in int1 is driven by a buffer on DVDD inside the cell. supply.idd_ma is the sum of the VDD, DVDD and IBIAS currents, with each part printed beside it.

The pins of int1 that these rules name:

| pin | dir | use |
|---|---|---|
| VDD | supply | OTA |
| DVDD | supply | switch drives |
| VREFP, VREFN | in | DAC references |
| D[14:0] | in | thermometer code, valid in phase 2; D[k] = 1 selects VREFP on the P side |

## Sign-off figures

From `signoff run signoff/int1.toml` in `.ci/run` on a clean clone of commit 03ccc0a (SIGNOFF OPEN, with drc, lvs and pex passing for both cells). The size is the bounding box of the GDS that the same run drew, whose product is the area that sign-off prints.

| cell | size | area | wiring capacitance (Magic, C only) | LVS |
|---|---|---|---|---|
| int1_pair | 53.88 um x 18.73 um | 1009.2 um² | 191.33 fF | 2 devices, 7 ports |
| int1_caparray | 106.70 um x 63.50 um | 6775.4 um² | 331.46 fF | 17 devices, 19 ports |

Our layout check in the same run reports, for int1_pair, an ntap ring closed around all 152 gates and a ptap ring closed around it, each with contacts on all four sides, closed Metal1 and its net (BODY and VSS). It finds 0.0 nm between the centroids of INP and INN (72 gates each), and two rows of 76 gates, each with a dummy at both ends, so 8 dummy gates with gate, source and drain on BODY. For int1_caparray it reports Cs, the DAC group and Ci (15, 15 and 23 units) each 0.0 nm from the array centre, 38 dummies on VSS (the ring of 36 and the two fillers) with the ring closed around the 53 active units, and all 91 units of the 13 x 7 grid (7.900 um x 8.500 um pitch) on their planned nets.

Two sides of the array take 13,551 um², which is most of the 20,000 um² stretch row for the whole integrator. The ring of dummies is 36 of the 91 units.
