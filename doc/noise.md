# Input-referred noise of the comparator

## 1 Bench

benches/noise.sp measures the input-referred noise of the comparator from the S-curve of repeated comparisons with a noisy input. It runs as the noise bench of signoff/comparator.toml on the extracted R and C netlist at every corner, and `karlatch noise-fit` counts and fits its output as the post script (doc/noise_fit.md).

The first stage integrates its noise onto fn and fp from the clock edge until the lower of the two has fallen to the threshold of MRP and MRN, where the latch is released. The bench takes the density of that noise from a noise analysis of the static preamp: CLK is held high, fn and fp are held through noiseless 1 mOhm resistors halfway between VDD and the threshold of a lone MRP-sized device, and the current of each hold is read as a voltage. The input-referred density of INP, which alone carries the difference, is averaged from 10 MHz to 1 GHz and printed as density_nv.

The trip point is found next without noise, by the offset bench's bisection of the first comparison from the reset operating point over +/-250 mV in 16 steps. A step goes to the side whose output is lower at the end of the evaluation. The same runs give the time at which the lower of fn and fp reaches the held level at the trip point, and the window is twice that time after the edge, the time a steady fall would take to reach the threshold.

The S-curve follows. A trnoise source in series with INP carries the density as white noise, sampled every 50 ps and so flat far beyond the 1/(2 window) of about 0.7 GHz that the integration passes. Its rms is sqrt(density / (2 x 50 ps)). The bench expects sigma near sqrt(density / (2 window)) and spaces 11 levels by half of that, centred on the trip point. Each level runs 40 comparisons of a 4 ns period in one transient and writes both outputs for the fit. The figures that the run log holds are listed in the table below.

| Figure | Meaning |
|---|---|
| held_mv | level of fn and fp in the noise analysis |
| threshold_mv | threshold of the lone release device at VGS = VDS = VDD/2 |
| density_nv | input-referred density, nV/sqrt(Hz) |
| window_ps | integration window at the trip point |
| expected_mv | sigma expected from the density and the window |
| source_mv | rms of the trnoise source |
| trip_mv | trip point without noise |

The curve is only about 0.5 to 1.5 mV wide from 2 % to 98 %, so levels about zero would miss it on a cell whose systematic offset is a few tenths of a millivolt or more, and the levels are centred on the trip point for that reason. On the shipped cell the trip points lie within 0.22 mV of zero (section 3), so levels about zero would still have bracketed the curve there.

The deck runs the sparse solver. KLU refuses the noise analysis, and on the extracted netlist it stopped with "timestep too small" within a few nanoseconds once an input source stepped every few tens of picoseconds. The clock edges sit 7 ps after the sampling instants of the source, because an edge that coincides with a breakpoint of the source stopped the run in the same way.

## 2 Cost

The cost of one level of 10 comparisons (40 ns) on the extracted netlist at tt and on one core is listed in the table below for the transient step and the source step. Each deck is the bench's run.sp of the sign-off run of section 3 with 2 bisection steps and one level, timed whole, less 2.36 s for the same deck with no level (`taskset -c 2` to `6`, ngspice 45).

| Transient step | Source step | Time (s) |
|---|---|---|
| 5 ps | 20 ps | 17.7 |
| 10 ps | 20 ps | 14.6 |
| 20 ps | 20 ps | 11.7 |
| 10 ps | 50 ps | 8.2 |
| 20 ps | 50 ps | 5.4 |

The bench uses a 20 ps transient step and a 50 ps source step, so 440 comparisons cost about 240 s. With the 16 bisection steps a corner took 292 s on the extracted netlist, all five corners running at once on five cores (`taskset -c 2-6 signoff sim signoff/comparator.toml noise`, commit 6e966ac). On 2 cores the five corners take about 12 minutes of the 20 that the plan gives the noise row.

## 3 Noise on the extracted cell

The noise at each corner on the extracted R and C netlist of the shipped cell is listed in the table below (`signoff sim signoff/comparator.toml noise`, commit 6e966ac). Late comparisons are those whose outputs had not both passed 0.2 and 0.8 VDD when the clock fell, counted by the lower output. The shift is the fitted centre less the trip point.

