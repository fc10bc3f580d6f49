# System layer

The reference modulator is a second-order lowpass CRFF loop with a 4-bit flash quantizer, clocked at 40 MHz with an OSR of 32, so the band ends at 625 kHz. `sakit system` takes it from `specs/reference.tcl` and `specs/reference_circuit.tcl` to the numbers that the integrators are sized from: the SQNR bound, the loop coefficients and the simulated peak SQNR against input level, then the scaled and quantized coefficients, the capacitors, each integrator's C_L/β in every configuration and its gain and settling requirements. Everything lands in `build/system/reference.tcl`, which the sizing step reads, and `sakit loads` turns the capacitors into the loads that the benches add.

## Specification

The specification file is a Tcl dict that Sakit parses as data and never evaluates. Every key is needed, and an unknown, missing, non-numeric or out-of-range value stops Sakit with one line that names the key and the value.

| key | reference | range Sakit accepts |
|---|---|---|
| order | 2 | 1 to 2 |
| topology | crff | crff |
| bits | 4 | 1 to 8 |
| fs_hz | 40e6 | 1e3 to 1e10 |
| osr | 32 | 2 to 4096, whole |
| supply_min_v, supply_v, supply_max_v | 1.08, 1.2, 1.32 | 0.5 to 5.0, in that order |
| full_scale_v | 0.6 (VREFP - VREFN, differential peak) | 0.01 V up to the lowest supply |
| thermal_snr_db | 78 | 0 to 200 |
| thermal_level_dbfs | -1.5 | -60 to 0 |
| thermal_temp_c | 27 | -55 to 150 |
| scale_swing_vpp, scale_step_vpp | 0.8, 0.4 | 0.01 to 5.0 |
| settle_ns, settle_error | 10, 0.001 (the settling row) | 0.01 to 1000, 1e-6 to 0.1 |
| dc_gain_db | 65 (the gain row, printed beside the gain requirement) | 0 to 200 |
| sqnr_loss_db | 1 (SQNR that each OTA requirement may cost) | 0.01 to 20 |

The circuit file, `specs/reference_circuit.tcl`, holds what the system layer needs of the switched-capacitor circuit: the clock, the unit floor and grid, one section for each integrator (the phase it integrates in, its bank limits and the estimates of its OTA, wiring and switches) and the quantizer's adder. Every value that sizing will replace is an estimate, and the report names those. The int1 estimates come from the architecture's transistor-level trial: 1.6 pF of OTA input a side (an AC figure, R18), 1.0 pF of drain and overlap on each output (R21) and no compensation capacitor. The switch resistances are budgets that the switch sizing must meet at each switch's weakest corner (R24). The same reader rules apply as for the specification, and an integrating phase or adder phase that is not a configuration (phase1, gap1, phase2, gap2) is refused by name.

## SQNR bound

Eqs. 3.1 and 3.2 of Yamamoto's thesis (section 3.3) give the peak SQNR of first- and second-order lowpass loops. Sakit uses their common form, 6.02 N + 1.76 + 10 log10((2L + 1) / pi^(2L)) + (20L + 10) log10(OSR) for order L, whose shaping term is exactly the -5.17 dB and -12.9 dB of the thesis. It also finds the least N for a target by stepping N up from 1.

| case | result |
|---|---|
| order 2, 4 bits, OSR 32 (reference) | 88.2 dB |
| order 2, 4 bits, OSR 96 (thesis prototype) | 112.1 dB |
| least N for 110 dB at OSR 96 | 9 at order 1, 4 at order 2 |
| least N for the 78 dB thermal-noise target at OSR 32 | 3 |

So the 4-bit quantizer leaves about 10 dB between the quantization noise and the thermal-noise target.

## Coefficients

The loop follows appendix A.1 of the thesis. Odd integrators delay and even ones do not, integrator 1 takes b1 u - c1 v, each later integrator takes c_k times the one before it, and the quantizer sees a1 x1 + a2 x2 + b3 u. The NTF is 1 / (1 - L_V), and L_V is linear in the a_k once c_k and g_k fix the loop's poles. Sakit therefore runs the loop open from v, records each integrator's response, and solves the a_k from the first `order` terms of the target's L_V. The b_k are set for STF = 1 (b1 = c1, b3 = 1).

