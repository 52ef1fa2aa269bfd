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
- **startup, 1,215 um2**: the start-up, its kick capacitor MIM over its devices (drawn and signed off today).
  The line is set by that MIM (below: 0.8 x 1,215 = 972 um2 holds its 969 um2).
- **mirrors, 6,000 um2**: the eight 10 uA outputs with source degeneration, and the reference-current
  generator (V_BE/R) with an amplifier instance.
- **sink, 4,000 um2**: an amplifier instance with small size parameters, the nfet_01v8_lvt sink device for
  300 uA, and the loop filter.
- **tile, 11,285 um2**: what belongs to no block: the power rails, the routing channels between the blocks,
  the spacing between blocks and the pins (28 % of the tile). It gave the start-up's line its 115 um2 and the
  core's 500 um2.

A block's placed area is **1.4 x the sum of its devices' generator footprints**: every kit device drawn alone by
the kit's Magic generator with its guard ring (`make area`, `dovetail/area.py`), the xhigh_po strips of one cell
instance and size counted as one array (the column "xhigh_po as arrays" of the area report), the pnp units of
one instance as one array, the MIM apart. The MIM sits over the devices; a block's **MIM footprint must stay
within 0.8 x its budget**: the MIM outline keeps a keep-out band (rule capm.10: no n-well, diffusion, tap, poly,
li or met1 edge may lie under the MIM's edge, and the nets leave from under it on met2; `ll::mim_keepout` of
the layout procs enforces it), so the devices under a MIM never fill the whole block. A block fits when both
hold.

Figures at the time of writing (`make area` prints the current ones in `reports/area.md`, "Floorplan budget",
and exits non-zero while a block is over its line or the lines exceed the tile limit; a block over its line
stands on the one list of what is not met with its figure):

| block | what it holds | budget (um2) | today: 1.4 x footprints (um2) | today: MIM / 0.8 x budget (um2) | source |
|---|---|---|---|---|---|
| core | Banba core, its amplifier instance, VREF filter MIM, PG MIM, Miller MIM | 17,500 | 16,256 (1.4 x 11,611) | 11,849 / 14,000 | the schematics (LVS netlist) |
| startup | pull-up stack, sense and kick devices, kick capacitor MIM | 1,215 | 728 (1.4 x 520) | 969 / 972 | the schematic; its layout's bounding box is 1,039 um2 |
| mirrors | 8 outputs + reference + 2 dummies (nfet_01v8_lvt 18/3), degeneration strips, V_BE/R generator with a small amplifier | 6,000 | 4,000 (1.4 x 2,857) | 682 / 4,800 | planned device list |
| sink | small amplifier, sink device nfet_01v8_lvt 40/1 for 300 uA, loop filter (R_F strips, C_F MIM) | 4,000 | 1,656 (1.4 x 1,183) | 2,656 / 3,200 | planned device list |
| tile | rails, routing channels, spacing, pins | 11,285 | no devices | - | - |
| **sum** | | **40,000** (limit 40,000) | | | |

Every block fits its line today and `make area` exits 0 (a block over its line would stand on the one list of
what is not met with its figure, `tests/test_floorplan.py::test_drawn_blocks_fit_or_stand_on_the_unmet_list`).

