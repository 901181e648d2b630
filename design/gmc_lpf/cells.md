# gmc_lpf bias, reference and common-mode feedback cells

## 1. Design

Three cells surround the four transconductors of `gmc_lpf`. `gmc_bias` is a constant-gm
(beta-multiplier) core set by a `res_xhigh_po` resistor, with a start-up that acts in DC, and it
gives the tail gates (`vbn`) and the cascode gates (`vbp`) of every transconductor and CMFB
amplifier. `gmc_vcm` is a resistor divider from vdd that sets the common-mode reference `vcm`,
which is also a pin of the block. `gmc_cmfb` is one common-mode feedback amplifier for each
filter node. It compares both outputs of the node with `vcm` and drives the load gates (`vcmfb`)
of the two transconductors on that node.

Every NMOS current source of the block is a whole number of one unit, `nfet_01v8` 3/2 (W/L in
um), so that the mirrors match in width as well as in length. The sizes come from `akitune size`
and stand in `sizes.json`. Its report, `sizing.md`, gives the hand and simulated figures at every
corner and at the 1.62 V crossings. This note gives the reasons for the circuits, which were
reviewed as a plan before they were drawn (design review table, section on the cell plan).

The units per function are listed in the table below. Each unit carries a quarter of a
transconductor side's current, 1.35 uA at tt_27.

| function                         | units            | current at tt_27 |
|----------------------------------|------------------|------------------|
| transconductor tail, per side    | 4                | 5.40 uA          |
| bias core diode                  | 2                | 2.70 uA          |
| bias core source device (K = 4)  | 8                | 2.70 uA          |
| cascode bias sink                | 2                | 2.70 uA          |
| start-up sense                   | 2                | about 0.5 uA (triode) |
| CMFB tail, each of four          | 3                | 4.05 uA          |

## 2. Bias core

The core is a beta multiplier with K = 4, whose devices are listed in the table below.

| instance  | role            | device            | W/L (um) | copies | nodes (d g s b)   |
|-----------|-----------------|-------------------|----------|--------|-------------------|
| xm1       | core diode      | nfet_01v8         | 3/2      | 2      | vbn vbn vss vss   |
| xm2       | core source     | nfet_01v8         | 3/2      | 8      | pd vbn rs vss     |
| xm3, xm4  | core mirror     | pfet_01v8         | 12/4     | 2 each | pd/vbn pd vdd vdd |
| xr        | core resistor   | res_xhigh_po_1p41 | 1.41/6.99 | 2 in series | rs to vss |
| xm5       | start-up        | nfet_01v8         | 1/1      | 1      | pd su vss vss     |
| xm6, xm10 | start-up pull-up| pfet_01v8         | 0.42/10  | 2 in series | su to vdd, gates vss |
| xm7       | start-up sense  | nfet_01v8         | 3/2      | 2      | su vbn vss vss    |
| xm8       | cascode sink    | nfet_01v8         | 3/2      | 2      | vbp vbn vss vss   |
| xm9       | cascode diode   | pfet_01v8         | 10/8     | 1      | vbp vbp vdd vdd   |

In strong inversion the core gives gm(xm1) = 2 (1 - 1/sqrt(K)) / R = 1 / R. The input devices of
the transconductors run at a fixed ratio of the core's W/L and current, so their gm and the
cell's Gm follow 1/R, and the degeneration resistor of the same type follows R. The cutoff then
follows 1 / (R C), and the transistor corners cancel to first order. At the density of the units
the core runs in moderate inversion, where the square law reads 36 % low, so `akitune size`
refines the resistor in ngspice until the core carries 2.70 uA at tt_27.

The mirror's two sides carry the same current, and a mismatch between them moves the core
current, every transconductor's Gm and the cutoff together. The mirror is therefore drawn at the
loads' W/L with four times their area, which halves that share of the cutoff's mismatch. The
cutoff's mismatch by device group is listed in `design/gmc_lpf/mismatch.md`.