For (1 - z^-1)^2 with c1 = c2 = 1 this gives a1 = a2 = 1 and b = (1, 0, 1). The result is checked before anything else runs: the same loop code, with the quantizer replaced by an added error, must reproduce the target's impulse response (1, -2, 1, 0, ...) over 64 taps to 1e-9. It matches exactly. The solver is not tied to the lowpass case. A resonator pair (g1 feeding x2 back into integrator 1) puts the zeros where the target wants them, which the fourth-order loop will need.

## Behavioural loop

The loop runs sample by sample in Tcl, in volts. The quantizer has 16 levels, 80 mV apart from -0.6 V to +0.6 V, and clips beyond them, so code m gives (2m - 15) / 15 of full scale as the 15-unit thermometer DAC does. 0 dBFS is a sine whose peak equals the 0.6 V full scale.

Each integrator is updated by a command that takes its last output and its ideal step. Today that is the ideal sum. The finite-gain leak of eq. 3.21 and the slew-and-settling update of eq. 3.19 will be dropped in there without touching the loop.

A run puts a sine exactly on FFT bin 2 floor(band / 10) + 1, which is bin 51 of 256 in-band bins at OSR 32 and bin 17 of 85 at OSR 96 for 16384 points. The odd bin keeps the sine's period from dividing the record. The seed sets the sine's phase and the integrators' start states (uniform within half an LSB). 1024 samples of warm-up are thrown away before the record.

## Spectrum and SQNR

The record is multiplied by the periodic Hann window, 0.5 (1 - cos(2 pi n / N)), and transformed with tcllib's `math::fourier`. With the tone exactly on bin k, this window puts the tone's power into bins k - 1 to k + 1 only, and its nulls fall on k ± 2. The SQNR is the power of those three bins over the sum of every other bin from DC up to the band edge, bin N / (2 OSR), which is included.

The spectrum file of `sakit loop --spectrum` is in dBFS per bin. A full-scale sine on a bin gives (N / 4)² full scale² in that bin, and that is the 0 dBFS reference.

## Results

From `make system` (`sakit system --points 16384 --seed 1`) at commit 892c64f:

| level (dBFS) | SQNR at OSR 32 (dB) | SQNR at OSR 96 (dB) |
|---|---|---|
| -60.0 | 24.4 | 49.4 |
| -58.5 | 27.5 | 55.8 |
| -57.0 | 27.3 | 53.9 |
| -55.5 | 30.1 | 54.7 |
| -54.0 | 34.7 | 56.4 |
| -52.5 | 34.6 | 61.5 |
| -51.0 | 35.3 | 61.6 |
| -49.5 | 36.6 | 62.1 |
| -48.0 | 42.0 | 62.5 |
| -46.5 | 39.5 | 64.6 |
| -45.0 | 43.0 | 67.1 |
| -43.5 | 43.9 | 69.2 |
| -42.0 | 46.0 | 70.1 |
| -40.5 | 47.1 | 73.5 |
| -39.0 | 49.0 | 72.4 |
| -37.5 | 50.8 | 74.4 |
| -36.0 | 52.4 | 78.0 |
| -34.5 | 53.8 | 77.0 |
| -33.0 | 53.8 | 79.1 |
| -31.5 | 54.9 | 79.4 |
| -30.0 | 58.3 | 82.3 |
| -28.5 | 59.8 | 83.4 |
| -27.0 | 58.8 | 84.0 |
| -25.5 | 62.5 | 85.6 |
| -24.0 | 64.3 | 86.8 |
| -22.5 | 65.0 | 89.3 |
| -21.0 | 65.8 | 91.9 |
| -19.5 | 68.3 | 92.4 |
| -18.0 | 69.4 | 95.1 |
| -16.5 | 71.9 | 95.3 |
| -15.0 | 71.0 | 97.3 |
| -13.5 | 74.5 | 99.2 |
| -12.0 | 75.5 | 98.7 |
| -10.5 | 76.0 | 102.0 |
| -9.0 | 78.8 | 102.5 |
| -7.5 | 80.3 | 104.4 |
| -6.0 | 83.3 | 105.5 |
| -4.5 | 82.4 | 105.6 |
| -3.0 | 85.2 | 109.1 |
| -1.5 | **86.1** | **110.3** |
| 0.0 | 58.8 | 74.0 |

