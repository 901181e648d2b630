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
| supply                    |      | 1.8  |      | V    |
| temperature               | -40  | 27   | 125  | C    |
| input common mode         | 0.9  |      | 1.25 | V    |
| load capacitance per side | 0.5  | 0.75 | 1.0  | pF   |

The filter rows were run at 1.8 V only. The common-mode window and the reference were also run at
1.62 V (sizing report), where `vcm` stays inside the window.

## 4. Performance after trim

The code search runs first at every corner, and the figures are taken at the code it finds, on
the extracted top at the middle load (0.75 pF per side) with the inputs at `vcm`. They are
listed in the table below for the nine corners of the kit (tt, ss and ff at -40, 27 and 125 C,
the slow and fast transistors with the passive corners that move the cutoff the same way).

| corner | cutoff (MHz) | Q     | gain at 10 kHz (dB) | supply (uA) |
|--------|--------------|-------|---------------------|-------------|
| tt_27  | 1.0124       | 0.711 | -0.060              | 75.0        |
| tt_m40 | 1.0081       | 0.712 | -0.061              | 60.1        |
| tt_125 | 1.0145       | 0.710 | -0.064              | 99.2        |
| ss_m40 | 1.0226       | 0.698 | -0.062              | 51.1        |
| ss_27  | 0.9796       | 0.697 | -0.060              | 63.8        |
| ss_125 | 0.9833       | 0.695 | -0.063              | 84.5        |
| ff_m40 | 0.9956       | 0.721 | -0.061              | 72.7        |
| ff_27  | 0.9967       | 0.720 | -0.061              | 90.6        |
| ff_125 | 0.9963       | 0.719 | -0.065              | 119.8       |

The ranges over the other cases are listed in the table below, beside their limits.

| quantity                | both load and input ends | 30 samples at tt_27  | limit            |
|-------------------------|--------------------------|----------------------|------------------|
| cutoff (-3 dB)          | 0.9761 to 1.0240 MHz     | 0.9809 to 1.0187 MHz | 0.97 to 1.03 MHz |
| Q                       | 0.668 to 0.740           | 0.705 to 0.720       | 0.6363 to 0.7777 |
| passband gain at 10 kHz | -0.202 to +0.028 dB      | -0.193 to +0.119 dB  | -0.5 to +0.5 dB  |
| headroom of the devices | 65.5 mV least            |                      | at least 50 mV   |

The load ends are 0.5 and 1 pF per side and the input ends 0.9 and 1.25 V, at every corner. The
headroom is the least VDS - VDSAT of every conducting device but the bias core's start-up, at
both input ends (ss_m40 at 1.25 V). Each Monte Carlo sample is trimmed by its own search.

The trim codes are planned for the block as drawn, with the wiring of the extraction. On the
schematic netlists, without that wiring, the same search gives 1.011 to 1.076 MHz, and the ff
corners stand above the limit (`signoff sim signoff/gmc_lpf.toml ac --schematic`). Q on the
schematic is 0.686 to 0.717 and the supply current 51.1 to 119.7 uA.

## 5. Trim

The trim code rises with capacitance, so the cutoff falls as the code rises. One code step is
3.8 % of the cutoff at tt_27 (trim report, section 3). The register should reset to code 8,
which holds the untrimmed cutoff within -27.3 % (ss_m40) and +24.4 % (ff_27) on the extracted
top. The worst residual that the plan predicts after the search is 2.4 % at the nine corners.

The code is found by a successive approximation over the four bits, followed by a check of the
next code up, in at most five AC measurements. On the extracted top the codes found are 6 at tt,
0 to 1 at ss and 15 at ff.

A part is trimmed once, at 27 C. With the code held, the cutoff stays within 0.9734 to 1.0081
MHz at -40 C and 0.9833 to 1.0145 MHz at 125 C as the kit's models simulate. ngspice leaves out
the temperature coefficient of `res_xhigh_po`, and with the coefficient of the model card the held
cutoff falls to 0.828 MHz at -40 C and rises to 1.264 MHz at 125 C, because the constant-gm bias
makes Gm follow 1/R. A cutoff within 3 % over temperature therefore needs a new search at each
temperature. With every `res_xhigh_po` at 0.80 of its value at ff_125 the cutoff is 1.216 MHz even
at code 15, which the 4 bits cannot bring back, while Q (0.721), gain (-0.045 dB), headroom
(71.8 mV) and supply current (155.9 uA) stay within their limits.

Each MIM of a unit is switched by an nfet_01v8 and a pfet_01v8 of 1/0.15 um. The gate measures
6.4 kOhm (ff_125) to 42.3 kOhm (ss_m40) with its channel at the output common mode, and lowers Q
at code 15 by 0.14 % (ff_125) to 0.61 % (ss_m40) against ideal switches (trim report, section 5).

## 6. Layout

The block is 193.0 um by 202.0 um, 38,978 um2 against the 50,000 um2 of the area row. Its floor
plan is shown below (`floorplan.png`, drawn by `floorplan.py` from the top's GDS), and its cells
are listed in the table that follows.

![Floor plan of gmc_lpf](floorplan.png)

| cell               | copies | area of one (um2) | area (um2) |
|--------------------|--------|-------------------|------------|
| gmc_transconductor | 4      | 3,502.8           | 14,011     |
| gmc_cmfb           | 2      | 3,735.2           | 7,470      |
| gmc_bias           | 1      | 2,964.6           | 2,965      |
| gmc_vcm            | 1      | 1,152.9           | 1,153      |
| gmc_trim_array     | 1      | 8,621.4           | 8,621      |
| gaps and edges     |        |                   | 4,758      |

The trim array holds 5,178 um2 of MIM, 60 % of its box. The wiring runs over the cells in metal3
and metal4 and never over the MIM. The design of the layout is described in
`design/gmc_lpf/layout.md`.

## 7. Not yet characterised

Distortion, noise, supply rejection and power-up from a supply ramp are not characterised yet.
The common-mode error of the node X loop over 30 mismatch samples reaches 21.3 mV against the
project's 20 mV row. Both stand in `signoff/pending` with their reasons.
