# tile: the joined bias tile and its floorplan budget

The tile joins the five blocks (core with its amplifier, start-up, mirrors, sink) with their power rails,
routing and pins. It has no schematic or layout yet. Its area is row 11 of the specification (`tile_area`):
the layout bounding box of the joined tile at most 0.04 mm2 = 40,000 um2. That row holds and is not revised:
the tile must fit, and the budget below is how each block is held to its share of it.

## The budget

`floorplan.toml` gives every block a line of the tile in placed um2 (device cells, the spacing between them and
their local routing); the lines add up to the tile limit, which the file states and which must equal the
specification's `tile_area` (the check stops otherwise):

- **core, 17,500 um2**: the Banba core with its amplifier instance. Its three MIMs (the VREF filter CT, the PG
  capacitor CPG and the amplifier's Miller capacitor) lie over the devices, between met3 and met4.
- **startup, 4,100 um2**: the preset start-up (drawn and signed off): its hold-off MIM over part of its
  pull-up chain. The line holds the layout's bounding box, 96.7 x 41.6 um = 4,025 um2.
- **clk, 1,700 um2**: the clock cell of the chopped amplifier and the rotated mirror (`blocks/clk`: 160 small MOS,
  1,158 um2 of generator footprints, 1,621 placed; drawn from the kit's layers on a routing grid, its layout's
  bounding box is 55.74 x 30.22 um = 1,684.5 um2, `make layout BLOCK=clk` at cb065f1). Its line came from the mirrors' (1,500) and the tile's reserve
  (200).
- **mirrors, 4,500 um2**: the eight 10 uA outputs with source degeneration, and the reference-current
  generator (V_BE/R) with an amplifier instance (4,095 um2 placed by their planned list).
- **sink, 3,700 um2**: an amplifier instance with small size parameters, the nfet_01v8_lvt sink device for
  300 uA, and the loop filter.
- **tile, 8,500 um2**: what belongs to no block: the power rails, the routing channels between the blocks,
  the spacing between blocks and the pins (22 % of the tile). It gave the start-up's line 2,700 um2 and the
  core's 500 um2.

A block's placed area is **1.4 x the sum of its devices' generator footprints**: every kit device drawn alone by
the kit's Magic generator with its guard ring (`make area`, `dovetail/area.py`), the xhigh_po strips of one cell
instance and size counted as one array (the column "xhigh_po as arrays" of the area report), the pnp units of
one instance as one array, the MIM apart. The MIM sits over the devices; a block's **MIM footprint must stay
within 0.8 x its budget**: the MIM outline keeps a keep-out band (rule capm.10: no n-well, diffusion, tap, poly,
li or met1 edge may lie under the MIM's edge, and the nets leave from under it on met2; `ll::mim_keepout` of
the layout procs enforces it), so the devices under a MIM never fill the whole block. Where a block is drawn,
its **layout's bounding box must stay within its budget** too. A block fits when all of these hold.

Figures at the time of writing (`make area` prints the current ones in `reports/area.md`, "Floorplan budget",
and exits non-zero while a block is over its line or the lines exceed the tile limit; a block over its line
stands on the one list of what is not met with its figure):

| block | what it holds | budget (um2) | today: 1.4 x footprints (um2) | today: MIM / 0.8 x budget (um2) | source |
|---|---|---|---|---|---|
| core | Banba core (rotated mirror), its chopped amplifier instance, VREF filter MIM, PG MIM, GC MIM, Miller MIM | 17,500 | 13,765 (1.4 x 9,832) | 13,993 / 14,000 | the schematics (LVS netlist) |
| startup | pull-up chain, enable, reference, OTA on PG, presets, hold-off MIM | 4,100 | 2,619 (1.4 x 1,871) | 455 / 3,280 | the schematic; its layout's bounding box is 4,025 um2 |
| clk | relaxation oscillator on NB, chop toggle, rotation ring, line drivers | 1,700 | 1,621 (1.4 x 1,158) | 0 / 1,360 | the schematic; its layout's bounding box is 1,684.5 um2 |
| mirrors | 8 outputs + reference + 2 dummies (nfet_01v8_lvt 18/3), degeneration strips, V_BE/R generator with a small amplifier | 4,500 | 4,095 (1.4 x 2,925) | 682 / 3,600 | planned device list |
| sink | small amplifier, sink device nfet_01v8_lvt 40/1 for 300 uA, loop filter (R_F strips, C_F MIM) | 3,700 | 1,656 (1.4 x 1,183) | 2,656 / 2,960 | planned device list |
| tile | rails, routing channels, spacing, pins | 8,500 | no devices | - | - |
| **sum** | | **40,000** (limit 40,000) | | | |

Every block fits its line today and `make area` exits 0 (a block over its line would stand on the one list of
what is not met with its figure, `tests/test_floorplan.py::test_drawn_blocks_fit_or_stand_on_the_unmet_list`).

Why the core's line is 17,500 um2 and the sink's 3,700 um2: the lines were 15,500 and 5,500 um2. The core's line
was raised by 2,000 um2 and the sink's lowered by 1,500 um2, because the re-sized core with its amplifier needs
16,256 um2 placed (1.4 x 11,611 um2 of footprints) once its PMOS mirror and bias lines keep their V_SD at
-40 C, 1.0 V (the specification's supply rejection at DC), with 11,849 um2 of MIM within 0.8 x 17,500 =
14,000 um2, while the sink's planned list needs 3,433 um2 placed, its MIM of 2,656 um2 within 0.8 x 4,000 =
3,200 um2 (the sink later gave 300 um2 more to the start-up, below). The other 500 um2 of the core's raise come
from the tile line's reserve (11,785 to 11,285 um2). The
3,433 um2 are the sink's list over the amplifier cell as drawn before its re-sizing, from which the small
amplifier's parameters (below) were derived; over the re-sized cell the same parameters measure 1,656 um2 placed
(the table above; the mirrors' 4,000 um2 likewise, 5,777 um2 before). The line is set for the larger figure, and
the sink's MIM, which the re-sizing did not change, holds it above 3,320 um2 (2,656 / 0.8) in any case.

Why the start-up's line is 4,100 um2: the preset start-up (51 devices: a 16-device pull-up chain of 0.42/20 um
pfets, the enable, a reference current, an OTA that holds PG, the X, PB and GC presets, the zero-state kick) is
drawn, and its layout's bounding box is 96.7 x 41.6 um = 4,025 um2; the line holds it with 75 um2 to spare. Its
1.4 x footprints (2,619 um2) understates it by 1.54x: the pull-up chain alone is a 21 x 31 um column, and the
rows of small devices need a routing channel each and a corridor of met3 lines between the parts (blocks/startup,
"Layout"). The 2,885 um2 it gained came from the tile line's reserve (2,585 um2) and from the sink's line
(300 um2: its MIM of 2,656 um2 stays within 0.8 x 3,700 = 2,960 um2 and its placed list, 1,656 um2 over the
re-sized amplifier and 3,433 um2 over the former one, fits). The earlier start-up was 1,039 um2 in layout on a
1,215 um2 line; it settled in up to 283 us against the specification's 20 us.

### The planned blocks

The mirrors and the sink have no schematic yet. Their lines hold planned device lists in `floorplan.toml`: kit
generator calls measured with the same generators, and instances of the amplifier cell with size parameters.
The file states the assumptions of each list (currents, inversion level, the 0.2 V compliance, the reference
current over temperature, the loop filter's values), every figure of them measured on the kit's models here.
In short:

- **mirrors**: outputs nfet_01v8_lvt 18/3 um at 10 uA (weak to moderate inversion, gm/Id 12-17 /V), each
  degenerated by one 2.85 x 11 um xhigh_po strip (79 mV at 27 C), leaving 0.11-0.14 V of V_DS at the 0.2 V
  compliance; output-to-reference mismatch 2.7 % 3-sigma (tt Monte Carlo); a plain diode reference loses
  3.2-4.8 % at 0.2 V, so the reference gets a level shift that puts its drain inside the outputs' range. The
  reference current V_BE/R_ref (a 3 x 3 pnp array at 1 uA, 65.4 kohm) is 10.5 / 10.4 / 9.5 uA at -40 / 27 /
  125 C, set by a small amplifier instance and a pfet_01v8_lvt 40/1 mirror as the core sets its own.
- **sink**: the small amplifier drives one nfet_01v8_lvt 40/1 um (V_GS 0.67-0.74 V at 300 uA); the loop
  filter is a 3.6 pF MIM (two 30 x 30 um units) in series with 2.49 Mohm of 0.35 um strips, a zero at 17.6 kHz
  as the hand analysis of the sink loop asks.
- **the small amplifier** (both): the core's amplifier with every xhigh_po strip 2 um long instead of 14 and
  every current-carrying device's W/L x 7, so each branch runs 7x the core amplifier's current with the same
  degeneration drops (its PB and NB copies keep their ratios to the core's bias lines over temperature), and a
  25 x 25 um Miller MIM: it drives one small gate instead of the core's PMOS mirror. These ratios and the
  figures that follow are against the cell as drawn before its re-sizing (strips 14 um long): 1,981 um2 of
  footprints against 13,782 um2 for the full-size cell; its 92 strips (1,349 um2 as one array) were most of it,
  and the strip count, not their length, is what a parameter cannot change. Over the re-sized cell (16 strips,
  20-28 um long) the same parameters measure 712 um2 against 3,733 um2 (158 um2 of strips as arrays).

The planned amplifier instances use the cell's own size parameters (declared by amp.sch, defaults on its
`.subckt` line from the symbol's template, which are the sizes drawn; `dovetail/area.py` evaluates numbers,
names and simple arithmetic of them in quotes or braces): WPR/LPR the input pair, WTA/LTA the tail, WFO/LFO the
fold sources, WCA/LCA the PMOS cascodes, WMI/LMI each NMOS mirror unit, WN3/LN3 the second stage, WLD/LLD its
load, WCC the square Miller MIM (WCC x WCC), and LRF, LRP, LRN, LRZ the strip lengths of the fold-source,
load, NMOS-mirror and nulling degeneration. An instance's values override the defaults; a name the cell does not
declare is an error, so a renamed parameter shows at once.

## Floorplan sketch

A 200 x 200 um tile, north up; x and y in um, rounded (the budget, not a layout):

```
  y   x: 0  5                                        141  149                        198  200
  200  +------------------------------------------------------------------------------------+
       |  VDD rail, 6 um (met4 over the whole width; straps down to each block)             |
  194  |  +------------------------------------------------+   +-----------------+ +--+     |
       |  | core + its amplifier, 136 x 128.7 = 17,500     |   | start-up,       | |r |     |
       |  |  pnp arrays Q1, Q2 in the middle;              | c | drawn 96.7 x    | |e |     |
       |  |  R1 / R2 / R3 strip arrays either side;        | h | 41.6, turned    | |s |     |
       |  |  PMOS mirror and amplifier above them;         | a | 90 deg:         | |e |     |
       |  |  VREF filter MIM CT, PG MIM CPG and the        | n | 41.6 x 96.7     | |r |     |
       |  |  amplifier's Miller MIM (met3/met4) over       | n |                 | |v |     |
       |  |  the devices                                   | e +-----------------+ +--+ 97 |
       |  |                                                | l   channel 8 um              |
   65  |  +------------------------------------------------+   +-----------------------+ 89|
       |    channel 8 um: PB, NB, PG, VREF, VDD, VSS         8 | sink 49 x 76.3        |   |
   57  |  +------------------------------------------------+   |  = 3,700: small       |   |
       |  | mirrors 136 x 44.3 = 6,000                     |   |  amplifier, MS, R_F   |   |
       |  |  output column MO (11 devices) and strips RO;  |   |  strips; C_F and the  |   |
       |  |  V_BE/R: small amplifier, PMOS mirror, R_ref,  |   |  Miller MIM over them |   |
       |  |  3 x 3 pnp                                     |   |                       |   |
   13  |  +------------------------------------------------+   +-----------------------+   |
       |  VSS rail, 6 um                                                                    |
    6  +--[VSS]--[IOUT1 ... IOUT8]--[VREF]---------------------------------[ISINK]--[VDD]---+
    0     pins on the south edge (met3), under the blocks they serve
```

The core takes the north-west corner with the start-up beside it (the start-up senses VREF and drives PG, A, B, X,
GC and PB, all core nets); the mirrors sit under the core (they take PB, NB from it and put their eight outputs
straight onto the south-edge pins); the sink takes the east column under the start-up, its input pin ISINK below
it. The west column is 136 um wide: the core 136 x 128.7, the 8 um channel and the mirrors 136 x 44.3 fill its
181 um between the rails (13 to 194); the 8 um channel (x 141 to 149) leaves the east column 49 um (x 149 to
198), which holds the start-up turned by 90 degrees (41.6 x 96.7 um), an 8 um channel and the sink 49 x 76.3.
The tile line's 8,500 um2 is the VDD and VSS rails (2 x 200 x 6 = 2,400), the pin row (200 x 6 = 1,200), the
channels (2,928: core to mirrors 136 x 8 = 1,088, the vertical channel 8 x 181 = 1,448, start-up to sink
49 x 8 = 392), the edge margins (1,467: west 5 x 181 = 905, east 2 x 181 = 362, the 1 um above the VSS rail
200 x 1 = 200) and the tile's reserve (505: the strip beside the start-up, 7.4 x 96.7 = 716, less the 11 um2 by
which the blocks' boxes fall short of their lines in sum, less the 200 um2 the clock cell's line took): 2,400 + 1,200 +
2,928 + 1,467 + 505 = 8,500. The clock cell's place in this plan is not drawn yet (its layout is the next issue's). The
reserve is small: the next block that outgrows its line takes from another block's line, not from the tile's.

## Why 1.4

Generator footprints already hold each device's guard ring, wells and implants; they leave out the spacing
between device cells, the local routing inside a block (strip strings' links, mirror gate lines, the
amplifier's internal nets) and the block's own pin band. 1.4 x the footprints is the allowance for that inside a
block, with the xhigh_po strips already counted as arrays (sharing guard rings) and the MIM over the devices;
routing between blocks is the tile line's, not the blocks'.

The one block drawn so far, the start-up, has a layout bounding box of 4,025 um2 against 1,871 um2 of device
footprints (xhigh_po as arrays) and 455 um2 of MIM: 2.15x the footprints, 1.54x the 1.4 allowance. It is a
block of many small devices (51, most of them under 1 um2 of gate) whose nets mostly leave their row: each row
needs its own routing channel above it and the parts are joined through a corridor of met3 lines
(19 lines, 19 um of the 96.7 um width); its 16-device pull-up chain is a 21 x 31 um column. So 1.4 holds for
blocks of large matched devices with local routing at best; for the core, the mirrors and the sink it stays the
planning figure until their layouts give bounding boxes, which `make area` reports beside the footprints and
holds to the line as soon as a layout exists.