The peak is 86.1 dB at -1.5 dBFS for the reference and 110.3 dB at -1.5 dBFS at OSR 96. At 0 dBFS the quantizer overloads, because the shaped error adds up to 1.5 LSB to the input and the quantizer input then passes the last threshold.

![SQNR against input level](sqnr_level.png)

![Output spectrum at -1.5 dBFS](spectrum.png)

Both plots are made by `make doc` (`doc/system.gp`) from the same run. The spectrum rises at 40 dB per decade, as (1 - z^-1)^2 should.

### Against the bound and the thesis

The bound assumes a full-scale sine of 2^N half-steps, while our DAC's full scale is 15 steps, so the bound sits 0.56 dB high for this quantizer. Taking that and the -1.5 dBFS level off the 88.2 dB bound leaves 86.1 dB, which is what the reference reaches. In the same way, white quantization noise over one 80 mV LSB predicts 87.6 dB plus the level at OSR 32 and 111.5 dB plus the level at OSR 96.

At OSR 96 the thesis reports 112 dB at -1.5 dBFS (section 3.3, figure 3.1). We reach 110.3 dB at the same level, 1.7 dB below it. This comparison is not gated. Our copy of the thesis has no figure 3.1, so its definition of full scale and its record length are unknown here. One 16384-point record at OSR 96 holds only 85 in-band bins, and seeds 1 to 5 at -1.5 dBFS give 110.3, 109.2, 108.8, 109.6 and 112.6 dB (single `sakit loop --osr 96 --level -1.5` runs, a score and not a gate). The gap to the thesis is within that spread.

## Dynamic-range scaling

The figures of this section and the ones below are from `make system` (`sakit system --points 16384 --seed 1`, with `specs/reference_circuit.tcl`) at commit 23a4fd0, whose report is `build/system/reference.txt`.

Scaling integrator k by a factor multiplies its input coefficients and divides its output coefficients (thesis section 3.6), so the NTF and STF stay as they were. We run the unscaled loop at the level of peak SQNR and take each integrator's swing as six standard deviations of its output, peak to peak (the 3σ swing). Each integrator is scaled to 0.8 Vpp, 80% of the 1.0 Vpp swing row. With STF = 1 the first integrator only integrates shaped quantization error, so that bound alone would push c1 to about 4. The first integrator is therefore also held to a full-scale feedback step of c1 × 0.6 V ≤ 0.4 Vpp, and takes the smaller factor.

| integrator | unscaled swing | swing factor | step factor | factor | bound | scaled swing |
|---|---|---|---|---|---|---|
| int1 | 0.194 Vpp | 4.114 | 0.6667 | 0.6667 | step | 0.130 Vpp |
| int2 | 0.139 Vpp | 5.750 | | 5.750 | swing | 0.800 Vpp |

The scaled coefficients are a = (1.5, 0.1739), b = (0.6667, 0, 1) and c = (0.6667, 8.625). Run again on the same input, with its start states scaled as well, the scaled loop gives exactly the same codes as the unscaled one, and int2 lands on 0.800 Vpp. Note that c2 comes out large, because int2's own swing is small. Its sampling capacitor is then 9 times its Ci, which the table below shows as a low β for int2.

The report also prints the settling of the full-scale step against c1 from 0.4 to 1.3, with Ci = Cs / c1 and the budget's gm of 7.04 mS (tail 0.64 mA at gm/ID 22), so that the choice can be seen.