| Corner | Density (nV/sqrt(Hz)) | Window (ps) | Expected (mV) | Trip point (mV) | Sigma (mV) | Standard error (mV) | Shift (mV) | Late of 440 |
|---|---|---|---|---|---|---|---|---|
| tt | 8.78 | 761 | 0.225 | -0.149 | 0.253 | 0.020 | +0.025 | 16 |
| ss_cold | 8.34 | 1241 | 0.167 | -0.011 | 0.139 | 0.012 | +0.080 | 56 |
| ss_hot | 12.21 | 861 | 0.294 | -0.217 | 0.231 | 0.020 | +0.165 | 19 |
| ff_cold | 6.80 | 741 | 0.177 | -0.088 | 0.217 | 0.017 | +0.055 | 4 |
| ff_hot | 11.58 | 701 | 0.309 | +0.034 | 0.361 | 0.028 | -0.046 | 3 |

The worst figure is 0.361 mV at ff_hot against the limit of 1.0 mV, so the noise_rms row is met at every corner. The fit lies between 0.79 and 1.23 times the estimate from the density at every corner. The estimate counts only the first stage over a fixed window and ignores the latch, which section 5 shows to be a fair reading for this cell.

The fitted centre lies up to 0.165 mV (ss_hot) from the trip point of the bisection, several standard errors of the centre. The bisection judges the first comparison from the reset operating point and the S-curve 40 consecutive ones, but the cause of the shift was not traced. It does not move sigma, because the levels span +/-2.5 expected sigmas about the trip point and the fit takes the centre as a free parameter.

## 4 Second simulations

`make noise-repeat` (lib/karlatch/repeat.tcl) runs the bench on the schematic at tt with trrandom in place of trnoise and with the threshold of MINP raised by 2 mV. The random source holds one Gaussian value of 0.30 mV sigma for each comparison and changes a quarter period into the reset phase, and it repeats with the seed, so the run is reproducible. The check runs in CI and passes when three conditions hold: the trip point has moved by at least 1 mV, the fitted centre lies within three of its standard errors of the trip point, and the fitted sigma lies within three standard errors of 0.30 mV. Levels about zero would all lie 2 mV from a curve less than 1 mV wide and the fit would fail, so the run also shows that the levels follow the trip point. In the run of this change the trip point moved to +1.972 mV, the centre lay 0.026 mV (1.19 standard errors) above it and the fit gave 0.2788 +/- 0.0216 mV, 0.98 standard errors low.

`make noise-check` runs the bench at every corner of the schematic with trrandom of the bench's own rms held for each 50 ps step in place of trnoise (`karlatch noise-white`). It carries the same density below 10 GHz and repeats with the seed, so the noise model is held to a fixed draw (doc/model.md, section 8.6).

The bench itself does not repeat. Six runs on the schematic at tt, two with `.option seed=1` and one each with seeds 2 to 5, are listed in the table below (`taskset -c 2-6 tclsh studies/noise_spread.tcl tt 1 1 2 3 4 5`). The two runs of seed 1 differ, so trnoise in ngspice 45 does not take its draws from the seed option.

| Run | Seed | Sigma (mV) | Standard error (mV) |
|---|---|---|---|
| 1 | 1 | 0.3282 | 0.0258 |
| 2 | 1 | 0.2683 | 0.0208 |
| 3 | 2 | 0.2933 | 0.0227 |
| 4 | 3 | 0.2781 | 0.0215 |
| 5 | 4 | 0.3102 | 0.0241 |
| 6 | 5 | 0.2870 | 0.0222 |

The spread of the six fits is 0.0219 mV against a mean reported standard error of 0.0228 mV (ratio 0.96), so the fit's standard error describes the run-to-run scatter of the bench. Their mean, 0.294 mV, is 1.21 times the 0.243 mV expected from the schematic's density of 8.27 nV/sqrt(Hz) over its 581 ps window.

## 5 Latch noise

The reference paper (Design and Simulation of Low-Power, High-Speed Double-Tail Comparators, section 4) states that the noise of the latch-side devices dominates and gives the output noise of eq. 17 from them. studies/latch_noise.sp tests that claim on the schematic. It is the noise bench with a trnoise current source across the channel of each of MRP, MRN, MLN1, MLN2, MLP1 and MLP2, and two switches: input_on for the input source and latch_on for the six current sources. MTAIL2 is left out because its noise is common to both sides.

