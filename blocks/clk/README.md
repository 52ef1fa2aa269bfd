# clk: the clock of the chopped amplifier and the rotated mirror

`clk.sch` / `clk.sym` (pins VDD, VSS, NB, HOLD, CH1N, CH2N, RT0N, RT1N, RT2N), kit devices only
(nfet/pfet_01v8_lvt for bias and timing, nfet/pfet_01v8 for the logic; no resistor, no MIM, no ideal element),
written by `clk_sch.py` from its size table (`PYTHONPATH=. .venv/bin/python blocks/clk/clk_sch.py`). Laid out by
`clk.tcl` with `clk_layout.py` and signed off by `make signoff BLOCK=clk` (below, "Layout").

One step clock, biased from the core's NB line, advances at every step the chopper phase (a toggle flip-flop) and
the mirror rotation (a one-hot ring counter of three flip-flops), so the six (chop, rotation) combinations repeat
every six steps. The five lines drive PMOS switch gates (low = on): CH1N/CH2N never low together (dead time),
RT0N/RT1N/RT2N one-hot low, switched together (below). While HOLD is high the cell rests in CH1N low, CH2N
high, RT0N low, RT1N and RT2N high, with the oscillator stopped; the first step comes one period after HOLD falls.

## Revision: the rotation lines switched together, twice the step rate

The first design (its measurements are kept below, "Measured", at ab14cd0) drove the rotation lines make before break
through NB-starved delays (an overlap of 8-43 ns). The core's transient with bench-driven lines showed what an overlap
costs: the three branches are joined through the switches at every step and Vref's average moves by -2.5 to -3.4 mV
(an overlap of 5 to 50 ns), while lines that switch together, or with a break of up to about 5 ns, keep it within
0.2 mV (`blocks/core/README.md`, "The clock lines"). So:
- RTkN = AkB through two inverters (BRk 2.0/0.18 and 0.84/0.15, then the line driver ORk: pfet_01v8 8/0.15 and
  nfet_01v8_lvt 1/0.15, into three 16/0.35 switch gates, 200 fF in the bench): the rising and the falling line leave
  the same flip-flop edge through the same path. The starved delays of the rotation lines are gone. A PMOS switch
  conducts only below about 0.25 V on its gate, so what the switches see is the crossings near the bottom of the
  swing: with a regular-Vt pull-down and a small first inverter the falling line reached it 18-35 ns after the rising
  one at sf, 1.0 V, -40 C (a break: the core with the cell in place then sat 8 mV low with 2.6 mV of ripple); with a
  strong first inverter and a 4/0.15 pull-up the rising line was 18 ns late there (an overlap); the drawn sizes
  leave 7-9 ns of overlap at VDD/2 and 2 ns or less at 0.1 VDD at sf, 1.0 V, -40 C and within about 1.5 ns elsewhere
  (the run of 2 x 16 points below at OPR 8/0.15, ONR 1/0.15; 6/0.15 and 1.2/0.15 gave 12.7 / 3.4 ns there).
- The ring corrects itself: A0 takes NOR(A0, A1) (A1 <- A0, A2 <- A1), so a state with no bit or two bits set
  returns to the one-hot sequence within two steps. With A0 <- A2 the core with the cell in place at sf, 1.0 V,
  -40 C settled, then at 51 us left the sequence for good (RT0N held low for 15 us, Vref drifting to 0.56 V).
- The timing cells' charging source MPC is 2.0/4 (1.0/4 before): a step of about 0.65 us at tt, 1.2 V, 27 C (the
  ripple the rotation leaves on VREF falls with the step).
- The chop delay tails MTC are 0.84/4 (0.42/4): the dead time halves with the period.
- The bench's "forbidden state" count no longer counts all three RT lines high (each step's break), and the bench
  reads the RT lines' slowest 10-90 % fall (`edge_ns`); `line_timing` gives the core's spot check its per-point
  timing and `measure` the project's information entries (`make characterize`).