| c1 | Ci (pF) | β | C_L/β (pF) | step (V) | settling (ns) |
|---|---|---|---|---|---|
| 0.4 | 2.130 | 0.396 | 7.55 | 0.24 | 7.92 |
| 0.5 | 1.704 | 0.344 | 8.15 | 0.30 | 8.51 |
| 0.6 | 1.420 | 0.304 | 8.75 | 0.36 | 9.10 |
| 0.7 | 1.217 | 0.273 | 9.35 | 0.42 | 9.70 |
| 0.8 | 1.065 | 0.247 | 9.95 | 0.48 | 10.30 |
| 1.0 | 0.852 | 0.208 | 11.15 | 0.60 | 11.50 |
| 1.3 | 0.655 | 0.168 | 12.95 | 0.78 | 13.31 |

Past c1 = 0.75 the budget's gm no longer settles the step in 10 ns, which is why the step bound is there.

## Unit capacitors

Each coefficient becomes a ratio of whole unit counts (thesis section 3.7). The first integrator's sampling capacitor equals its DAC, 15 units, one per level step, as in thesis eq. 3.16, so Ci carries c1 and b1 = c1 keeps STF = 1. The second integrator keeps a fixed Ci of 2 units and rounds its Cs, and the adder that forms the quantizer's input keeps 16 units of feedback and rounds a1, a2 and b3, as the thesis's banks do. Each coefficient is quantized after the ones it multiplies along its path, with its target set so that the path's product keeps its value. For a resonator this is eq. 3.6 (c before g, so that cg holds). The lowpass reference has g = 0, and test quantize-3 shows the order on a loop with g = 0.24, where cg comes out 0.300 against 0.312 instead of 0.400.

A count that falls exactly halfway rounds to the smaller coefficient, so a coefficient that sits on a bound stays inside it. The reference meets this case: c1 on the step bound asks for 15 / (2/3) = 22.5 units of Ci, which becomes 23, so c1 = 15/23 = 0.652 and the step is 0.391 Vpp. A count above its bank's limit (32 for int1's Ci, 63 elsewhere) stops Sakit with the coefficient named.

| bank | unit | counts | coefficients |
|---|---|---|---|
| int1 | 6.10 µm, 56.79 fF | Cs 15, DAC 15 × 1, Ci 23 | b1 = c1 = 0.6522 |
| int2 | 2.00 µm, 6.32 fF | Cs 18, Ci 2 | c2 = 9 |
| adder | 2.00 µm, 6.32 fF | a1 25, a2 3, b3 16, over 16 | a1 = 1.5625, a2 = 0.1875, b3 = 1 |

The second integrator and the adder take the floor unit, 2 µm a side, because the first integrator shapes their noise (int2's sampling branch comes to 2.8% of the first integrator's switch noise). The quantized loop peaks at 87.0 dB against 86.1 dB unquantized, so the loss is -0.86 dB. The NTF moves a little with the coefficients, and here it moves the right way. The swept curve is in the plot above as a dashed line.

## kT/C

The first integrator's input-referred noise in band (thesis section 3.9, eqs. 3.13 and 3.14 with Cs equal to the DAC) has three parts. Each switched branch gives 4kT / (OSR C): the input sampling capacitor, and the DAC referred through c1 / b1, which gives 4kT ΣC_D / (OSR Cs²). The OTA's own noise, sampled at the end of phase 2, leaves 2γ(1 + α) kT / (β C_L) on the output, of which the part (1 - β)² stays across Ci, and it enters the loop as an input of the integrator, so it is referred through b1. Sakit adds the three at 27 °C and takes the smallest int1 unit on a 0.05 µm grid that reaches the 78 dB target at -1.5 dBFS, redoing the table at each size because β and C_L follow the capacitors.

| term | V² in band | alone |
|---|---|---|
| input sampling switches | 6.081e-10 | 83.21 dB |
| DAC switches | 6.081e-10 | 83.21 dB |
| OTA in phase 2 (β 0.277, C_L 2.48 pF, γ = 2/3 and α = 1.5 estimated) | 7.713e-10 | 82.18 dB |
| total | 1.987e-9 | 78.07 dB |

