# gmc_lpf datasheet

## 1. Description

`gmc_lpf` is a fully differential second-order Butterworth low-pass of 1 MHz for the
anti-alias input of a sensor ADC, on SKY130 at 1.8 V. Four degenerated transconductors and two
capacitor nodes form the biquad. Node X carries C1 and the output node carries C2, at 2:1, and
each node has a 4-bit `cap_mim_m3_1` trim array switched to ground. A constant-gm bias core sets
every transconductor's Gm by a `res_xhigh_po` resistor, a resistor divider sets the common-mode
reference `vcm`, and one common-mode feedback amplifier holds each node.

The block is netlisted from `sizes.json`. Its cells are drawn, but the top layout is not, so the
figures below come from `signoff run signoff/gmc_lpf.toml` on the schematic netlists. The same
ac bench was also run with every cell extracted (rows `cutoff_cells` and `q_cells`), which
section 4 gives beside them.

## 2. Pins

The pins are listed in the table below.

| pin            | direction | description |
|----------------|-----------|-------------|
| inp, inn       | input     | differential input, common mode 0.9 to 1.25 V |
| outp, outn     | output    | differential output, common mode held at vcm, load 0.5 to 1 pF per side |
| vcm            | output    | common-mode reference, 0.615 vdd (1.108 V at 1.8 V) at every corner, source resistance 124 to 168 kOhm |
| trim0 to trim3 | input     | trim code, trim3 the MSB, logic high at vdd |
| vdd, vss       | supply    | 1.8 V and ground |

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

The code search runs first at every corner, and the figures below are taken at the code it
finds. They are listed in the table below for the nine corners of the kit (tt, ss, ff at -40,
27 and 125 C) and over 30 mismatch samples at tt_27, each trimmed by its own search.

| quantity                | corners              | both load and input ends | 30 samples           | extracted cells      | limit            |
|-------------------------|----------------------|--------------------------|----------------------|----------------------|------------------|
| cutoff (-3 dB)          | 1.0024 to 1.0252 MHz | 0.9993 to 1.0285 MHz     | 0.9786 to 1.0184 MHz | 0.9825 to 1.0184 MHz | 0.97 to 1.03 MHz |
| Q                       | 0.682 to 0.716       | 0.653 to 0.735           | 0.687 to 0.722       | 0.690 to 0.720       | 0.6363 to 0.7777 |
| passband gain at 10 kHz | -0.065 to -0.060 dB  | -0.202 to +0.028 dB      | -0.151 to +0.143 dB  |                      | -0.5 to +0.5 dB  |
| supply current          | 51.1 to 119.7 uA     |                          |                      |                      | at most 200 uA   |
| headroom of the cells   | 65.5 mV least        |                          |                      |                      | at least 50 mV   |

The supply current is 51.1 uA at ss_m40, 75.0 uA at tt_27 and 119.7 uA at ff_125.

## 5. Trim

The trim code rises with capacitance, so the cutoff falls as the code rises. One code step is
about 4 % of the cutoff at tt_27. The register should reset to code 8, which holds the untrimmed
cutoff within -26.0 % (ss_m40) and +27.4 % (ff_27). The codes are planned to cover the filter
both on the schematic and with the drawn cells' wiring, and the trim then leaves at most 2.9 %
of cutoff error at the nine corners and both load ends.

The code is found by a successive approximation over the four bits, followed by a check of the
next code up, in at most five AC measurements. On the schematic the codes found are 8 at tt, 3 at
ss and 15 at ff, which equal the codes that `akitune plan` predicts (design/gmc_lpf/trim.md).

A part is trimmed once, at 27 C. With the code held, the cutoff stays within 1.0024 to 1.0252 MHz
at -40 and 125 C as the kit's models simulate. ngspice leaves out the temperature coefficient of
`res_xhigh_po`, and with the coefficient of the model card the held cutoff falls to 0.860 MHz at
-40 C and rises to 1.302 MHz at 125 C, because the constant-gm bias makes Gm follow 1/R. A
cutoff within 3 % over temperature therefore needs a new search at each temperature. With every
`res_xhigh_po` at 0.80 of its value at ff_125 the cutoff is 1.226 MHz even at code 15, which the
4 bits cannot bring back, while Q (0.714), gain (-0.045 dB), headroom (71.9 mV) and supply
current (155.8 uA) stay within their limits.

## 6. Not yet characterised

Distortion, noise, supply rejection, the layout of the block and its area are not characterised
yet. They stand in `signoff/pending` with their reasons. The drawn cells already take 59,891 um2
against the 50,000 um2 of the area row, most of it the trim array's 34,292 um2.