The start-up acts in DC. The pull-up holds `su` high while the core carries no current, xm5 then
pulls the PMOS mirror's gate down, and the zero-current state is not an operating point. Once the
core runs, xm7 pulls `su` to a few tens of millivolts and xm5 is off. The pull-up is two
0.42/10 devices in series, because a single 0.42/20 device falls in a model bin whose Pclm is
negative at ss, which ngspice refuses once its parameter check is on. xm7 is two units, so it
sinks the core current against the pull-up's 0.5 uA. With one unit the start-up stayed half on
at the cold corners and held the core at its own current, which then no longer followed the
resistor.

Without xm5 the core stays dead after both ramps at every -40 C corner, and from the dead state
at full supply at the 27 C corners. At 125 C leakage lifts the core within 1 ms without help.
On the extracted netlist at tt_27 a few femtofarads of wiring coupling into `vbn` also start it
on both ramps, so the start-up fault shows at the other corners there.

The cascode gate `vbp` comes from a 10/8 PMOS diode fed by two units. The larger diode of the
review raises `vbp`, which keeps the cascode sink xm8 in saturation at 1.62 V.

## 3. Common-mode reference

`gmc_vcm` is thirteen equal `res_xhigh_po_0p69` segments of 14.63 um from vdd to vss, eight below
`vcm` and five above it, so vcm = 8/13 vdd = 1.108 V at 1.8 V and 0.997 V at 1.62 V. The divider
draws 3.0 uA at 1.8 V and its source resistance is 142 kOhm at tt_27 (124 to 168 kOhm over the
resistor corners, `benches/vcm.sp`). The pin is a reference for gates: 1 uA drawn from it moves
it by about 140 mV, so a circuit that biases the filter's inputs from it must buffer it. The
CMFB amplifiers load it with gates only.

The ratio 8/13 replaced 7/12 (1.050 V) after the review of the cell plan. At 1.62 V the lower
ratio left a tail 21 mV of margin at ff_125 with the card's resistance and a CMFB sense device
16 mV at ff_m40, so the specification's output common mode is now 1.1 V.

## 4. Common-mode feedback amplifier

### 4.1 Circuit

Each node has one amplifier of two NMOS pairs. One pair compares outp with vcm and the other
compares outn with vcm, and the vcm-side drains of both pairs feed a diode that copies one load
side of a transconductor. The devices are listed in the table below.

| instance   | role            | device            | W/L (um)  | copies | nodes (d g s b)          |
|------------|-----------------|-------------------|-----------|--------|--------------------------|
| xm1, xm3   | sense           | nfet_01v8         | 2/2       | 4 each | da outp/outn sa1/sb1 vss |
| xm2, xm4   | sense           | nfet_01v8         | 2/2       | 4 each | vcmfb vcm sa2/sb2 vss    |
| xm5 to xm8 | tail            | nfet_01v8         | 3/2       | 3 each | sa1, sa2, sb1, sb2 to vss |
| xra, xrb   | degeneration    | res_xhigh_po_0p69 | 0.69/15.4 | 1 each | sa1 to sa2, sb1 to sb2   |
| xm9, xm11  | replica load    | pfet_01v8         | 6/2       | 6 each | fb/fa vcmfb/da vdd vdd   |
| xm10, xm12 | replica cascode | pfet_01v8         | 8/1       | 6 each | vcmfb/da vbp fb/fa vdd   |

The replica on the vcm side (xm9 under xm10, the cascode's drain tied to the load's gate) is one
and a half load sides of a transconductor under its cascode, carrying the vcm-side devices' 8.1 uA at
the loads' current density, so its VSD equals the loads' and each load side mirrors 4/6 of it. The replica on the other side gives the sense devices the same drain voltage. When
the output common mode rises, the vcm-side devices carry less, `vcmfb` rises, and the loads
carry less, so the loop is negative. At one unit density for every mirror the systematic error
of the output common mode stays under 3 mV at every corner (`cmfb` bench).