Each current source is white with the one-sided density of 4kT gm times a factor, held for the whole cycle. gm is that of the device at the metastable point, the last instant after the edge at which lp and ln lie within 50 mV of each other, in a noiseless transient at the trip point. The factor is the kit's drain current noise of a lone copy of the device at its voltages at that instant (noise analysis, 10 MHz to 1 GHz, flat within 1 % over it) over 4kT gm. It came out at 3.1 to 9.0, well above the long-channel 2/3, so sources sized from gm alone with the textbook factor would understate the latch side by a factor of 5 to 13 in power. Where the latch-side curve is too steep for the bench's level spacing, the levels are spaced more closely (level_scale).

The figures are listed in the table below (`tclsh studies/latch_noise.tcl CORNER CASE...` on the schematic, with the deck and driver of the commit that added them). Cases that were run more than once are listed with every run. The share is the latch-only variance over the sum of the latch-only variance and the mean input-only variance.

| Corner | Input only (mV) | Latch only (mV) | Level scale | Both (mV) | Latch share | Factors MRP, MLN, MLP |
|---|---|---|---|---|---|---|
| tt | 0.2663 +/- 0.0207, 0.2765 +/- 0.0214, 0.3207 +/- 0.0250 | 0.1556 +/- 0.0121 | 0.5 | 0.3912 +/- 0.0324, 0.3352 +/- 0.0264 | 22 % | 6.62, 6.51, 3.12 |
| ss_cold | 0.2608 +/- 0.0208 | 0.0568 +/- 0.0054 | 0.5 | 0.2627 +/- 0.0210 | 4.5 % | 3.79, 4.06, 1.37 |
| ff_hot | 0.4391 +/- 0.0345, 0.4182 +/- 0.0324 | 0.0485 +/- 0.0039 | 0.1 | 0.3452 +/- 0.0270, 0.4256 +/- 0.0330 | 1.3 % | 9.04, 8.74, 4.77 |

At tt the latch-only run at level scale 1 gave 0.1529 +/- 0.0145 mV, within 0.2 standard errors of the run at 0.5. At ff_hot the latch-only run at 0.1 counted 108 late comparisons, because its levels lie within 0.08 mV of the trip point. The runs with both groups scatter by up to 3.2 standard errors about the root of the summed separate variances (0.328 mV at tt, 0.432 mV at ff_hot), more than the spread of section 4 leads one to expect, and the cause was not traced. They cannot resolve a latch share below about a third, so the share rests on the latch-only runs.

The first stage carries 78 to 99 % of the variance, so for this cell the claim of eq. 17 does not hold: the input pair integrating onto fn and fp sets the noise, and the latch side matters only at tt, where it adds about a fifth. The study is an estimate. The real drain noise of the latch devices follows their bias through the cycle, while the sources here are white and fixed at the metastable point, where the latch devices conduct most.

## 6 Model

The noise model of eq. 17, with the first stage's own noise and the latch devices referred through the first-stage gain, is described in doc/model.md, section 8. Its shares at every corner put the input pair first everywhere, and the two pairs of eq. 17 (the release pair and the latch PMOS) at 6 to 45 % of the variance, most at ss_cold. The latch-noise study of section 5 gives a smaller latch side (1.3 to 22 %), because its sources are white and fixed at the metastable point, while the model follows each device's noise through the evaluation. Both put the claim of eq. 17 aside for this cell. The model's totals of 0.29 to 0.47 mV lie under the 1.0 mV limit at every corner.

## 7 Memory between comparisons

The bench's comparisons are not independent at the slow corners. On the extracted layout at ss_hot one run repeated its previous decision 416 times in 429 against 380 expected for independent comparisons at the counted fractions, and at the level where INP won half the time it gave the same decision in 35 of 39 neighbouring pairs (doc/model.md, section 8.6). A decision that leans towards the previous one steepens the S-curve, so the fitted sigma comes out low, and at ss_cold and ss_hot the fit lies 11 standard errors below the model. The noise_rms row is met at every corner with the fitted figures and with the model's totals, but the bench reads low at the slow corners until it breaks the memory, for example by a comparison of a large input of fixed sign between the counted ones. That costs a second transient period per comparison, which the 20 minutes that the plan gives the noise row on 2 cores do not hold at five corners, so it stays open, recorded here and as finding 46 of doc/design_review.rst.
