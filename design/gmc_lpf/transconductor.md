# gmc_transconductor hand calculation

## 1. Design

The cell is an `nfet_01v8` differential pair with split tails and a `res_xhigh_po` degeneration
resistor Rs between the two sources, loaded by cascoded `pfet_01v8` current sources. The load gates
(`vcmfb`) are driven by the common-mode feedback amplifier, and the cascode gates (`vbp`) and tail
gates (`vbn`) by the bias core, so all three are ports. Every branch carries 5.4 uA at tt_27. The
sizes below come from `akitune size` and stand in `sizes.json`, which both the netlist writer and
the Magic script read. The layout places each transistor pair in one common-centroid row (A B B A,
repeated for four copies) with a dummy at each end, the resistor as two matched bars between two
dummy bars, the NMOS devices and the resistor in a p-tap ring and the PMOS devices in an n-well
ring. Tap strips cross each ring between rows to keep every device within the latch-up distance of
a tap.

The devices are listed in the table below, per side of the pair.

| device  | model                          | W (um) | L (um) | copies | role                         |
|---------|--------------------------------|--------|--------|--------|------------------------------|
| input   | sky130_fd_pr__nfet_01v8        | 8      | 4      | 2      | pair, gate area 64 um2       |
| tail    | sky130_fd_pr__nfet_01v8        | 3      | 2      | 4      | split tail, four bias units  |
| load    | sky130_fd_pr__pfet_01v8        | 6      | 2      | 4      | current source, gate vcmfb   |
| cascode | sky130_fd_pr__pfet_01v8        | 8      | 1      | 4      | load cascode, gate vbp       |
| Rs      | sky130_fd_pr__res_xhigh_po_1p41| 1.41   | 10.09  | 2 in series | degeneration, s1 to s2  |

The ports are listed in the table below.

| port       | use                                                    |
|------------|--------------------------------------------------------|
| inp, inn   | differential input, common mode 0.9 to 1.25 V          |
| outp, outn | current outputs, held at vcm (1.108 V) by the CMFB loop |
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

The sizing step (`akitune size`) takes the input device's gm from gm/ID = 18 /V at 5.4 uA with
the fitted Level 1 card, and the degeneration from the Gm that the cutoff needs. The figures are
those of the sizing report.

| quantity                  | value                    |
|---------------------------|--------------------------|
| gm of one input device    | 98.5 uS (gmb 20.0 uS)    |
| Rs (2 x 14.96 kOhm)       | 29.91 kOhm               |
| n                         | 2.771                    |
| Gm                        | 17.77 uS (target 17.77)  |
| supply current            | 2 x 5.4 uA = 10.8 uA     |

`make bench` gives 17.04 uS and 10.47 uA on the testbench's ideal 5.4 uA bias, and the sizing
report gives 17.97 uS on the drawn bias cell at tt_27. The loads are cascoded, because a simple
load would leave each node under the 3 MOhm that keeps the gain loss g_o / Gm under 2 %. With two
cells on a node the differential resistance is about 8 MOhm (`cmfb` bench).

## 4. Headroom

The input and output common modes are shared in the filter, so the input device always has
VDS = VGS. The floor of the common mode is VGS of the input device plus the tail's VDSAT, and the
ceiling is the cascode's gate plus its |VTH| (Elementary Structures of Analog IC Building
Blocks, section 4.3.2). The sizing report gives both edges at every corner by hand and as
simulated. The tails were widened from two 6/4 devices to four 3/2 units per side and the input
devices run at gm/ID = 18 /V, because a 0.9 V input otherwise left the tail of Gm_in under 50 mV
at ff_125 (design review, finding C4).

The narrowest case is ff_125, where the constant-gm core draws about 1.6 times its tt_27 current
as simulated and 2.1 times with the card's temperature coefficient of `res_xhigh_po`. The cell
rows `sat_margin_hot` apply 1.7 and 2.6 times the current to the testbench's bias, and the node
rows of the `cmfb` bench apply the drawn bias at 1.8 and 1.62 V.

## 5. Spread of Gm over corners

At a fixed bias, gm/ID falls with temperature and Rs moves by +-15 % with the resistor corner, so
the row `gm_cell` holds Gm between 14 and 23 uS on the testbench's fixed 5.4 uA, the hand extremes
of the first sizing widened by about 5 %. With the drawn constant-gm bias the spread as simulated
is 1.33 over the nine corners (sizing report, section 4), the spread that the trim covers.
Halving Rs raises Gm at tt_27 to about 28 uS, outside the band, which the fault
`degeneration_halved` shows.

## 6. Simulated figures

`make bench` runs `benches/transconductor.sp` on the schematic netlist at tt_27 and prints the
hand figures beside the simulated ones. `signoff run signoff/gmc_lpf.toml` runs the same deck on
the extracted netlist at all nine corners and writes `build/signoff/gmc_lpf/spec/table.md`.

The gm of the tails and loads is about as large as the input gm, not the 0.3 that the noise
budget asks for, because their VDSAT sets the headroom at ff_125 and at the low end of the input
range. The sizing report estimates the thermal output noise at about 142 uVrms before flicker
noise, and the noise row is a stretch row.
