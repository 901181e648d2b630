# gmc_lpf datasheet

## 1. Description

`gmc_lpf` is a fully differential second-order Butterworth low-pass of 1 MHz for the
anti-alias input of a sensor ADC, on SKY130 at 1.8 V. Four degenerated transconductors and two
capacitor nodes form the biquad. Node X carries C1 and the output node carries C2, at 2:1, and
each node has a 4-bit `cap_mim_m3_1` trim array of differential units, each a MIM between the two
sides behind a transmission gate. A constant-gm bias core sets every transconductor's Gm by a
`res_xhigh_po` resistor, a resistor divider sets the common-mode reference `vcm`, and one
common-mode feedback amplifier holds each node.

The block is drawn whole. The figures below come from `signoff run signoff/gmc_lpf.toml` on the
extracted netlist of the drawn top (the sign-off run of this layout), unless a figure names
another run.

## 2. Pins

The pins are listed in the table below. Each is labelled on a metal4 line that reaches the
block's left edge.

| pin            | direction | type      | range | description |
|----------------|-----------|-----------|-------|-------------|
| inp, inn       | input     | analog    | common mode 0.9 to 1.25 V | differential input |
| outp, outn     | output    | analog    | common mode at vcm | differential output, load 0.5 to 1 pF per side |
| vcm            | output    | reference | 0.615 vdd (1.108 V at 1.8 V) | common-mode reference, source resistance 124 to 168 kOhm |
| trim0 to trim3 | input     | digital   | 0 or vdd | trim code, trim3 the MSB |
| vdd, vss       | supply    | power     | 1.8 V, 0 V | supply and ground |

The `vcm` pin is a high-impedance reference and must be buffered before it sets the input
common mode of the source. A resistive load of 1 MOhm would move it by more than 10 %.

## 3. Operating conditions

The conditions under which the figures of section 4 hold are listed in the table below.

| quantity                  | min  | typ  | max  | unit |
|---------------------------|------|------|------|------|
| supply                    | 1.8  | 1.8  | 1.8  | V    |
| temperature               | -40  | 27   | 125  | C    |
| input common mode         | 0.9  |      | 1.25 | V    |
| load capacitance per side | 0.5  | 0.75 | 1.0  | pF   |

The filter's rows hold at 1.8 V only, and no supply range is stated. At 1.62 V the common-mode
window and the reference still hold (sizing report), but the trimmed cutoff at ss_m40 falls below
0.97 MHz: 0.9564 MHz for sample 21, 1 of 30 samples, at code 0, and 0.9518 MHz with 0.5 pF per side (the crossing
`akitune:crossing:ss_m40_1v62_cutoff` in `signoff/pending`).

## 4. Performance after trim

The code search runs first at every corner, and the figures are taken at the code it finds, on
the extracted top at the middle load (0.75 pF per side) with the inputs at `vcm`. They are
figures as ngspice simulates the kit's models, which leave out the temperature coefficient of
`res_xhigh_po`. They are listed in the table below for the nine corners of the kit (tt, ss and
ff at -40, 27 and 125 C, the slow and fast transistors with the passive corners that move the
cutoff the same way).

| corner | cutoff (MHz) | Q     | gain at 10 kHz (dB) | THD (%) | supply (uA) |
|--------|--------------|-------|---------------------|---------|-------------|
| tt_27  | 1.0085       | 0.712 | -0.060              | 0.112   | 85.4        |
| tt_m40 | 1.0045       | 0.712 | -0.061              | 0.192   | 68.4        |
| tt_125 | 1.0102       | 0.710 | -0.063              | 0.059   | 113.0       |
| ss_m40 | 0.9803       | 0.699 | -0.061              | 0.214   | 58.2        |
| ss_27  | 0.9862       | 0.698 | -0.060              | 0.124   | 72.7        |
| ss_125 | 0.9895       | 0.696 | -0.062              | 0.066   | 96.2        |
| ff_m40 | 1.0122       | 0.722 | -0.061              | 0.171   | 82.8        |
| ff_27  | 1.0130       | 0.722 | -0.060              | 0.100   | 103.2       |
| ff_125 | 1.0122       | 0.721 | -0.065              | 0.053   | 136.9       |