Measured at 34b3c20, the first revision (drivers 4/0.15 and regular-Vt 2/0.15, the ring A0 <- A2), with
`PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py --corners tt,ss,ff --vdds 1.0,1.3 --temps=-40,125`, 2
workers; ovl is the previous line's rise minus the next line's fall at VDD/2, negative a break (the drawn cell's
figures at the core's spot points over the five corners are the information entries of `blocks/clk/report.md`):

| corner | vdd | temp | f_step (MHz) | dead (ns) | ovl (ns) | ovl at 0.1 VDD (ns) | idd (uA) | hold idd (uA) | bad | hold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | -40 | 1.282 | 14.9 | -1.5 | -6.5 | 0.457 | 0.058 | 0 | ok |
| tt | 1.0 | 125 | 1.592 | 3.1 | -0.5 | -2.0 | 0.607 | 0.092 | 0 | ok |
| tt | 1.3 | -40 | 1.479 | 7.5 | -0.2 | -1.1 | 0.668 | 0.063 | 0 | ok |
| tt | 1.3 | 125 | 1.654 | 2.7 | -0.2 | -1.0 | 0.828 | 0.108 | 0 | ok |
| ss | 1.0 | -40 | 1.061 | 23.3 | -0.1 | -10.4 | 0.376 | 0.049 | 0 | ok |
| ss | 1.0 | 125 | 1.331 | 4.0 | -0.5 | -2.4 | 0.485 | 0.059 | 0 | ok |
| ss | 1.3 | -40 | 1.267 | 8.5 | -0.1 | -1.3 | 0.568 | 0.053 | 0 | ok |
| ss | 1.3 | 125 | 1.393 | 2.8 | -0.2 | -1.1 | 0.654 | 0.064 | 0 | ok |
| ff | 1.0 | -40 | 1.519 | 10.5 | -1.5 | -4.1 | 0.544 | 0.068 | 0 | ok |
| ff | 1.0 | 125 | 1.896 | 2.6 | -0.5 | -1.6 | 0.831 | 0.208 | 0 | ok |
| ff | 1.3 | -40 | 1.705 | 6.7 | -0.2 | -0.9 | 0.775 | 0.073 | 0 | ok |
| ff | 1.3 | 125 | 1.969 | 2.6 | -0.2 | -0.8 | 1.156 | 0.294 | 0 | ok |

Over these points: 1.06-1.97 MHz, dead time at least
2.6 ns (ff, 1.0 V, 125 C), the break at VDD/2 0.1-1.5 ns, supply current at most 1.156 uA (ff, 1.3 V, 125 C) with
the lines loaded as the switch gates load them. The cell's current is about twice the first design's (the step rate
and the loads): the core's `core_current` adds it at each clocked spot point (`blocks/core/characterize.py`
`clk_rows`). The information entries of `make characterize` (`report.md`) give the same figures at the core's spot
points over the five corners.

## Design

**Bias.** MB1 (nfet_01v8_lvt 0.42/16, gate NB) copies the core's NB diode (2/8) at about 1/10 of its current
(about 27 nA at tt 27 C) into the PMOS diode MPD (pfet_01v8_lvt 0.84/4): the line PB. The cell draws no current
from NB (gates only). MB1's branch and the charging current of one timing cell are the only currents that flow
all the time (`ihold` below: 0.04-0.14 uA with the leakage).

**Oscillator: two timing cells and a NAND latch.** Cell A charges its node VA from MPCA (a PB copy, 1.0/4, about
1.2x MB1's current) through the switch MSA while Q is low; MRA holds VA at VSS while Q is high. The comparator McA is a copy of
MB1 (0.42/16) loaded by MPLA (a PB copy): SAN falls when VA reaches about the NB voltage, i.e. the level at which
McA carries MB1's current. The half period is therefore C·V_NB/I: independent of VDD (measured: 1.0 -> 1.3 V moves
it by 3-28 %), and the current ratio is set by mirrors of NB.
The timing capacitance is McA's own gate (0.42 x 16 um); a MIM (`CT` in the table) was tried and dropped: the
same frequency with one third more static current, or a larger cell. Cell B times the high half from QB. The
latch Q = NAND3(SAN, QB, HOLDB), QB = NAND2(RBN, Q) turns the comparators' slow edges into sharp ones; each
comparator's slow return (through its PB load) arrives while the NAND it drives is blocked by the latch's other
input, so it costs no crossbar current.
HOLD: HOLDB forces Q = 1 and MHB holds VB at VSS, so the latch rests in Q = 1, QB = 0 with both cells idle. On
release cell B times one half period, then cell A: the first step (Q rising) comes one period after release.

