# gmc_transconductor hand calculation

## 1. Design

The cell is an `nfet_01v8` differential pair with split tails and a `res_xhigh_po` degeneration
resistor Rs between the two sources, loaded by cascoded `pfet_01v8` current sources. The load gates
(`vcmfb`) are driven by the common-mode feedback amplifier, and the cascode gates (`vbp`) and tail
gates (`vbn`) by the bias core. Both are later cells, so all three are ports. Every branch carries
6 uA at tt_27, and the sizes below stand in `sizes.json`, which both the netlist writer and the
Magic script read. The layout places each transistor pair in one common-centroid row (A B B A,
repeated for four copies) with a dummy at each end, the resistor as two matched bars between two
dummy bars, the NMOS devices and the resistor in a p-tap ring and the PMOS devices in an n-well
ring. Tap strips cross each ring between rows to keep every device within the latch-up distance of
a tap.

The devices are listed in the table below, per side of the pair.

| device  | model                          | W (um) | L (um) | copies | role                         |
|---------|--------------------------------|--------|--------|--------|------------------------------|
| input   | sky130_fd_pr__nfet_01v8        | 8      | 4      | 2      | pair, gate area 64 um2       |
| tail    | sky130_fd_pr__nfet_01v8        | 6      | 4      | 2      | split tail current sink      |
| load    | sky130_fd_pr__pfet_01v8        | 6      | 2      | 4      | current source, gate vcmfb   |
| cascode | sky130_fd_pr__pfet_01v8        | 8      | 1      | 4      | load cascode, gate vbp       |
| Rs      | sky130_fd_pr__res_xhigh_po_1p41| 1.41   | 9.8    | 2 in series | degeneration, s1 to s2  |

The ports are listed in the table below.

| port       | use                                                    |
|------------|--------------------------------------------------------|
| inp, inn   | differential input, common mode 0.9 to 1.25 V          |
| outp, outn | current outputs, held at 1.05 V by the CMFB loop       |
| vcmfb      | load gate, from the CMFB amplifier                     |
| vbp        | cascode gate, from the bias core                       |
| vbn        | tail gate, from the bias core                          |
| vdd, vss   | 1.8 V supply and ground (n-well ring and p-tap ring)   |

## 2. Equations

The square-law device and its overdrive come from Elementary Structures of Analog IC Building
Blocks, section 4.1.1. The split-tail pair is taken one side at a time, and each source sees
Rs / 2 to the differential virtual ground. With the source degeneration of Lecture 3, Single Stage
Amplifiers (section Source Degeneration), a side whose source moves has an effective
transconductance gm / (1 + (gm + gmb) Rs / 2), so

    n  = 1 + (gm + gmb) Rs / 2
    Gm = gm / (2 n)                     (i_diff / v_diff, one current into outp and out of outn)

The drain resistance of a degenerated device is ro (1 + (gm + gmb) Rs / 2), and that of the
cascode load is about gm_c ro_c ro_l (Basic Current Mirrors and Gain Stages, cascode current
mirror output impedance). The kit's model card gives the resistor as
2000 ohm/sq times (l - 0.0592) / (w - 0.056) plus two heads of 188.2 / (w - 0.056 + 1.41) ohm.

## 3. Numbers at tt_27

The input devices are sized for gm/ID of about 16 /V at 6 uA (moderate inversion), and gmb is
taken as 0.2 gm. One ngspice operating point of the device (tt_27, VGS 0.73 V) gave gm/ID of 16.0
and gmb/gm of 0.20, so these two values are a check of the choice, not a fit.

| quantity                  | value                    |
|---------------------------|--------------------------|
| gm of one input device    | 96 uS                    |
| Rs (2 x 14.52 kOhm)       | 29.05 kOhm               |
| n                         | 1 + 115.2 uS x 14.52 kOhm = 2.67 |
| Gm                        | 96 / (2 x 2.67) = 17.96 uS (target 17.8) |
| supply current            | 2 x 6 uA = 12 uA         |
| ro of an input device     | about 3.2 MOhm (gds 0.31 uS at L = 4 um) |
| drain resistance, n side  | 3.2 MOhm x 2.67 = 8.5 MOhm |
| drain resistance, p side  | 84 uS x 2.4 MOhm x 2.4 MOhm, about 480 MOhm |
| output resistance, one cell | about 8.4 MOhm, so 4.2 MOhm with two cells on a node |

Without cascodes the load would give about 10 MOhm per side and each node about 2.7 MOhm, under
the 3 MOhm that keeps the gain loss g_o / Gm under 2 %. The loads are therefore cascoded.

## 4. Headroom

The input and output common modes are shared in the filter, so the input device always has
VDS = VGS. The floor of the common mode is VGS of the input device plus the tail's VDSAT, and the
ceiling is VDD less the load's VSD and the cascode's VDSAT. At tt_27 VGS is 0.72 V and the tail's
VDSAT 0.12 V, and the cascode reference (a 16/8 diode at the branch current) leaves the load 0.23 V
against its VDSAT of 0.12 V. These are BSIM4's figures from the operating point of `make bench`.
The output common mode is set to 1.05 V, and the input common mode may lie between 0.9 and
1.25 V (rows `gm_input_cm` and `sat_margin_input_cm`).

The narrowest case is ff_125, where the constant-gm core draws 1.7 times its tt_27 current as
simulated and 2.6 times with the card's temperature coefficient of `res_xhigh_po`. Both currents
are simulated in the row `sat_margin_hot`. Two sizing steps came from runs. At an output common
mode of 1.10 V, `signoff sim signoff/gmc_lpf.toml transconductor --at vdd=1.62` left the cascode
16 mV of margin at ff_125 with 1.7 times the current, a crossing outside the specification's
corners. At 1.05 V the same run gives 62 mV, and no row at 1.8 V loses margin. With tails 4 um
wide, the tail's margin at ss_125 with a 0.9 V input was 49 mV in `signoff run`, so the tails are
6 um wide.

## 5. Spread of Gm over corners

At a fixed bench bias of 6 uA, gm/ID in weak inversion is 1 / (n kT/q) and falls as 1 / T, and in
moderate inversion it moves less. Scaling by 1 / T therefore bounds it between
16 x 300 / 398 = 12.1 /V at 125 C and 16 x 300 / 233 = 20.6 /V at -40 C. Rs moves by +-15 %
with the resistor corner (2000 +- 300 ohm/sq), paired with slow and fast transistors. The hand
extremes are

    ss_125  Gm = 1 / (2 / 72.6 uS + 1.2 x 33.4 kOhm)  = 14.8 uS
    ff_m40  Gm = 1 / (2 / 124 uS  + 1.2 x 24.7 kOhm)  = 21.8 uS

and the row `gm_cell` holds Gm between 14 and 23 uS, the extremes widened by about 5 %. Halving Rs
raises Gm at tt_27 to 1 / (20.8 kOhm + 17.4 kOhm) = 26.2 uS, outside the band, which the fault
`degeneration_halved` shows.

## 6. Simulated figures

`make bench` runs `benches/transconductor.sp` on the schematic netlist at tt_27 and prints the
hand figures beside the simulated ones. `signoff run signoff/gmc_lpf.toml` runs the same deck on
the extracted netlist at all nine corners and writes `build/signoff/gmc_lpf/spec/table.md`. The
figures of both runs stand in the closing note of the issue that built this cell, with the runs
named.

The gm of the tails (0.9 of the input gm) and of the loads (0.8) are far above the 0.3 that the
noise budget asks for, because their VDSAT is what sets the headroom at ff_125 and at the low end
of the input range. The noise row is a
stretch row and is expected to stay unmet.
