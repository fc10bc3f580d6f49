# System layer

The reference modulator is a second-order lowpass CRFF loop with a 4-bit flash quantizer, clocked at 40 MHz with an OSR of 32, so the band ends at 625 kHz. `sakit system` takes it from `specs/reference.tcl` to the numbers that the integrators are sized from. This first part gives the SQNR bound, the loop coefficients and the simulated peak SQNR against input level. Scaling, unit capacitors, kT/C and the integrator requirements will be built on top of it.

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

## Checks

The SQNR is a figure that `signoff` does not simulate, so it is computed a second time and held against hand calculations.

| check | what it compares | where |
|---|---|---|
| numpy SQNR | `tests/independent/sqnr_check.py` reads the code streams that `sakit loop --codes` writes at -40, -10 and -1.5 dBFS, recomputes the Hann spectrum and SQNR with numpy and must agree within 0.5 dB. It differed by under 0.01 dB at all three levels. | `make independent` |
| tone in white noise | a unit sine on bin 1001 of 16384 plus uniform noise of ±0.01 must give 44.77 dB at OSR 2, worked out by hand, within 0.3 dB | spectrum-1 |
| 0 dBFS reference | a full-scale sine reads 0 dBFS in its bin, and a -10.5 dBFS loop input reads -10.5 dBFS at the output, as STF = 1 gives | spectrum-5, loop-spectrum-1 |
| white-noise estimate | the mean over -24, -18, -12 and -6 dBFS of the simulated SQNR minus 87.6 dB plus the level must lie within 1.5 dB. The band was set after the first sweep had been seen, and a factor of two in noise power still falls outside it. | loop-3 |
| thesis bound | least N of 9 and 4 at 110 dB and OSR 96, 112 dB at N = 4, 88.2 dB for the reference | bounds-1 to bounds-3 |
| coefficients | the impulse response against the target, and caught errors of 0.1% in a1 or a2 and of a and c swapped between the integrators | coefficients-1 to coefficients-8 |

## Benchmark

`make bench` times one loop run of 65536 points (66560 samples with the warm-up) and its FFT on their own, with the same stimulus as the sweep. Two runs one after the other at commit 34f999f gave 531 ms and 442 ms for the loop and 1602 ms and 1619 ms for the FFT with its window. The whole sweep, 41 levels at two OSRs with 16384 points each, took 45 s in the run above.
