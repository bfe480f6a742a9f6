# Comparator noise

The loop model takes the comparator's input-referred noise as one of its parameters. ngspice has no periodic noise analysis, and its devices make no noise in a transient. The figure is therefore an estimate from .noise of the StrongARM's input stage, held in the state it has as the strobe rises. Every figure in this note is such an estimate, made on the extracted layout of the comparator and the divider.

## Method

model/noise.py builds the deck from benches/model_noise.sp and signoff's header and cells files of one corner, runs it and reads the spectrum. `comparator_noise(header, netlist, folder)` returns the frequencies, the density referred to vdiv and the rhigh check below. `integrated_noise(noise, bandwidth, low=1e3)` gives the rms over a band.

The input stage is taken from the extracted tsk_comparator by net, not from typed sizes:

- the pair, with gates on vdiv and vref and channels between tail and drain_div or drain_ref, two units a side;
- the tail devices, with gate strobe between tail and vss;
- the four cap_cmim units on vref;
- the wiring capacitors among vdiv, vref, tail, drain_div, drain_ref, strobe and vss. A wiring capacitor to any other net goes to vss.

The extraction fails if a side has other than two pair units, if there is no tail device or if vref has other than four capacitor units.

The deck holds the stage in its sampling state. The strobe, and with it the tail's gate, is at vrail. Two 0 V sources hold the drains at vrail, as the reset devices leave them, and carry the drain currents. A linear current-controlled source gives their difference as the output, one volt per ampere. The vdiv gates sit on the tap of the extracted tsk_divider, whose top is on vrail, through a 0 V source with `ac 1` that is the input of the analysis. The vref gates sit on 0.6 V behind 100 kOhm, the bench's reference source, with the comparator's own 4 pF. The divider's and the reference source's noise are therefore part of the input noise.

The .noise analysis runs from 1 kHz to 10 GHz at 20 points a decade. ngspice refuses .noise with KLU, so the deck selects the sparse solver after the header's options, and model/noise.py fails if the log shows any other solver. It also fails unless each pair unit carries at least 1 uA and is saturated, with its vds above the vdss that the kit's PSP model reports. Each run prints the drain currents and those device figures.

`integrated_noise` takes the density squared as a power law between neighbouring frequencies. White and 1/f parts are then integrated exactly on the logarithmic grid. It raises ValueError for a band outside the computed spectrum.

## Results

Run: `signoff sim signoff/tayskip.toml comparator --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/runs/noise_corners`, then `comparator_noise` on each corner's header (run.sp up to its `.include cells.spice`) and cells.spice, with SPICE_USERINIT_DIR on the run's spice folder. The decision times are t_decide_ns of the same comparator runs. All figures are estimates from .noise of the extracted input stage and divider.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| input density at 1 kHz, nV/sqrt(Hz) | 321 | 341 | 304 |
| input density at 1 MHz, nV/sqrt(Hz) | 18.4 | 19.9 | 18.2 |
| input density at 100 MHz, nV/sqrt(Hz) | 8.09 | 8.28 | 8.63 |
| rms from 1 kHz to 333 MHz (1/(2 x 1.5 ns)), uV | 155 | 158 | 164 |
| decision time, ns | 1.48 | 1.90 | 1.24 |
| rms from 1 kHz to 1/(2 t), own decision time, uV | 156 | 143 | 178 |
| drain currents div and ref, uA | 75.7 and 74.5 | 53.6 and 61.7 | 93.3 and 82.6 |
| rhigh_ratio at 1 kHz | 0.998 | 0.995 | 1.001 |
| run time, s | 0.4 | 0.4 | 0.4 |

At tt the band from 1 kHz to 1 MHz holds 45 uV of the 155 uV, mostly the divider's and the reference's resistance behind their capacitors. The part above 1 MHz, 148 uV, comes from a floor near 8 nV/sqrt(Hz). The pair's thermal noise alone, with two units of 0.224 mS a side and a factor of 2/3, would give 7.0 nV/sqrt(Hz). The rms over the tt band is about a thirteenth of the offset sigma of 2.04 mV (Tayskip, section Results).

## rhigh check

A second .noise analysis in the same deck takes an unloaded copy of the divider, with its top on vrail. Its tap density at 1 kHz is compared with the thermal noise of the tap's Thevenin resistance, sqrt(4 k T R) with R = ratio (1 - ratio) R_total, where the ratio and R_total come from the copy's operating point. 1 kHz is a decade below the tap's pole near 10 kHz. `comparator_noise` fails when the density is below half of that.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| R_total, MOhm | 16.00 | 21.27 | 10.86 |
| ratio | 0.5025 | 0.5025 | 0.5024 |
| thermal noise of the tap, nV/sqrt(Hz) | 257.5 | 283.2 | 226.9 |
| tap density at 1 kHz, nV/sqrt(Hz) | 256.9 | 281.7 | 227.2 |

The kit's rhigh makes its thermal noise in .noise. The tap's spectrum also shows the resistors' flicker noise at low frequency. At tt the density is 307 nV/sqrt(Hz) at 10 Hz and 264 nV/sqrt(Hz) at 100 Hz, so the check is made at 1 kHz, where the flicker noise and the tap's pole each move the density by under 1 %.

## What the estimate leaves out

- Integration and regeneration. A StrongARM's decision noise is set while the drains discharge and the cross-coupled pair regenerates. The deck freezes the first instant of evaluation, leaves out the cross-coupled pair, the reset devices and the outputs, and the caller's noise bandwidth of 1/(2 t) stands in for the integration time.
- The moving operating point. The tail current and the pair's gm fall as the drains discharge, and the deck holds them at their starting values.
- Sampling and folding. The comparator samples once a clock period. The divider's and the reference's noise lie mostly below 400 kHz and stay correlated over several periods, so they move the threshold slowly rather than adding independent noise to each decision. Wideband noise folds into the sample, which a stationary .noise does not describe.
- The input level. The divider's top is on the corner's vrail, 1.155 V at slow_cold and 1.245 V at fast_hot, so vdiv stands 20 mV below or 25 mV above vref there, and the two sides' currents differ by up to 15 %.
- Mismatch. The runs use the nominal models of each corner.

## Tests

tests/test_model_noise.py checks the integration against a white density, a density with a 1/f part and a pure 1/f density, and that a band outside the spectrum raises. It checks the extraction on the small netlists in tests/cases/noise/, including one with no tail device and one with three pair units on vdiv, the reading of ngspice's spectrum files and log with missing and garbled values, and the rhigh check against a known thermal density. One test runs the deck in ngspice on the small netlist at tt, in under a second, and checks the rhigh ratio, the equal drain currents and the thermal floor of the pair.
