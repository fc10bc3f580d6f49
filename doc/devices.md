# Devices

Sakit sizes transistors from tables rather than from equations. `sakit gmid` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at every corner of `signoff/int1.limits.toml` and writes one table per corner and device, `build/gmid/CORNER-DEVICE.tsv`. Sizing picks a length and a gm/ID for each device and reads everything else (current density, gain, fT, capacitances, saturation voltage) from the table at the corner that is worst for that device's job. `sakit mismatch` adds the threshold and gain-factor mismatch of both devices, which the common-mode error of the OTA is predicted from, and `sakit tablecheck` simulates one table point a second time on a device of another shape.

## What the tables hold

Each table sweeps a device of two fingers of 5 µm at eight lengths (0.13 to 2 µm), eight drain voltages (0.05 to 0.6 V, denser below 0.2 V) and gate voltages from 0 to 1.32 V in 10 mV steps, with source and bulk tied. The gate grid is the same at every corner, so tables of different corners can be compared row by row. PMOS voltages and currents are written as magnitudes. Everything that scales with the device is given per µm of width.

| column | meaning |
|---|---|
| l_um, vds_v, vgs_v | drawn length, drain voltage, gate voltage |
| id_per_um | drain current per µm (A/µm) |
| gm_id, gm_gds | gm/ID (1/V) and the intrinsic gain |
| ft_hz | gm / (2π cgg), with cgg from the AC analysis |
| vdsat_v | the model's saturation voltage (PSP `vdss`) |
| vdsat_eff_v | effective saturation voltage, see below |
| cgg_per_um, cdd_per_um | gate and drain capacitance per µm from the AC analysis (F/µm) |
| gm_per_um, gds_per_um | gm and gds per µm (S/µm) |
| sid_per_um | drain-current noise density at 1 MHz per µm, thermal and flicker (A²/Hz/µm) |

A lookup interpolates linearly in gm/ID at one of the swept lengths, always on the strong-inversion side of the gm/ID peak. For example, at tt, L = 0.13 µm and vds = 0.3 V a gm/ID of 15 gives the following (tables of `make -j4 gmid` at 91d433a, that is `sakit gmid --limits signoff/int1.limits.toml` once per corner and device):

| device | vgs (V) | ID/W (µA/µm) | gm/gds | fT (GHz) | cgg (fF/µm) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.505 | 6.47 | 12.3 | 11.5 | 1.34 |
| sg13_lv_pmos | 0.493 | 3.02 | 14.7 | 5.79 | 1.24 |

![gm/ID against current density](devices_gmid.png)

![gm/gds against gm/ID](devices_gain.png)

The plots show tt and the two extreme corners, ss_hot (ss, 85 °C) and ff_cold (ff, -40 °C), at vds = 0.3 V. At the left end of each gm/ID curve, near vgs = 0, the current is mostly leakage, so gm/ID falls again and the gain curves turn back on themselves. Sizing never reads that part of a table.

## Capacitances come from an AC analysis

The gate and drain capacitances are measured with a small-signal AC analysis at 1 MHz, as the imaginary part of the gate (or drain) current divided by 2πf, with the other terminals AC-grounded. PSP reports `cgg` and `cdd` in its operating point, but these hold only the intrinsic charge, and the overlap and junction parts (`cgsol`, `cgdol`, `cjd` and so on) are reported apart. For one 5/0.13 µm NMOS finger at tt, vgs = 0.5 V and vds = 0.3 V (a single ngspice run outside Sakit), the operating point gave `cgg` = 1.45 fF, `cgsol` = 3.14 fF and `cgdol` = 3.08 fF, while the AC analysis gave 7.67 fF, which is their sum. A table built from `cgg` would have put the OTA's input capacitance five times too low, and β, C_L/β and the gm requirement with it. The architecture notes (Transistor layer) give the same picture for a 10/0.13 µm PMOS.

Note that the fringe part of the overlap does not scale with width alone. The kit's model cards set the outer fringe capacitance to `cfrw = 2e-16/ng` for the NMOS and `1e-16/ng` for the PMOS, that is 0.2 fF (0.1 fF) per µm of width and per side, divided by the number of fingers. A table swept at two fingers therefore holds half of the single-finger fringe, 0.2 fF/µm in the NMOS cgg and 0.1 fF/µm in its cdd, and a device of nf fingers carries 2/nf of that. Sizing and the second-simulation check move the table's share to each device's own finger count (`sakit::kit::per_finger`). We sweep two fingers rather than one because the kit's model computes the drain and source diffusions of any even finger count the same way per µm (half of the 0.38 µm shared diffusion for each finger), so the drain junction in the table matches a wide multi-finger device, while a single finger carries its whole 0.34 µm end diffusion and would overstate cdd.