Why the core's line is 17,500 um2 and the sink's 4,000 um2: the lines were 15,500 and 5,500 um2. The core's line
was raised by 2,000 um2 and the sink's lowered by 1,500 um2, because the re-sized core with its amplifier needs
16,256 um2 placed (1.4 x 11,611 um2 of footprints) once its PMOS mirror and bias lines keep their V_SD at
-40 C, 1.0 V (the specification's supply rejection at DC), with 11,849 um2 of MIM within 0.8 x 17,500 =
14,000 um2, while the sink's planned list needs 3,433 um2 placed, its MIM of 2,656 um2 within 0.8 x 4,000 =
3,200 um2. The other 500 um2 of the core's raise come from the tile line's reserve (11,785 to 11,285 um2). The
3,433 um2 are the sink's list over the amplifier cell as drawn before its re-sizing, from which the small
amplifier's parameters (below) were derived; over the re-sized cell the same parameters measure 1,656 um2 placed
(the table above; the mirrors' 4,000 um2 likewise, 5,777 um2 before). The line is set for the larger figure, and
the sink's MIM, which the re-sizing did not change, holds it above 3,320 um2 (2,656 / 0.8) in any case.

Why the start-up's line is 1,215 um2: its size is set by its one 30 x 30 um MIM unit (969 um2 of footprint), not
by its devices (1.4 x 520 = 728 um2, which fit inside the MIM's keep-out band). Its drawn layout puts that MIM
over 93 % of its 1,039 um2 bounding box, so the MIM, not the device allowance, is what its line must hold. At
1,100 um2 the MIM missed the 0.8 share set for blocks in general by 89 um2 while the block met its line in
layout; the line is raised to the smallest multiple of 5 um2 whose share holds the MIM (0.8 x 1,215 =
972 um2, 3 um2 to spare) rather than the share being relaxed for one block, and the 115 um2 come from the tile
line's reserve. The line stays above the drawn layout's 1,039 um2 bounding box.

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
  y   x: 0   5                                      130  145 155                      198  200
  200  +------------------------------------------------------------------------------------+
       |  VDD rail, 6 um (met4 over the whole width; straps down to each block)             |
  194  |  +-----------------------------------------------+   +------------------+          |
       |  | core + its amplifier, 140 x 125 = 17,500      |   | start-up 37 x 33 |          |
       |  |  pnp arrays Q1, Q2 in the middle;             |   | (MIM over it)    |          |
       |  |  R1 / R2 / R3 strip arrays either side;       |   +------------------+ 161      |
       |  |  PMOS mirror and amplifier above them;        |     channel 8 um                |
       |  |  VREF filter MIM CT, PG MIM CPG and the       |   +---------------------+ 153   |
       |  |  amplifier's Miller MIM (met3/met4) over      | c | sink 40 x 100       |       |
       |  |  the devices                                  | h |  = 4,000            |       |
       |  |                                               | a |  small amplifier,   |       |
       |  |                                               | n |  MS, R_F strips;    |       |
   69  |  +-----------------------------------------------+ n |  C_F (two units     |       |
       |    channel 8 um: PB, NB, PG, VREF, VDD, VSS        e |  stacked) and the   |       |
   61  |  +------------------------------------------+      l |  Miller MIM over    |       |
       |  | mirrors 125 x 48 = 6,000                 |      1 |  them               |       |
       |  |  output column MO (11 devices) and       |      0 +---------------------+ 53    |
       |  |  strips RO; V_BE/R: small amplifier,     |           spare 43 x 40 (ISINK and   |
       |  |  PMOS mirror, R_ref, 3 x 3 pnp           |           VREF down to the pins)     |
   13  |  +------------------------------------------+                                      |
       |  VSS rail, 6 um                                                                    |
    6  +--[VSS]--[IOUT1 ... IOUT8]--[VREF]---------------------------------[ISINK]--[VDD]---+
    0     pins on the south edge (met3), under the blocks they serve
```

The core takes the north-west corner with the start-up beside it (the start-up senses VREF and kicks PG, both
core nets); the mirrors sit under the core (they take PB, NB from it and put their eight outputs straight onto
the south-edge pins); the sink takes the east column, its input pin ISINK below it through the spare area. The
west column is 140 um wide: the core 140 x 125, the 8 um channel and the mirrors 125 x 48 fill its 181 um
between the rails (13 to 194), a 15 x 48 um strip left beside the mirrors; the 10 um channel (x 145 to 155)
leaves the east column 43 um (x 155 to 198), which holds the start-up, an 8 um channel and the sink 40 x 100
with 40 um under it. The tile line's 11,285 um2 is the VDD and VSS rails (2 x 200 x 6 = 2,400), the pin row
(200 x 6 = 1,200), the channels (3,274: core to mirrors 140 x 8 = 1,120, the vertical channel 10 x 181 = 1,810,
start-up to sink 43 x 8 = 344), the edge margins (1,467: west 5 x 181 = 905, east 2 x 181 = 362, the 1 um above
the VSS rail 200 x 1 = 200) and the tile's reserve (2,944: the strip beside the mirrors 720, under the sink
43 x 40 = 1,720, beside the sink 3 x 100 = 300 and beside the start-up 6 x 33 = 198, which make 2,938, and the
6 um2 by which the start-up's 37 x 33 box rounds up its 1,215 um2): 2,400 + 1,200 + 3,274 + 1,467 + 2,944 =
11,285.

## Why 1.4

Generator footprints already hold each device's guard ring, wells and implants; they leave out the spacing
between device cells, the local routing inside a block (strip strings' links, mirror gate lines, the
amplifier's internal nets) and the block's own pin band. 1.4 x the footprints is the allowance for that inside a
block, with the xhigh_po strips already counted as arrays (sharing guard rings) and the MIM over the devices;
routing between blocks is the tile line's, not the blocks'.

The one block drawn so far, the start-up, has a layout bounding box of 1,039 um2 against 520 um2 of device
footprints and 969 um2 of MIM: 0.70x the footprints with the MIM beside them, 2.0x without. Its size is set by
its one MIM unit, not by its devices: the MIM over the devices cost 7 % beyond the MIM's own footprint (the
pin band and the keep-out), and the devices with their routing (1.4 x 520 = 728 um2) fit under it. So the
start-up bounds what putting the MIM over the devices costs, and shows the device allowance is not the limit
there; for device-dominated blocks (the core, the mirrors) 1.4 is the planning figure until their layouts give
bounding boxes to compare, which `make area` reports beside the footprints as soon as a layout exists.