The binding cutoff row is met only as ngspice simulates. With the model card's coefficient, which
the silicon follows, it is missed (section 7). The coefficient moves these other figures by more
than a tenth:

- At ff_125, with every `res_xhigh_po` at 0.80, the supply current is 178.2 uA, THD 0.039 % and
  the gain -0.045 dB.
- At -40 C THD is about a quarter higher than in the table, 0.259 and 0.272 % at ss_m40 at the
  two input ends with every `res_xhigh_po` at 1.188 (`signoff sim signoff/gmc_lpf.toml tran_card
  --corner ss_m40 --at res_scale=1.188`), still far under 1 %.

The ranges over the other cases are listed in the table below, beside their limits.

| quantity                | both load and input ends | 30 samples at tt_27  | 30 samples at tt_m40, tt_125 and ff | 30 samples at ss and ff, both load ends | limit            |
|-------------------------|--------------------------|----------------------|-------------------------------------|-----------------------------------------|------------------|
| cutoff (-3 dB)          | 0.9764 to 1.0130 MHz     | 0.9798 to 1.0193 MHz | 0.9804 to 1.0201 MHz                | 0.9713 to 1.0258 MHz                    | 0.97 to 1.03 MHz |
| Q                       | 0.669 to 0.742           | 0.705 to 0.719       | 0.705 to 0.730                      | 0.661 to 0.749                          | 0.6363 to 0.7777 |
| passband gain at 10 kHz | -0.202 to +0.029 dB      | -0.215 to +0.170 dB  | -0.229 to +0.184 dB                 | -0.233 to +0.188 dB                     | -0.5 to +0.5 dB  |
| THD                     | 0.053 to 0.223 %         | 0.104 to 0.165 %     | not run                             | not run                                 | at most 1 %      |
| headroom of the devices | 65.5 mV least            |                      |                                     |                                         | at least 50 mV   |

The load ends are 0.5 and 1 pF per side and the input ends 0.9 and 1.25 V, at every corner for
cutoff, Q and gain and at tt_27, ss_m40 and ff_125 for THD. The headroom is the least VDS - VDSAT
of every conducting device but the bias core's start-up and the trim bits' inverters, at both
input ends (ss_m40 at 1.25 V). Each Monte Carlo sample is trimmed by its own search. The worst
samples are sample 25 for the cutoff at tt_27 (0.9798 MHz), samples 21 and 16 at ss_m40 with
0.5 pF per side over the ss and ff corners (0.9713 and 1.0258 MHz, both at code 0), and sample 13
for THD (0.165 %). The ss and ff corners run their samples at both ends of the ADC load, and the
ff corners at the middle load as well. There the array runs out at code 15, where the cutoff
peaks between the load ends: 981.0, 981.3 and 980.1 kHz at ff_m40 with 0.5, 0.75 and 1 pF per
side. At the ss corners it runs out at code 0, where the lightest load holds the least cutoff:
1028.2, 1032.6 and 1033.3 kHz at ss_m40. Both sets are one run each of the trim planner's deck at
codes 0 and 15 (`akitune.trim.run_fixed`) on the extraction, without mismatch.

The trim codes are planned for the block as drawn, with the wiring of the extraction. On the
schematic netlists, without that wiring, the same search gives 0.9767 to 1.0603 MHz, and the ff
corners stand above the limit (`signoff sim signoff/gmc_lpf.toml ac --schematic`). Q on the
schematic is 0.686 to 0.717 and the supply current 58.2 to 136.8 uA (`signoff sim
signoff/gmc_lpf.toml op --schematic`).

## 5. Distortion, noise and supply rejection

THD is read at 200 mVpp differential and 100 kHz, from the operating point, over the last of three
periods of a 20 ns step, up to the fifth harmonic. Almost all of it is the third harmonic (0.11159 %
of the 0.11162 % at tt_27), which rises as the square of the amplitude. The THD against the input
amplitude at tt_27 on the extraction is listed in the table below, one ngspice run each of the
sign-off run's `tran` deck at tt_27 with its amplitude changed.