**Clock phases and counters.** K1 (Q high) and K2 (Q low) are non-overlapping: K1 = NOR(QN, K2D), K2 = NOR(Q, K1D),
with K1B/K2B (the transmission gates' PMOS phases) and K1D/K2D one inverter further, so a phase rises only after
the other phase's complement has switched. The first version used a plain inverter pair for CK/CKB; its
flip-flops raced through at the clock edges in simulation (two ring bits set at one edge). Four static
transmission-gate master-slave flip-flops (masters transparent in K2, slaves in K1), with asynchronous set or
reset from HOLD in both latches (a NAND/NOR in each loop): FT toggles (D = its own QN; set: C = 1), F0 (set),
F1, F2 (reset) form the ring A0 -> A1 -> A2 -> A0.

**Lines.** CH1N = NAND(C, DLY(CH2N)), CH2N = NAND(CB, DLY(CH1N)): a CH line falls only after the other line has
been high for one delay (dead time). RTkN = INV(NAND(AkB, DLY(AkB))): a line falls with its ring bit and rises one
delay after the bit falls, after the next line (set by the same clock edge) has fallen (overlap). DLY is two
NMOS-starved inverters with tails on NB (nfet_01v8_lvt 0.42/4): a rising input reaches the output after the
middle node has been discharged by the tail current to the second stage's PMOS threshold; a falling input passes
promptly. The starved stages' crossbar current is bounded by the tail, and the slow falling edge of a DLY output
always arrives while the NAND it drives is blocked by its other input. Because the delay is a current into a
capacitance from the same NB line as the oscillator, the dead time moves with the period (1-3.5 % of it). The
cells that must sit high in the hold (DLY(CH2N), DLY(A1B), DLY(A2B)) have an NMOS on HOLD on their middle node,
and every other hold level comes from the flip-flops' set/reset and the latch: the hold state does not need NB
(checked with NB absent until 25 us, below).

**Sizes (why).**
- Logic: nfet_01v8 0.42/0.15 (minimum), pfet_01v8 0.42/0.20, transmission-gate PMOS 0.42/0.15. Regular-Vt
  logic: pfet_01v8_lvt 0.42/0.35 leaks 0.54 uA at ff 125 C (1.3 V) against 2 nA for pfet_01v8 0.42/0.20;
  0.20 um instead of 0.15 um cuts the regular PMOS's leakage about 7x (15 -> 2 nA at fs 125 C) while it still
  drives 0.15 uA at sf -40 C 1.0 V, plenty for internal nodes at a 1 us step.
- Line drivers (CH NANDs, RT inverters): pfet_01v8 2/0.18 and nfet_01v8 0.84/0.15: the CH line's rise at
  sf 1.0 V -40 C (the weakest PMOS) sets the dead time's upper end; wider or shorter PMOS leak more at 125 C.
- Delay-cell PMOS 1/0.20, NMOS 0.42/0.15; tails 0.42/4 (shorter tails gave a smaller spread of the delay over
  temperature than 0.42/8: at 0.42/2 the CH line's 90 % crossing came after the other line's 10 % fall at
  sf 1.0 V -40 C).
- Bias/timing: MB1 and the comparators 0.42/16 (a tenth of the NB diode's W/L: small static current; the
  comparators match MB1 so that the trip is the NB voltage); PMOS mirrors 0.84/4 (MPD, MPL), 1.0/4 (MPC).

Device count and area: see "Measured".

## Layout

`make layout BLOCK=clk` runs `clk.tcl` in Magic, which runs `clk_layout.py` (python3, standard library only) and
sources the paint commands it writes to `build/layout/clk/clk_paint.tcl`; then `make drc|lvs|pex BLOCK=clk`.

**Why not the kit's generator cells.** The start-up's scheme (one generator cell per device, a routing channel above
each row, a corridor of met3 lines) gave its 51 devices 4,025 um2. The clock cell has 160 MOS and 78 nets, most of
which join an NMOS row to a PMOS row; in that scheme nearly every net needs its own channel track and corridor line,
which would put the cell near ten times its 1,700 um2 line of the tile's floorplan budget. The cell is therefore drawn
from the kit's layers (diffusion, poly, the MOS gate types, licon, li, mcon, met1, via1, met2), on a grid:

- **Grid.** Every contact column, gate and route lies on a 0.46 um grid. A MOS finger spans an even number of
  columns (2 for L up to 0.64 um, 10 for 4 um, 36 for 16 um): contacts on its end columns, the gate on the middle
  one. Fingers that follow each other on one diffusion share a contact column where the nets, the width and the
  model agree (series stacks, parallel fingers); otherwise two empty columns keep 0.63 um between diffusions.
  Fingers are at most 1.0 um wide: the 8 um line drivers are eight fingers, the 2 um devices two.
- **Rows.** The schematic's device order (oscillator, latch, phases, flip-flops, lines) is cut into four NMOS and
  four PMOS runs of about equal length. An NMOS row and a PMOS row face each other across eight routing rows
  between their gate pins; the four pairs stack and share their rails (PMOS rows back to back in one n-well, NMOS
  rows back to back on one p-tap). Each rail is met1 on a tap strip that runs the cell's width. A source on the
  row's rail joins the tap through its li column; every other contact has a pin (mcon and met1 pad) one grid row
  from the rail, and every gate a pin over its poly contact. A two-terminal net whose two terminals share a contact
  gets no pin.
- **Routing.** met1 (preferred along x) and met2 (along y) on the grid, with a negotiated-congestion maze router:
  every pass re-routes every net's connections, and a node that two nets share costs more at each pass, until no
  node has two nets. With 0.2 um wires and 0.32 um via pads on a 0.46 um pitch, shapes of different nets keep the
  met1/met2 spacing by construction. VSS rails join a met2 strap on the left-hand column, VDD rails one on the
  right-hand column; the signal ports are met2 pads along the top edge, NB and HOLD first, then CH1N, CH2N, RT0N,
  RT1N, RT2N, two columns apart with nothing between neighbouring pads (the planted short's site).
- The router is deterministic (no random draw): the same inputs give the same layout.

**Figures** (`make layout|drc|lvs|pex BLOCK=clk` at commit cb065f1):

| what | figure |
|---|---|
| bounding box | 55.74 x 30.22 um = 1,684.5 um2 (line 1,700 um2) |
| grid | 120 x 66 nodes; 69 nets routed in 25 passes; 160 MOS, 12,479 painted rectangles |
| DRC | 0 in Magic drc(full), 0 in the kit's KLayout deck (feol, beol, offgrid) |
| LVS | circuits match uniquely, 160 devices, no property error |
| step times | layout 26 s (nearly all of it the router), DRC 6 s, LVS 1 s, extraction 14 s |

Attempts on the grid (all with the same router, 60 passes at most; run by `python3 blocks/clk/clk_layout.py` with
the constants changed): a routing gap of 6 rows between a pair's gate pins left 88 nodes shared, 7 rows 27; 8 rows
converged with three routing rows below the first rail and three above the last (1,710 um2, over the line by
10 um2), and with two below and three above (25 passes, 1,684.5 um2); three below and two above left 16 nodes
shared.

**Where the phase lines run.** Inside the cell, from the line drivers (the right-hand part of the top two rows of
pairs) on met1/met2 to the pads on the top edge. The core's floorplan (its layout issue) is to place the cell with
that edge towards the core's switch arrays (the rotated mirror's PMOS switches and the amplifier's choppers), so
that the five lines enter the core beside their switches and cross none of VREF, PG or the amplifier's inputs;
the only core node inside the cell is NB. In the C-only extraction (`build/extract/clk/clk_c.spice`) the lines
couple to NB by 2.07 fF (CH2N), 1.06 fF (CH1N), 0.31 fF (RT0N), 0.13 fF (RT2N) and 0.10 fF (RT1N); each line has
8-16 fF to everything. Their coupling into VREF, PG and the amplifier's inputs can be extracted only once the core
is drawn: the extracted re-run here has the cell's own parasitics, the core at its schematic.

## The extracted view

`make signoff BLOCK=clk` (CI's short form) measures the cell's information entries on its extraction beside the
schematic at tt 1.2 V 27 C, ss 1.0 V -40 C and ff 1.3 V 125 C; `make characterize` over the five corners; the core
clocked by the extracted cell (`tb_core_clkcell`, the core and its start-up at their schematics) runs in the full
form and by `characterize.py --extracted --core`. The view simulated is the C-only extraction
(`build/extract/clk/clk_c.spice`; `dovetail.blockbench.EXTRACTED_FILE`), chosen for run time: the R+C netlist's
4,953 resistors made the cell's 60 us bench take more than 7 minutes a point at tt 1.2 V 27 C and ss 1.0 V -40 C, and
a run at ff 1.3 V 125 C was stopped after 18 minutes (`make signoff BLOCK=clk` at ebda0ae, before the C-only choice),
against 55-91 s for the C-only netlist. The choice rested on an estimate (wire resistance of at most a few hundred
ohms into tens of fF: below 0.1 ns, against edges of 1 ns and more) that the two netlists contradict: runs of tb_clk on the R+C netlist of the same
shapes (the layout at efd510d; the cell's bench driven by a script kept outside the repository, not a committed
run: `EXTRACTED_FILE` pointed at clk.spice and `characterize.py --extracted` reproduce it) gave 0.94 MHz (C-only) against 1.10 MHz (R+C) at tt 1.2 V 27 C, and at ss 1.0 V
-40 C 0.48 against 0.58 MHz and a rotation break of 14.8 against 0.97 ns; a sum of each net's capacitors gives the
R+C netlist about 1.8 times the C-only one's wiring capacitance (SAN 17.6 against 9.7 fF; the capacitor lines of both netlists of build/extract/clk summed per net), which would slow it, not
speed it up. Which extraction is right is open: the figures below are the C-only view's, the more pessimistic. The
R+C netlist is made and checked by `make pex`; `tests/test_signoff.py` holds its operating point at rest (HOLD high,
NB biased) against the C-only one.

Measured with `DOVETAIL_WORKERS=4 PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py --extracted --core` at
1685a07 (the short form's three points; the core at sf 1.0 V -40 C and tt 1.2 V 27 C):

| entry | schematic | extracted |
|---|---|---|
| step frequency, lowest .. highest | 1.061 .. 1.964 MHz | 0.481 .. 1.334 MHz |
| chop dead time, shortest | 2.64 ns (ff 1.3 V 125 C) | 18.5 ns (ff 1.3 V 125 C) |
| rotation break, longest (negative: overlap) | 0.24 ns (ff 1.3 V 125 C) | 14.8 ns (ss 1.0 V -40 C) |
| slowest RT line fall | 2.80 ns (ss 1.0 V -40 C) | 3.37 ns (ss 1.0 V -40 C) |
| supply current, highest | 1.38 uA (ff 1.3 V 125 C) | 2.02 uA (ff 1.3 V 125 C) |
| hold state kept | 3 of 3 points | 3 of 3 points |
| core: VREF ripple, sf 1.0 V -40 C | 0.134 mV | **1.307 mV** (the specification's `vref_ripple` limit is 1 mV) |
| core: VREF ripple, tt 1.2 V 27 C | 0.029 mV | 0.750 mV |
| core: start-up time, sf 1.0 V -40 C | 12.07 us | 11.58 us |
| core: start-up time, tt 1.2 V 27 C | 9.89 us | 9.95 us |

Run times (one ngspice process each): the cell's bench 27-36 s schematic, 55-91 s extracted; the core clocked by it
393 s (sf) and 588 s (tt) with the schematic cell, 547 s and 997 s with the extracted one.

**Not met: the core's VREF ripple with the drawn clock, 1.307 mV at sf 1.0 V -40 C, over the 1 mV limit.** The
layout's wiring slows the clock and opens a break between the rotation lines:
- The step frequency falls to 0.48 MHz at ss 1.0 V -40 C (1.06 MHz in the schematic). The comparators' outputs SAN
  and RBN are driven by currents of tens of nA (a PB copy as the load); the extraction puts 9.7 and 14.4 fF of
  wiring on them, against the few fF of gates the schematic has, and the timing nodes VA and VB carry 8.9 and
  15.6 fF of wiring beside the comparator's gate. Both lengthen each half period.
- The rotation lines break for up to 14.8 ns (0.24 ns in the schematic). The flip-flop outputs and the drivers'
  inputs carry unequal wiring (A0B 20.2 fF, A1B 11.5 fF, A2B 14.7 fF; HR0 11.5, HR1 10.6, HR2 8.4 fF), driven by
  minimum-size gates; "Revision" above gives the cost of a break of 8 ns or more (the unit's drain flies).
- The five lines couple into NB inside the cell by 0.1-2.1 fF ("Where the phase lines run").
Which of these sets the ripple was not separated in this session. The next design steps: place each comparator
beside the latch it drives and the three line drivers beside their flip-flops with equal wiring (a placement
constraint in `clk_layout.py`), a stronger comparator output stage, and a quiet-net cost in the router that keeps
the switching lines a track away from NB (tried once: with a penalty of 3 per shared neighbour the routing did not
converge in 60 passes, 5 nodes shared). The miss stands on the one list (`tests/test_clk_extracted_misses.py` reads
the published report).

## Benches

`tb_clk.spice` (the cell with bench-only parts: NB from an ideal 0.261 uA into a copy of the core's NB diode,
nfet_01v8_lvt 2/8, as `blocks/amp/tb_amp.spice` makes it; HOLD following the supply; 40 fF on each CH line and
60 fF on each RT line; a 0 V ammeter in the cell's VDD pin) with `tb_clk.ctl`: VDD ramps 0 -> VDD in 10 us with
HOLD following it (`uic`), HOLD falls at 30 us (10 ns), 80 us in all. `option method=gear trtol=1 reltol=1e-4`,
maximum step 4 ns: at the default reltol and trapezoidal integration the solver crossed a latch's regenerative
edge in one step and flipped the flip-flops' stored bits (a numerical race; the same circuit at reltol 1e-4
counts correctly).

`characterize.py` runs the bench through `dovetail.harness.run_grid` (at most 2 ngspice processes, one thread
each) and reads, per point, the waves of the five lines, the latch node Q and the supply current:
- `f_step`: steps per second (each step one RT line falls), mean after the release;
- `dead`: min over edges of (falling CH line's VDD/2 crossing - the other line's last rising VDD/2 crossing);
  `dead90`: the same with both crossings at 0.9 VDD (both switches surely off); `dead%`: the largest dead time
  over edges as a percentage of the mean step period;
- `ovl`: min over steps of (previous RT line's rising VDD/2 crossing - next line's falling VDD/2 crossing);
  `ovl10`: the same at 0.1 VDD (the next switch fully on before the previous begins to turn off);
- `bad`: samples after the ramp in a forbidden state (both CH below VDD/2; all RT above; all RT below) plus
  sequence errors (a step that is not chop toggle + rotation 0 -> 1 -> 2 -> 0; a first step that is not
  RT1N and CH2N falling; as many CH steps as RT steps);
- `idd`: average supply current over whole 6-step cycles (between RT1N falls an even number apart);
  `ihold`: average supply current in the hold, 20-29.9 us (static branches and leakage);
- `hold`: 1 when from 10.5 us to the release CH1N and RT0N stay below 0.1 VDD, CH2N, RT1N, RT2N above 0.9 VDD and
  Q does not move.

## Measured (the first design, ab14cd0)

Measured on the design of commit ab14cd0 on wip-clk (`clk_sch.py`, `clk.sch`, `tb_clk.*` unchanged since; the
run's results are under `build/results/clk/clk/`, not committed).

**Device count and area:** 182 MOS (84 nfet_01v8, 80 pfet_01v8, 13 nfet_01v8_lvt, 5 pfet_01v8_lvt), no resistor,
no capacitor; sum of W x L = 70.5 um2, of which 55 um2 are the 18 long bias/timing/tail devices (MB1 and the two
comparators 0.42/16: 20.2 um2; ten delay-cell tails 0.42/4: 16.8 um2; the PMOS mirrors: 18.1 um2) and 15.4 um2 the
164 logic devices.

**Grid** (5 corners x VDD 1.0/1.2/1.3 V x -40/27/125 C, NB 0.261 uA; 45 points, 26 min on 2 cores):

    PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py

```
corner  vdd  temp |  f_MHz   dead dead90 dead%    ovl  ovl10 idd_uA  ihold  bad hold
------------------------------------------------------------------------------------
tt      1.0   -40 |  0.885   28.9   21.9  2.77   27.7   21.3  0.199  0.046    0    1
tt      1.0    27 |  0.950   18.7   16.3  1.95   17.0   14.9  0.215  0.046    0    1
tt      1.0   125 |  1.002   11.6   10.1  1.29    9.9    8.6  0.246  0.059    0    1
tt      1.2   -40 |  0.973   23.3   21.8  2.47   22.3   21.0  0.253  0.048    0    1
tt      1.2    27 |  0.994   17.9   16.7  1.95   16.7   15.8  0.262  0.048    0    1
tt      1.2   125 |  1.026   12.1   11.1  1.37   11.0   10.3  0.303  0.062    0    1
tt      1.3   -40 |  0.998   23.0   21.8  2.50   22.0   21.2  0.278  0.049    0    1
tt      1.3    27 |  1.012   17.9   16.9  1.98   16.9   16.3  0.287  0.049    0    1
tt      1.3   125 |  1.036   12.7   11.7  1.43   11.6   11.0  0.337  0.063    0    1
ss      1.0   -40 |  0.711   42.4   28.9  3.25   42.6   29.2  0.159  0.037    0    1
ss      1.0    27 |  0.775   24.2   20.8  2.06   22.5   19.2  0.174  0.038    0    1
ss      1.0   125 |  0.812   14.5   12.6  1.32   12.6   11.0  0.190  0.042    0    1
ss      1.2   -40 |  0.799   29.9   27.9  2.62   28.9   27.2  0.205  0.039    0    1
ss      1.2    27 |  0.817   22.5   21.0  2.03   21.2   20.1  0.213  0.040    0    1
ss      1.2   125 |  0.837   14.7   13.5  1.36   13.6   12.7  0.231  0.043    0    1
ss      1.3   -40 |  0.822   29.4   28.0  2.65   28.4   27.3  0.227  0.040    0    1
ss      1.3    27 |  0.833   22.5   21.2  2.06   21.4   20.5  0.233  0.040    0    1
ss      1.3   125 |  0.846   15.2   14.1  1.42   14.2   13.5  0.255  0.044    0    1
ff      1.0   -40 |  1.079   21.0   17.2  2.45   19.4   16.2  0.244  0.055    0    1
ff      1.0    27 |  1.146   14.8   13.0  1.85   13.3   11.8  0.261  0.055    0    1
ff      1.0   125 |  1.227    9.5    8.3  1.28    8.0    7.0  0.340  0.102    0    1
ff      1.2   -40 |  1.165   18.4   17.2  2.32   17.4   16.5  0.305  0.057    0    1
ff      1.2    27 |  1.192   14.4   13.4  1.87   13.4   12.7  0.318  0.057    0    1
ff      1.2   125 |  1.253   10.3    9.4  1.39    9.1    8.5  0.422  0.112    0    1
ff      1.3   -40 |  1.191   18.2   17.2  2.35   17.3   16.7  0.335  0.058    0    1
ff      1.3    27 |  1.210   14.5   13.7  1.91   13.7   13.2  0.349  0.058    0    1
ff      1.3   125 |  1.264   10.8   10.0  1.47    9.7    9.1  0.465  0.118    0    1
sf      1.0   -40 |  0.860   36.6    7.9  3.36   36.8   11.1  0.198  0.049    0    1
sf      1.0    27 |  1.018   19.9   16.0  2.19   18.3   14.6  0.230  0.050    0    1
sf      1.0   125 |  1.095   12.5   10.9  1.49   10.6    9.3  0.255  0.053    0    1
sf      1.2   -40 |  1.060   23.3   21.1  2.66   22.1   20.2  0.274  0.052    0    1
sf      1.2    27 |  1.091   18.4   17.0  2.17   17.0   15.9  0.285  0.052    0    1
sf      1.2   125 |  1.124   13.2   12.1  1.60   11.7   11.0  0.314  0.055    0    1
sf      1.3   -40 |  1.100   22.7   21.3  2.69   21.6   20.5  0.304  0.053    0    1
sf      1.3    27 |  1.113   18.4   17.3  2.21   17.2   16.4  0.313  0.053    0    1
sf      1.3   125 |  1.135   13.7   12.8  1.68   12.3   11.6  0.346  0.055    0    1
fs      1.0   -40 |  0.828   27.0   23.3  2.46   25.5   22.1  0.186  0.042    0    1
fs      1.0    27 |  0.871   19.1   16.9  1.85   17.5   15.5  0.199  0.043    0    1
fs      1.0   125 |  0.981   11.6    9.8  1.27    9.6    8.2  0.317  0.127    0    1
fs      1.2   -40 |  0.878   23.8   22.5  2.31   23.2   22.2  0.230  0.043    0    1
fs      1.2    27 |  0.906   18.1   16.9  1.81   17.4   16.5  0.241  0.045    0    1
fs      1.2   125 |  1.002   11.7   10.6  1.30   10.7   10.0  0.383  0.139    0    1
fs      1.3   -40 |  0.899   23.6   22.5  2.34   23.3   22.5  0.252  0.044    0    1
fs      1.3    27 |  0.920   18.1   17.1  1.84   17.7   17.0  0.264  0.046    0    1
fs      1.3   125 |  1.012   12.2   11.2  1.36   11.3   10.7  0.423  0.144    0    1
```
Worst of each (dead, ovl, idd in ns / ns / uA):
```
min f_step   :    0.711 MHz  at ss 1 V -40 C
max f_step   :    1.264 MHz  at ff 1.3 V 125 C
min dead_ns  :    9.527 ns   at ff 1 V 125 C
min dead90_ns:    7.870 ns   at sf 1 V -40 C
max dead_pct :    3.365 %    at sf 1 V -40 C
min ovl_ns   :    8.037 ns   at ff 1 V 125 C
min ovl10_ns :    7.044 ns   at ff 1 V 125 C
max idd_ua   :    0.465 uA   at ff 1.3 V 125 C
max ihold_ua :    0.144 uA   at fs 1.3 V 125 C
max bad      :    0.000      at tt 1 V -40 C
min hold_ok  :    1.000      at tt 1 V -40 C
```
At tt 1.2 V 27 C: 0.994 MHz, dead time 17.9 ns (1.95 %), overlap 16.7 ns, 0.262 uA. The supply moves the
frequency by 3-28 % between 1.0 and 1.3 V (the most at sf -40 C), the corners and temperatures by 0.71-1.26 MHz.
The supply current is about 0.04-0.14 uA of static branches and leakage (`ihold`) plus the switched charge, of
which the loads' (100 fF x VDD per step) are a third to a half.

**NB current moved** (the frequency follows it; the dead time and overlap follow the period):

    PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py --inb 0.15u --corners ss,sf --vdds 1.0,1.2 --temps=-40,27
    PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py --inb 0.45u --corners ff,fs,tt --vdds 1.3 --temps=-40,125

- 0.15 uA (the slow corners): 0.449 MHz (ss 1.0 V -40 C) .. 0.702 MHz; dead time >= 31.1 ns, <= 3.31 % of the
  period; overlap >= 28.8 ns; 0.097-0.180 uA; no forbidden state, hold correct.
- 0.45 uA (the fast corners, 1.3 V): 1.43 .. 1.92 MHz (ff 1.3 V 125 C); dead time >= 6.6 ns, <= 2.27 %; overlap
  >= 5.7 ns; no forbidden state, hold correct; but the supply current is 0.41-0.66 uA: over the 0.5 uA target
  at ff 1.3 V -40 C (0.527), ff 1.3 V 125 C (0.659), fs 1.3 V 125 C (0.586) and tt 1.3 V 125 C (0.510).
  So 0.5 uA holds at the nominal NB current everywhere, not at 0.45 uA and 1.3 V.

**Hold without NB** (NB current zero until 25 us, in by 26 us; the hold is checked from 10.5 us):

    PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py --nb-late --corners tt,ss,ff --vdds 1.0,1.3 --temps=-40,125

12 of 12 points hold correctly, and run afterwards with the same figures as the grid (0.711-1.264 MHz,
dead >= 9.5 ns, overlap >= 8.0 ns, <= 0.465 uA, no forbidden state).

**Step check** (maximum step 4 -> 2 ns at the extreme points):

    PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py --half-step --corners sf,ff --vdds 1.0 --temps=-40,125
    PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py --half-step --corners ff --vdds 1.3 --temps=125

Every figure within 1 % (overlap at sf 1.0 V -40 C 36.8 -> 37.1 ns), except the supply current at ff 1.3 V 125 C:
0.465 -> 0.474 uA (+2 %).


## Not done

- The layout's coupling into the core's VREF, PG and amplifier inputs: the core has no layout yet (above, "Where
  the phase lines run").
- No mismatch Monte Carlo: the dead time and overlap are differences of delays in one cell (tens of ns), the
  period a ratio of matched mirrors; a Monte Carlo of the ring at ss 1.0 V -40 C and ff 1.3 V 125 C is the next
  check.
- The bench's NB current is fixed (0.261 uA) over temperature; the core's moves with temperature and corner.
  The 0.15 / 0.45 uA runs below bound that; the supply current scales with the frequency, so at 0.45 uA and
  the fast hot corners the cell exceeds the 0.5 uA target.
- The oscillator's timing capacitance is a MOS gate (the comparator's), whose value moves with the corner
  (the frequency spread over corners is mostly that); a MIM would tighten it at the cost of static current
  (the charging current must grow with the capacitance at a fixed period).
- The bench loads the lines with ideal capacitors; the real switch gates add their Miller and overlap charge.
