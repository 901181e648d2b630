# gmc_lpf trim array and top layout

## 1. Design

The whole `gmc_lpf` is drawn as one top cell, `layout/gmc_lpf.tcl`, that places the four
transconductors, the two CMFB amplifiers, the bias core, the Vcm reference and the trim array and
wires them. The block must meet the area row of 50,000 um2 and is aimed at 40,000 um2 or less.
The cells other than the trim array take 25,600 um2 as drawn today. The first drawn trim array
took 34,292 um2, because every switched unit was a grounded MIM on each side, and it is redrawn
with differential units.

The sizes below are those of `akitune plan` on the extraction of the whole top, drawn and
planned again until the wiring stood still (`make check-plan`). The layout script of the array
draws every size that the planner can give within unit sides of 3.8 to 4.4 um, C2's floating
plates of 3 to 9 um, C1's of 19 to 25 um and grounded plates of 18 to 25 um.

## 2. Trim array

### 2.1 Units and switches

A differential unit of C2's step is two MIMs of half its capacitance, of opposite orientation.
One has its top plate on the p side and its bottom plate on a plate node that a transmission gate
joins to the n side. The other mirrors it. A unit therefore carries no common-mode current, and
the bottom-plate parasitic, which is several times the top plate's, loads both sides alike. C2's
bit k is 2^k units and C1's bit k is 2^(k+1) units, so the node totals keep their 2:1 ratio at
every code. Each bit of each node and orientation shares one plate node, with one transmission
gate finger for each MIM on it.

The parts are listed in the table below.