### 4.2 Loop

The loop has two poles. The output pole is set by the node's common-mode capacitance and its very
high common-mode resistance, and the second pole lies at `vcmfb`, g_m of the replica over the gate
capacitance of four load sides and the replica (about 1.3 pF). Without degeneration the
unity-gain frequency lies a few times above the second pole for any current, because both scale
together. Each pair is therefore degenerated between its split tails by 49 kOhm, sized by hand
for 70 degrees at the least load, and 66.1 degrees was simulated at ff_m40 (node X, code 0, `signoff
run signoff/gmc_lpf.toml` on the extracted cells).

The common-mode load of a node is the grounded part of its fixed capacitors, 1.20 pF per side as
drawn, with the cells' own capacitance, and on node Y the ADC load. The switched units are
differential and carry no common-mode current, so the load stays at every code. The cases of the
`cmfb` bench are listed in the table below.

| case    | node X (C1), per side       | node Y (C2), per side                  |
|---------|-----------------------------|----------------------------------------|
| code 0  | 1.20 pF                     | 1.20 pF + load (0.5 or 1 pF)           |
| code 15 | 1.20 pF                     | 1.20 pF + load (0.5 or 1 pF)           |

The loop is broken at the amplifier's sense gates, where 1 TH closes it at DC and the test signal
enters through 1 F. The second cell of the node is wired as the damping cell through 1 TH, so the
node's differential DC level is held as the filter's loop holds it. Without that, a few percent
of mismatch drove the outputs apart to the rails in the Monte Carlo runs.

### 4.3 Matching

The loop holds the amplifier's two inputs together, so the output common-mode error over mismatch
is the amplifier's input offset: every current mismatch in it, divided by the sense pair's
transconductance, which the degeneration holds low. The contributions of each device group are
listed in the table below, from 300-sample runs of the `cmfb` bench (tt_27, node X, code 0) on
the schematic with each device's copies written as separate instances, as the layout draws them,
and one group mismatched at a time. The hand column is Pelgrom's law with the kit's threshold
coefficients (3.36 mV um for the nfet, 5.86 mV um for the pfet).

| group                               | two tail units (mV) | hand (mV) | three tail units (mV) |
|-------------------------------------|---------------------|-----------|-----------------------|
| CMFB tails                          | 5.49                | 4.87      | 3.01                  |
| CMFB replica load                   | 5.14                | 4.77      | 3.02                  |
| transconductor tails                | 3.16                | 2.77      | 2.28                  |
| transconductor loads                | 2.73                | 2.39      | 1.90                  |
| CMFB sense pairs                    | 1.04                | 0.95      | 0.80                  |
| all                                 | 8.16                |           | 5.22                  |

With two units the worst of the signoff's 30 samples was 21.3 mV and a fresh draw reached 23.3 mV,
against the 20 mV row. Each CMFB tail therefore carries three units of the bias core's device,
1.5 times the current, which lets the degeneration fall from 119 to 49 kOhm at the same phase
margin and raises the sense pair's transconductance. On the extraction the worst of the 30
samples is 14.9 mV (sample 23) and of samples 31 to 300 it is 18.4 mV, with a sigma of 5.6 mV.
Four units would give about 3.9 mV of sigma but put the card's supply current at 200.1 uA,
over its row. The tails of an odd count stand in one row as A C B D B D, a dummy, A C C D A B,
which keeps each tail's centroid at the row's centre.

## 5. Supply budget

The block's current at tt_27 is four transconductors at 10.9 uA, two amplifiers at 15.8 uA, the
bias at 8.6 uA and the reference at 3.0 uA (sizing report, section 2), 85.4 uA on the extracted
block. At ff_125 it is 136.9 uA, and 178.2 uA with every `res_xhigh_po` scaled to 0.80, the model
card's value at 125 C (`op` and `op_card` benches of `signoff run signoff/gmc_lpf.toml`).