That gives Cs = 0.852 pF, a DAC unit of 56.79 fF and Ci = 1.306 pF. One grid step smaller (6.05 µm) misses 78 dB. The architecture's estimate was 0.81 pF and 54 fF, and the array is drawn at 6.10 µm. Test ktc-1 holds each term against a hand calculation written out in the test, and ktc-2 shows that a factor of 2 in any term fails it.

## Configurations and C_L/β

Each integrator's OTA is studied in every configuration that it works in (thesis section 3.10): the four intervals of the clock, each at the cap_cmim corners 0.9, 1.0 and 1.1. Only cap_cmim capacitors follow the corner; wiring and the OTA's own capacitance do not. For each row Sakit lists the feedback capacitor, every capacitor on the summing node and every capacitor on the output, split into those inside the OTA cell (its input, output and compensation capacitance and its output wiring), those that the integrator adds around it (Ci, the CMFB capacitors and the integrator wiring) and those outside the integrator (the next integrator's sampling capacitor in the phase it samples, and the adder's feedforward capacitor in phases 1 and 2). Then

    β = Cf / (Cf + ΣC_summing)
    C_L = ΣC_output + Cf (1 - β)

with Cf = Ci, and τ = C_L / (β gm) from eq. 3.20. The sampling capacitor and the DAC sit on the summing node only in phase 2, and in the gaps neither the next integrator nor the adder is connected.

| configuration | role | β at 1.0 | C_L at 0.9 / 1.0 / 1.1 (pF) | C_L/β at 0.9 / 1.0 / 1.1 (pF) |
|---|---|---|---|---|
| phase1 | hold | 0.4345 | 2.089 / 2.160 / 2.227 | 5.111 / 4.972 / 4.863 |
| gap1 | gap | 0.4345 | 1.947 / 2.002 / 2.054 | 4.763 / 4.608 / 4.483 |
| phase2 | integrate | 0.2773 | 2.359 / 2.479 / 2.599 | 8.847 / 8.940 / 9.063 |
| gap2 | gap | 0.4345 | 1.947 / 2.002 / 2.054 | 4.763 / 4.608 / 4.483 |

C_L,min is 1.947 pF in gap1 at 0.9× with β 0.409, the lightest load for the phase margin and the compensation (R17). The largest C_L/β is 9.063 pF in phase 2 at 1.1×, with β 0.287 and C_L 2.599 pF, which sets gm. Of int1's output load in phase 2 at 1.0×, 1.05 pF is inside the OTA, 0.21 pF is the CMFB and wiring, 0.27 pF lies outside the integrator (0.114 pF of int2's Cs and 0.158 pF of feedforward), and Ci (1 - β) adds 0.94 pF. The architecture put the phase-2 C_L/β near 4.5 pF with the β of 0.35 to 0.45 it had before R18. The table's 9.06 pF is recorded as R33 in the design review. The second integrator's table is in the report. Its largest C_L/β is 1.36 pF in phase 1 at 1.1×, where its β is only 0.078 because Cs is 9 times Ci.

In this table the OTA's input, output and compensation capacitance and the wiring are estimates, and the report lists them as such. `sakit size` computes the table again from the sized devices and writes it into the same result, so after `make` the file holds the sized table (C_L,min 1.219 pF in gap1 at 0.9× and the largest C_L/β 5.521 pF in phase 2 at 1.1×, see Sizing of int1_ota). The figures on this page are those of the system layer alone.

## Requirements

The gain requirement is the lowest OTA gain at which the loop loses no more than 1 dB of SQNR with the finite-gain leak of eq. 3.21 on one integrator. By charge conservation the state leaks by (1 + 1/A) / (1 + (1 + S)/A), where S is the integrator's input capacitance over Ci, and the step shrinks by 1 / (1 + (1 + S)/A). The delaying and non-delaying integrators share this form. Our copy of the thesis gives the non-delaying one a minus sign in the leak, which would put its pole outside the unit circle, so we do not follow it there.