| input (mVpp differential) | 200   | 400   | 460   | 480   | 500   | 520   | 600   | 800   |
|---------------------------|-------|-------|-------|-------|-------|-------|-------|-------|
| THD (%)                   | 0.112 | 0.556 | 0.820 | 0.931 | 1.057 | 1.201 | 2.019 | 7.306 |

THD reaches 1 % at 491 mVpp. Three readings of the THD at tt_27 are compared by `akitune compare`: the project's DFT over exactly one
period gives 0.1114 % on the schematic, ngspice's `fourier` of the same waveform 0.1114 %, and the
hand estimate 0.1061 %. The hand figure is the degenerated pair's third harmonic in moderate
inversion (0.246 % for one cell at 100 mV peak) times 0.432, the part that the biquad keeps at a
tenth of its cutoff, where Gm_in and Gm_fb see the same amplitude and their distortion cancels.
The square law alone would give 0.053 %.

The differential output noise from 1 kHz to 10 MHz, flicker noise included, is 187.8 uVrms at
tt_27 and 153.1 (ff_m40) to 235.0 uVrms (ss_125) over the corners, against the stretch row's
150 uVrms. The density and the largest contributors at tt_27 are listed in the table below, from
`design/gmc_lpf/noise.md` (one run of `benches/noise.sp` on the schematic, 189.8 uVrms).

| frequency              | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 3 MHz | 10 MHz |
|------------------------|-------|--------|---------|-------|-------|--------|
| density (nV/rtHz)      | 682   | 268    | 134     | 123   | 52    | 15     |

| contributor                    | share of the noise power |
|--------------------------------|--------------------------|
| transconductor tails           | 51 %                     |
| transconductor loads           | 31 %                     |
| transconductor input pairs     | 17 %                     |
| CMFB, trim array and the rest  | under 1 %                |

ngspice gives the `res_xhigh_po` body, a voltage-dependent resistor in the kit's model, no thermal
noise, so the degeneration resistors are missing from these figures. By the sizing report's hand
equations they add about 55 uVrms, which puts the noise at tt_27 near 196 uVrms. The thermal
estimate by hand is 142 uVrms (sizing report), beside which the sign-off run reads 32 % higher
with its flicker noise.

A ripple on vdd at 100 kHz reaches the differential output at least 60.6 dB down over 30
mismatch samples at tt_27 (sample 19), against the stretch row's 40 dB. The outputs' common mode
follows `vcm`, which is 8/13 of vdd, so the common-mode ripple that the ADC sees is 4.14 to 4.29 dB
under the supply ripple.