## Effective saturation voltage

The swing of the OTA depends on how low a drain voltage each output device tolerates. The model's `vdss` does not say this well in weak inversion, because it stays near 0.13 V at 85 °C however low the current is (0.136 V for an NMOS at L = 0.5 µm and gm/ID = 20 at ss_hot). We therefore use an effective saturation voltage: the drain voltage at which gm/gds falls to half its value at vds = 0.3 V, interpolated linearly between the swept drain voltages. It depends on length and gate voltage only, so it is repeated on the rows of every drain voltage. If gm/gds is still above half at 0.05 V, the table holds 0.05 as an upper bound.

![Saturation voltages at ss_hot](devices_vdsat.png)

At ss_hot and vds = 0.3 V the NMOS tables give the following (same run as above):

| L (µm) | gm/ID | ID/W (µA/µm) | vdsat_eff (V) | vdss (V) |
|---|---|---|---|---|
| 0.25 | 18 | 1.74 | 0.110 | 0.141 |
| 0.5 | 18 | 0.99 | 0.115 | 0.141 |
| 0.25 | 13.5 | 4.88 | 0.140 | 0.161 |
| 0.5 | 13.5 | 2.72 | 0.142 | 0.161 |

These agree with the quick sweep in the architecture notes (about 0.11 V near gm/ID 18 and 0.14 V at 13.5). For the PMOS at L ≥ 0.25 µm the effective value lies above `vdss` (0.187 V against 0.141 V at L = 0.5 µm and gm/ID = 18), because its gm/gds at 0.3 V is high (92) and still rising steeply there, so half of it is reached early. Half of 92 is still far more gain than the NMOS has at 0.3 V (17 at the same point), so the criterion is strict for the PMOS. For the 50 mV margin that every device keeps, sizing therefore takes the lesser of the two saturation voltages, and the model's alone where it is above 0.25 V, because a device that is not saturated at 0.3 V has no meaningful effective value (see Sizing of int1_ota, section Rules).

## Mismatch

The kit draws mismatch per instance. With `.lib cornerMOSlv.lib mos_tt_mismatch`, every sg13_lv instance receives its own `delvto` and mobility factor `factuo`, whose one-sigma values are the area coefficients `delvto_mm` and `factuo_mm` divided by √(W·L), and also its own width and length, drawn with fixed one-sigma values of 4 nm and 2 nm. We checked that ngspice draws every instance of a netlist apart, that one seed (`.option seed`) gives the same draws on every run and that another seed gives others.

`sakit mismatch` runs one netlist of 200 instances for each device and each of two gate areas, W/L = 2/0.5 µm and 10/2 µm with one finger, at the tt corner of the limits file, all with seed 1. Each instance has its own drain source at 50 mV, and the gate is swept from 0 to the corner's supply in 5 mV steps. VT and β are taken at the peak of gm. β is the peak gm divided by the drain voltage, and VT is the gate voltage of the peak minus ID/gm there minus half the drain voltage. A threshold shift only translates the curve and a mobility factor only scales it, so each moves its own figure. In the kit's model a `delvto` of 7 mV moved VT by 7.00 to 7.03 mV and β by less than 0.01%, and `factuo` = 1.01 moved β by 0.91 to 0.92% at 2/0.5 µm (0.98% at 10/2 µm) and VT by less than 0.11 mV (test mismatch-7). Each β is divided by the instance's own drawn W/L, which the deck reads back, before the spread is taken, so that the width and length draws do not blur the mobility term. The spreads of the two areas are fitted with σ² = A²/(W·L) + σ0². When σ0² comes out negative, the area term alone explains both areas within their noise, so σ0 is written as zero and A is fitted through the origin.

From `make gmid` at 91d433a (`sakit mismatch --limits signoff/int1.limits.toml`, 200 samples a device and area, seed 1):

| device | A_VT (mV·µm) | kit delvto_mm | A_β (%·µm) | kit factuo_mm | VT floor (mV) | β floor (%) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 4.06 | 3.9 | 0.501 | 0.5 | 0 | 0.040 |
| sg13_lv_pmos | 2.30 | 2.2 | 0.329 | 0.33 | 0 | 0.028 |