The slew-and-settling requirement comes from two places. The loop search takes eq. 3.19 on one integrator over the 10 ns window, with the slew rate tied to τ through the pair's gm/ID: the tail is 2 gm / (gm/ID) and slews C_L, and gm = (C_L/β) / τ, so SR = 2 / (β τ gm/ID) with the β and C_L of the largest C_L/β. Eq. 3.19 leaves out a step whose slewing outlasts the window, which Sakit takes as pure slewing. The settling row asks for more: the full-scale step c1 × 0.6 V must settle to 0.1% within 10 ns at the slow corner. Sakit solves eq. 3.19 for it with the switch pole in cascade, whose time constant is each unit's reference switch times its unit plus the summing-node switch times Cs and the DAC (0.406 ns at 1.1×), and which adds τ ln(τ / (τ - τ_sw)) to the tail. Each search is a bisection of at most 40 steps and fails if it does not converge. The loop searches pool the signal and noise of records with seeds 1, 2 and so on until they hold 1024 in-band bins (seeds 1 to 4 at 16384 points, 32 seeds at 2048), because one 16384-point record's SQNR moves by about half a dB from seed to seed. A first version pooled four seeds at any length, and at 2048 points it put int1's gain requirement above 65 dB, so shorter records now take more seeds (tests seeds-1 and system-5.1).

| | int1 | int2 |
|---|---|---|
| gain for 1 dB of SQNR | 31.6 dB | 45.5 dB |
| loop: τ, gm | 4.381 ns, 2.069 mS | 4.352 ns, 0.313 mS |
| settling row: τ, gm | 1.373 ns, 6.600 mS | |
| governs | settling row | loop |
| slew rate, tail at gm/ID 22 and 18 | 231 V/µs, 0.600 mA | 329 V/µs, 0.035 mA |

Both gain requirements lie far below the specification's 65 dB, which the OTA must still meet. For int1 the settling row governs by a factor of 3.2 over the loop, as R1 foresaw. Its 6.6 mS and 0.60 mA fit the budget's 0.64 mA tail at gm/ID 22.

The searches use one fixed set of seeds, so their results are reproducible but carry the scatter of the records, about ±0.3 dB of loss at 16384 points. `tclsh tests/bench/seeds.tcl` (a score, not a gate, run once outside CI on the result above) gave int1's gain requirement as 31.8 dB with seeds 5 to 8 and 33.4 dB with seeds 9 to 12, and the loop's τ as 4.32 ns and 4.78 ns, against 31.6 dB and 4.38 ns with seeds 1 to 4. With seeds 1 to 4, gains of 70 to 120 dB on int1, which change the codes but not the noise, lost -0.36 to +0.11 dB.

## Loads file

`sakit loads` reads a system result (`build/system/reference.tcl` by default) and writes `build/size/int1_loads.spice`. For each configuration it holds two subcircuits: `int1_loads_CONFIG` (OUTP, OUTN, VCM) with the capacitors outside int1, for the integrator's benches, and `int1_ota_loads_CONFIG` (OUTP, OUTN, INP, INN, VCM) with the capacitors outside int1_ota, for the OTA's benches: Ci from each output to the opposite input, the sampling capacitors and wiring on the summing nodes, and the CMFB, wiring and external loads on the outputs. No capacitor of the OTA (input, output, compensation) is in either, so nothing is counted in both a cell and its bench. Unit arrays are cap_cmim devices, so they follow the bench's capacitor corner, and the rest are plain capacitors. `int1_ota_loads_lightest` and `int1_ota_loads_heaviest` (and the same for int1) point at the configurations of C_L,min and of the largest C_L/β. A missing or garbled system result, or one that names an unknown configuration, stops `sakit loads` with one line and leaves an earlier loads file as it was.

## Checks

`signoff` simulates none of the system layer's figures, so each kind is computed a second time or held against a hand calculation.