The dynamic range at 1 % THD is 59.2 dB at tt_27: an output of 172.3 mVrms against 187.8 uVrms
of noise (58.9 dB with the resistors' noise by hand). With P = 1.8 V x 85.4 uA = 154 uW, N = 2,
fc = 1.0085 MHz and DR as a power ratio, the figure of merit P / (N fc DR) is 0.091 fJ (0.098 fJ
with the resistors' noise by hand).

## 6. Power-up

The benches after trim start from the operating point. Every net of the block starts from a
nodeset, and the first operating point's solution becomes the start of every later trial of the
search. The trim units' plates and the bits' inverter outputs start from the code instead: an on
plate at the side that its gate joins it to, an off plate at ground. ngspice's Newton iteration
then converges without gmin stepping at every corner and on every sample, and gmin stepping runs
only where a held run changes the temperature. At ss, -40 C, over 30 samples at 1.62 V and 30
samples with low passives, the operating point at the found code lies within 21.2 mV of `vcm` on
either output and either side of node X.

From a supply ramp of 10 us at every corner, and of 1 ms at tt_27 and ss_m40, both outputs and
both sides of node X stand within 0.7 mV of `vcm` 10 us after the ramp, and within 21.8 mV over 30
samples at ss_m40 (sample 1), against 150 mV. The bias core then carries 1.85 to 4.33 uA over the
corners and 1.67 uA least over the samples, inside its window of 1.39 to 5.41 uA. Without the
start-up device the core stays dead after the slow ramp and the outputs about 1.07 V from `vcm`,
which the planted fault `startup_removed_powerup` shows.

## 7. Trim

The trim code rises with capacitance, so the cutoff falls as the code rises. One code step is
4.0 % of the cutoff at tt_27 (trim report, section 3). The register should reset to code 7,
which holds the untrimmed cutoff within -25.2 % (ss_m40) and +27.5 % (ff_27) on the extracted
top. The codes span the nine corners at both ends of the ADC load and the mismatch of a part: the
end codes cover 3 sigmas of the mismatch samples' cutoff at every ss and ff corner and both load
ends, with a worst residual of 2.66 % against the plan's 2.8 % (trim report, section 3.1). The
sigmas are those of the layout before the last redraw, which draws other samples under the same
seeds; on the layout as drawn they are 14 % larger at ss_m40 (1.90 % against 1.67 %), so the ends
reach 2.6 of its sigmas there (layout note, section 4). The worst residual that the plan predicts
after the search is 2.3 % at the nine corners.

The code is found by a successive approximation over the four bits, followed by a check of the
next code up, in at most five AC measurements. On the extracted top the codes found are 6 at tt,
1 at ss and 14 at ff, and over the mismatch samples 5 to 7 at tt, 0 to 1 at ss and 13 to 15 at ff.

A part is trimmed once, at 27 C. With the code held, the cutoff stays within 0.9803 to 1.0122
MHz at -40 C and 0.9895 to 1.0122 MHz at 125 C as the kit's models simulate. ngspice leaves out
the temperature coefficient of `res_xhigh_po`, and with the coefficient of the model card the held
cutoff falls to 0.834 MHz at -40 C and rises to 1.258 MHz at 125 C, because the constant-gm bias
makes Gm follow 1/R. The binding cutoff row is therefore missed on silicon as the card describes
it. A new search at each temperature is needed, and even then the cutoff misses at ff_125 and
ss_m40, where the array runs out. With every `res_xhigh_po` at 0.80 of its value at ff_125 the
cutoff is 1.198 MHz at code 15, while Q (0.721), gain (-0.045 dB), THD (0.039 %), headroom
(72.1 mV) and supply current (178.2 uA against 200 uA) stay within their limits. With every
`res_xhigh_po` at 1.188 of its value at ss_m40 the search ends at code 0, where its trial reads
0.878 MHz (the `tran_card` run of section 4).

Each MIM of a unit is switched by an nfet_01v8 and a pfet_01v8 of 1/0.15 um. The gate measures
6.4 kOhm (ff_125) to 42.3 kOhm (ss_m40) with its channel at the output common mode, and lowers Q
at code 15 by 0.12 % (ff_125) to 0.65 % (ss_m40) against ideal switches (trim report, section 5).

## 8. Layout

The block is 212.9 um by 203.9 um, 43,415 um2 against the 50,000 um2 of the area row and 8.5 %
over the plan's aim of 40,000 um2, since each CMFB amplifier carries three tail units for its
matching, the trim units are sized for the mismatch at the end codes and the bias core's PMOS
mirror is drawn at four times the loads' area for the cutoff's matching. Its floor plan is shown
below (`floorplan.png`, drawn by `floorplan.py` from the top's GDS), and its cells are listed in
the table that follows.

![Floor plan of gmc_lpf](floorplan.png)

| cell               | copies | area of one (um2) | area (um2) |
|--------------------|--------|-------------------|------------|
| gmc_transconductor | 4      | 3,502.8           | 14,011     |
| gmc_cmfb           | 2      | 4,938.4           | 9,877      |
| gmc_bias           | 1      | 3,939.7           | 3,940      |
| gmc_vcm            | 1      | 1,152.9           | 1,153      |
| gmc_trim_array     | 1      | 8,701.6           | 8,702      |
| gaps and edges     |        |                   | 5,732      |

The trim array holds 5,234 um2 of MIM, 60 % of its box. The wiring runs over the cells in metal3
and metal4 and never over the MIM. The design of the layout is described in
`design/gmc_lpf/layout.md`.

## 9. Common-mode accuracy

The output common mode stands within 0.67 mV of `vcm` at every corner and code, and within 5.7 mV
at both ends of the input range. Over 30 mismatch samples at tt_27 the error of node X at code 0
reaches 14.9 mV (sample 23) against 20 mV, and 18.4 mV at most over 270 further samples, with a
sigma of 5.6 mV (`signoff sim signoff/gmc_lpf.toml cmfb --corner tt_27 --samples 300`).