| device | W/L (µm) | σ(VT) (mV) | σ(β)/β, own W/L (%) | σ(β)/β as simulated (%) |
|---|---|---|---|---|
| sg13_lv_nmos | 2/0.5 | 4.06 | 0.502 | 0.650 |
| sg13_lv_nmos | 10/2 | 0.905 | 0.119 | 0.160 |
| sg13_lv_pmos | 2/0.5 | 2.30 | 0.331 | 0.535 |
| sg13_lv_pmos | 10/2 | 0.513 | 0.079 | 0.134 |

Both VT floors came out negative and were set to zero. The spread of 200 normal draws has a relative standard deviation of 1/√398 = 5%, so the measured coefficients must lie within 15% of the kit's (test mismatch-10). A factor of 2, or the other device's coefficients, falls outside. Note that all four netlists share one seed and one instance order, so they see the same normal draws, scaled. The `delvto` draws of seed 1 read back from the instances spread by 4.04 mV at 1 µm², 3.6% above the kit's 3.9 mV·µm, which is most of the 4% by which both A_VT come out high. The `factuo` draws spread 8.8% above the kit's value, and the 0.92 sensitivity of β takes most of that back.

The width and length draws are not part of the area law. The file therefore also holds dw_nm and dl_nm (4.02 and 2.06 nm measured), and the gain-factor spread of one device is

    σ(β)/β = sqrt(A_β²/(W·L) + σ0² + (dw/W)² + (dl/L)²)

which for the 2/0.5 µm NMOS gives 0.68%, against 0.65% simulated and 0.50% for the area term alone. The formula is a little high because β follows W/L less than fully, as it follows the mobility factor. The file gives single devices. A pair differs by √2 times these, so, for example, two 10/2 µm NMOS replicas differ in VT by 1.28 mV at one sigma. The result is `build/gmid/mismatch.tcl`, a Tcl dict, and the run took 8.4 s (6.8 s inside ngspice).

## Second-simulation check

`sakit tablecheck` reads one point of each table (by default tt, L = 0.13 µm, vds = 0.3 V, gm/ID = 15), simulates a device of 20 µm in four fingers of 5 µm at the gate voltage the table gives, with one operating point and one AC analysis at the corner's process and temperature, and compares ID/W, gm/ID and the gate capacitance per width with the table. Any figure more than 1% off, measured against the smaller of the two values, fails the check. It runs as a stage of `make test` on the tables that `make all` built.

On the tables above (`sakit tablecheck` at 91d433a, 0.3 s of ngspice):

| device | quantity | table | simulated | error |
|---|---|---|---|---|
| sg13_lv_nmos | ID/W (A/µm) | 6.46844e-06 | 6.45542e-06 | -0.20% |
| sg13_lv_nmos | gm/ID (1/V) | 15 | 14.9957 | -0.03% |
| sg13_lv_nmos | cgg/W, fringe for four fingers (F/µm) | 1.24057e-15 | 1.24086e-15 | +0.02% |
| sg13_lv_pmos | ID/W (A/µm) | 3.01772e-06 | 3.01281e-06 | -0.16% |
| sg13_lv_pmos | gm/ID (1/V) | 15 | 14.9956 | -0.03% |
| sg13_lv_pmos | cgg/W, fringe for four fingers (F/µm) | 1.19161e-15 | 1.19153e-15 | -0.01% |

The small ID/W error is the table's linear interpolation between 10 mV gate steps. The table's gate capacitance is compared after its fringe share for two fingers is replaced by the share for four. Without that step the NMOS would read 8.0% high and the PMOS 4.2%, and tables swept at one finger read 24% and 12.6% high (for the NMOS, 1.54 against 1.24 fF/µm), which is how the finger-divided fringe was found. A table whose ID/W is doubled fails the check (test tablecheck-7).

## Commands

| command | writes | time |
|---|---|---|
| `make -j4 gmid` | the twelve tables and `build/gmid/mismatch.tcl` | 33 s on four threads, about 7 s a table of which 5.6 s in ngspice (`make bench`) |
| `sakit mismatch [--limits FILE] [--out DIR]` | `DIR/gmid/mismatch.tcl` | 8.4 s |
| `sakit tablecheck [--gmid DIR] [--corner NAME] [--l UM] [--vds V] [--gm-id X]` | nothing, prints one line a figure | under 1 s |

A limits file without a corner named tt, a missing or garbled limits file, and a missing, garbled or short table stop the command with one line naming the file, and leave any earlier result in `build/` as it was.