| check | what it compares | where |
|---|---|---|
| numpy SQNR | `tests/independent/sqnr_check.py` reads the code streams that `sakit loop --codes` writes at -40, -10 and -1.5 dBFS, recomputes the Hann spectrum and SQNR with numpy and must agree within 0.5 dB. It differed by under 0.01 dB at all three levels. | `make independent` |
| tone in white noise | a unit sine on bin 1001 of 16384 plus uniform noise of ±0.01 must give 44.77 dB at OSR 2, worked out by hand, within 0.3 dB | spectrum-1 |
| 0 dBFS reference | a full-scale sine reads 0 dBFS in its bin, and a -10.5 dBFS loop input reads -10.5 dBFS at the output, as STF = 1 gives | spectrum-5, loop-spectrum-1 |
| white-noise estimate | the mean over -24, -18, -12 and -6 dBFS of the simulated SQNR minus 87.6 dB plus the level must lie within 1.5 dB. The band was set after the first sweep had been seen, and a factor of two in noise power still falls outside it. | loop-3 |
| thesis bound | least N of 9 and 4 at 110 dB and OSR 96, 112 dB at N = 4, 88.2 dB for the reference | bounds-1 to bounds-3 |
| coefficients | the impulse response against the target, and caught errors of 0.1% in a1 or a2 and of a and c swapped between the integrators | coefficients-1 to coefficients-8 |
| numpy table, settling and loads | `tests/independent/loads_check.py`, written from thesis section 3.10 and not from the Tcl, recomputes every row of both tables, C_L,min and the largest C_L/β, gm and the slew rate of each requirement, eq. 3.19 for the loop's probe step, the row's settling time by its own numerical solution, and every capacitor of every subcircuit of the loads file, within 0.1%. Its 63 tests include a factor of 2 in C_L, β where C_L/β belongs, a swapped minimum and maximum and garbled inputs. It passes on the run above. | `make check-loads`, in `make independent` |
| load_minmax_swap | one patch swaps C_L,min and the largest C_L/β in the table, the other the lightest and heaviest wrappers of the loads file. The sign-off run of `.ci/run` on a clean clone at 477e3bb reported both caught by the numpy check, in 150 s for the two, most of it the table fault's rebuild of the system result. | `signoff/int1.toml` |
| loads file in ngspice | the lightest OTA set and the heaviest int1 set, driven at 1 MHz with the kit's cap_cmim model, against the table's capacitors (Ci in series with the summing node's), within 0.2% | loads-ac-1 |
| unit capacitor | Sakit's cap_cmim formula against an AC run of one unit in the kit's model at 2.0 µm and 6.1 µm, within 0.1% | unitcap-3 |
| table rows | a phase-2 row at 1.1× and a gap row at 0.9× worked out by hand, and C_L,min from a gap row when the gap carries less than hold | row-1, row-2, table-1, table-2 |
| kT/C | each noise term and the total at one point against a hand calculation in the test, and a factor of 2 in any term falls outside it | ktc-1, ktc-2 |
| eq. 3.19 and 3.21 | the leak, the settled step in the linear, slewing and slew-only cases, and the settling time with and without the switch pole, each against a hand calculation | leak-1, settled-1, time-1 |
| scaling | the scaled loop's codes equal the unscaled loop's, and scaling only the inputs changes them | scale-1, scale-3, system-3 |
| rounding | an exact half, and 1e-8 and 3e-8 either side of it, for a denominator and a numerator | count-1 |

## Benchmark

`make bench` times one loop run of 65536 points (66560 samples with the warm-up) and its FFT on their own, with the same stimulus as the sweep. Two runs one after the other at commit 34f999f gave 531 ms and 442 ms for the loop and 1602 ms and 1619 ms for the FFT with its window. The whole sweep, 41 levels at two OSRs with 16384 points each, took 45 s in the run above.

With the scaling, the quantized sweep and the requirement searches, `sakit system` at 16384 points took 3 min 29 s on one core at commit 23a4fd0, with other runs sharing the machine: about 45 s for the two sweeps, 22 s for the quantized sweep and 2.5 min for the four searches, each of which runs about 13 pooled evaluations of four 16384-point records. The parts are estimates from the loop's own timing, not separate timings.
