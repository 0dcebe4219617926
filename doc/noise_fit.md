# Probit fit of the noise bench

## 1 Counting

The noise bench leaves scurve.txt and one file scurve_K.txt a level in its run folder. scurve.txt holds one "key value" pair a line: supply, period, cycles, trip and "level K value" for K from 0 without a gap, with at least 3 levels. Every key appears exactly once, and any other line is an error. Each scurve_K.txt is ngspice `wrdata` output with `wr_singlescale` and `wr_vecnames`: a header of time, v(OUTP_B) and v(OUTN_B) in either case, then rows of three numbers.

Comparison c is judged at (c+1) times the period, where the clock starts to fall, with both outputs interpolated linearly between the neighbouring rows. The outcomes are listed in the table below (supply VDD).

| Outputs at the sample | Outcome |
|---|---|
| OUTP_B below 0.2 VDD and OUTN_B above 0.8 VDD | INP wins |
| OUTN_B below 0.2 VDD and OUTP_B above 0.8 VDD | INN wins |
| neither, OUTP_B lower | INP wins, counted late |
| neither, OUTN_B lower | INN wins, counted late |
| equal | error |

Both limits are strict. `wrdata` prints nine digits of time, so the small steps that ngspice takes at a breakpoint can print the same time on neighbouring rows. Equal times are therefore read, and only a time that steps back fails. A missing file or key, a row that is not three numbers, a header that is not three names and a file that ends before the last sample also fail.

## 2 Fit

The probability that INP wins is fitted as Phi((x - mu)/sigma) by maximum likelihood over the binomial counts of every level. The levels are centred and scaled by their spread, P = Phi(a + b u) is solved by Fisher scoring from a least-squares fit of the probits of the fractions clipped to 1/(2n) from either end, and a step is halved until the likelihood does not fall. The iteration stops when a step moves a and b by less than 1e-10 of their size. The standard errors come from the inverse Fisher information at the optimum, by the delta method for sigma = 1/b and mu = -a/b. Counts may be fractional. Phi is taken from erfc, by its series below 2 and its continued fraction above, and the logarithms and density ratios of the smaller tail are taken in scaled form, so they stay finite far out.

The fit fails with its reason when a count, level or trial number is garbled or out of range, a level is repeated, fewer than 3 levels are given, fewer than 2 levels have a count strictly between 0 and the trials, the slope b is not positive or is less than 3 of its standard errors, or 100 iterations pass without convergence or a value leaves the doubles.

## 3 Command

`karlatch noise-fit [FOLDER]` counts FOLDER, or $SIGNOFF_DIR when none is given, fits the S-curve and prints one line a level and a line of the fit, none of which holds " = ". The figures listed in the table below follow in this order.

| Figure | Meaning |
|---|---|
| noise_mv | sigma, mV |
| noise_se_mv | standard error of sigma, mV |
| noise_mean_mv | mu less the trip point, mV |
| noise_late | late comparisons over all levels |

Any error is printed on stderr with a non-zero exit, and no figure is printed.

## 4 Tests

tests/scurve.test recovers sigma and mu to 1e-6 from exact expected counts, and fits 400 sets of binomial counts drawn with srand(1) at sigma 0.3 mV, mu 0.05 mV, 11 levels at half-sigma steps and 40 trials. In that run (`tclsh tests/scurve.test`, commit bce8e2d) the spread of the fitted sigmas was 1.012 times the mean reported standard error and the spread of mu 0.936 times, and the mean sigma was 0.2955 mV, 1.5 % below the drawn value. The counting cases are the folders of tests/cases/scurve, written by write_cases.tcl there.