| part                | drawn as                                            | differential capacitance |
|---------------------|-----------------------------------------------------|--------------------------|
| C2 floating         | two MIM 3.09 x 3.09 um, opposite orientation        | 42.0 fF                  |
| C1 floating         | two MIM 21.83 x 21.83 um, opposite orientation      | 1932.5 fF                |
| grounded part       | one MIM 24.34 x 24.34 um on each of the four sides  | 599.8 fF per node        |
| unit (C2's step)    | two MIM 4.13 x 4.13 um, opposite orientation        | 73.3 fF                  |
| switch, each MIM    | nfet_01v8 1/0.15 and pfet_01v8 1/0.15 in parallel   |                          |
| bit inverter        | nfet_01v8 1/0.15 and pfet_01v8 1/0.15, one per bit  |                          |

C1 carries 60 unit MIMs and C2 30, the same counts of sites as the first array, so the
common-centroid placement of the first array (each bit spread from the middle to the edge in
mirror pairs, C1's orientations on the two colours of a checkerboard) is kept. The MIM of a unit
falls from 179 fF on each side to 37 fF, and the switched MIM from 16.1 pF to 3.3 pF.

### 2.2 Switch resistance

The nodes sit at the output common mode of 1.1 V, where an NMOS gate at 1.8 V barely conducts.
The PMOS of the gate carries the unit. The resistance of one finger of each, at a channel of
1.05 V with the gates at the rails, is listed in the table below (one ngspice operating point per
corner and supply, the kit's combined models).

| corner | vdd (V) | nfet 1/0.15 | pfet 1/0.15 | gate     |
|--------|---------|-------------|-------------|----------|
| ss_m40 | 1.8     | 4.76 MOhm   | 85.8 kOhm   | 84.3 kOhm |
| ss_m40 | 1.62    | 4.9 GOhm    | 65.1 kOhm   | 65.1 kOhm |
| tt_27  | 1.8     | 256 kOhm    | 16.7 kOhm   | 15.7 kOhm |
| ff_125 | 1.8     | 42.9 kOhm   | 7.9 kOhm    | 6.7 kOhm  |

A unit of capacitance C behind a resistance R takes an admittance s C / (1 + s R C), about
s C - s^2 R C^2, whose loss at the frequency w is G = w^2 R C^2. With one finger for each MIM, R C
is the same for every bit (tau = R C_MIM), and the units that are on give G = w^2 tau C_on, G_X on
node X and G_Y = G_X / 2 on node Y. Their s^3 terms add the damping G_Y / Gm + G_X / (2 Gm), and
node X's s^2 term lowers Q by G_X / (2 Gm) more, so dQ/Q = -(G_X + G_Y) / Gm. The first form of the
plan left out the second part (design review table, section 7). At code 15, with 1.15 pF of
units on node Y, Gm = 17.8 uS and w = 2 pi 1 MHz, the shift is -2.5 % at ss_m40 (tau = 3.2 ns),
-0.46 % at tt_27 and -0.20 % at ff_125. The slow corners reach code 15 only near 0.57 MHz, where
it is a third of that. The planner prints the shift by hand at every corner, at the pole of code
15, beside the simulated Q with the gates and with every gate a 1 mOhm short.

At 1.62 V the divider puts the common mode near 0.99 V, and the low side of the signal near
0.95 V, where one PMOS finger measures 184 to 452 kOhm at ss_m40. Code 15 is then needed only
with low passives, a crossing that the specification's corners leave out, and it stands in the
list of crossings with the review's figure.

### 2.3 Off state and common mode

An off unit's plate node has no DC path but the junctions of its gate, which hold it between the
rails. In the simulation it rests on the bench's 1 TOhm shunts. An off unit adds its MIM in series
with the plate node's junction and wiring capacitance, a few femtofarads, which the planner
counts as the wiring offset and unit scale of the block as drawn.

The common-mode load of a node is the grounded part and the cells' own capacitance, and it does
not change with the code. Each CMFB loop therefore keeps its code-0 load at every code, and the
phase-margin row runs at codes 0 and 15 as before.

### 2.4 Floor plan of the array

From left to right the array holds C1's floating pair, stacked with its orientations crossed,
node X's two grounded plates, the two unit arrays, and node Y's two grounded plates. C1's units
stand in 12 columns by 5 rows and C2's in 6 by 5, side by side with no dummy column between
them, and a low row of dummy plates runs above and below. The grounded plates stand one column
gap from the outer columns, so every edge unit has a plate beside it. At 12 by 5 the mirror
partners of C1 fall on opposite colours of the checkerboard, so its orientations no longer
alternate on it, but every bit keeps its centroid at the middle. The top plates run on metal4
strips in the row gaps to metal5 buses over the column gaps. Each plate net drops on a metal2
line under its column and is gathered on a metal1 line of its own above the array, clear of
every MIM.

Above the arrays a band holds three guard rings, a p-tap ring with node X's NMOS fingers and the
bit inverters' NMOS, an n-tap ring with the PMOS fingers of both nodes, and a p-tap ring with node
Y's NMOS fingers, and at its right end C2's floating pair, fed by metal4 lines from the node Y
buses. No MIM lies over a device, tap, well, poly, li1 or metal1 (capm.10). The ports stand on
metal3 at the upper edge. The array is 174.7 um by 49.8 um, 8,702 um2, of which 60 % is MIM
(`signoff run signoff/gmc_lpf.toml`, area item and the GDS).

## 3. Top floor plan

The cells stand in two rows above the trim array. The four transconductors form the upper row,
Gm_in and Gm_fb (node X) on the left and Gm_f and Gm_d (node Y) on the right. The two CMFB
amplifiers and the bias core form the middle row. The trim array and the Vcm reference, turned a
quarter counterclockwise so that its long side stands upright, share the bottom row. Cells keep
2 um between their boxes. The rows are listed in the table below, with the GDS boxes.

| row    | cells, left to right             | width (um) | height (um) |
|--------|----------------------------------|------------|-------------|
| upper  | Gm_in, Gm_fb, Gm_f, Gm_d         | 191.2      | 75.7        |
| middle | CMFB of X, CMFB of Y, bias       | 212.9      | 74.5        |
| bottom | trim array, Vcm reference        | 204.9      | 49.8        |

The block is 212.9 um by 203.9 um, 43,415 um2 (GDS box). Each CMFB amplifier carries three tail
units per tail since the second attempt at its Monte Carlo error, which made it 78.0 um wide
against 59.0 um before. With the reference still in the middle row that row would be 243 um wide,
so the reference stands beside the trim array. The middle row sets the block's width, because the
bias core's PMOS mirror is drawn at four times the loads' area for its matching (cells' note,
section 2), and the bias cell is 52.9 um wide.

The wiring runs over the cells, vertical in metal3 and horizontal in metal4, never over the trim
array. The cells hold only local interconnect, metal1 and metal2, and each lands the level above
on one of its metal1 tracks through a via1, a metal2 pad and a via2 set beside it, clear of the
cell's own metal2 and of the contacts on the track. Each cell's script writes these tracks, its
contacts and its upper metal into an access file beside its GDS, which the top reads, and the
top reads its own instances and their nets from its netlist. Each net has one metal4 lane in a
band between the two rows, and every drop has a metal3 column of its own. The lanes of a
differential pair (xp and xn, outp and outn, inp and inn) run side by side over the same length,
between a vss and a vdd lane, so that both sides have quiet neighbours, and each cell drops to
them at neighbouring columns. The trim array's pins stand on metal3 at its upper edge, and its
drops rise straight from them. Every pin of the datasheet is labelled on metal4 in the top cell,
and the inner nets xp, xn, vcmfbx, vcmfby, vbn and vbp are labelled there too, so that the
benches can probe them after extraction.

## 4. Plan on the block's wiring

`akitune plan --extracted build/extracted` runs the filter at codes 0 and 15 at every corner from
the schematics and from the flat extraction of the whole top, takes the offset and unit scale of
the block's wiring at each corner, and places the end codes for the block as drawn alone. The
schematic then no longer widens the code range. It also runs the 30 mismatch samples on the
extraction at tt_27 and at the ss and ff corners, and the end codes cover as many sigmas of
those samples at both ends of the ADC load as 4 bits allow, up to 3. The schematic's samples
would spread the cutoff about twice as far (sigma 3.72 % against 1.90 % at ss_m40, 30 samples of
the planner's deck on each), because a device written with m= draws one mismatch
for all its copies: the kit's model divides the mismatch by sqrt(l w mult), and m= leaves mult
at 1. The plan is drawn and planned again until
a new extraction moves the wiring by less than 5 % and the unit scale by less than 0.01, and its
samples' sigma by less than three standard errors. The committed sigmas at tt_27, ss_m40 and
ff_m40 (1.31, 1.67 and 1.54 %) come from the layout before the last redraw. On the layout as
drawn the planner's samples give 1.55, 1.90 and 1.77 %, and the 30 untrimmed cutoffs at the reset
code in the sign-off run give the same three figures, because both draw the same samples from the
same extraction (`make check-plan` and `signoff run signoff/gmc_lpf.toml`).

## 5. Checks of the layout

signoff judges DRC, LVS and extraction of the top with its cells flattened. The project adds two
checks of its own on every drawn cell and on the top. The guard-ring check holds every NMOS gate
and resistor body inside a closed p-tap ring, every PMOS gate inside a closed n-tap ring, and
every compartment inside its own walls. The capm.10 check holds every MIM clear of nwell,
diffusion, tap, poly, li1 and metal1.
