# startup: the core's start-up

`startup.sch` / `startup.sym` (pins VREF, PG, A, B, X, GC, NB, PB, VDD, VSS), kit devices only, written by
`startup_sch.py` from its size table (`make schematics`; `tests/test_schgen.py` holds the committed file equal
to the script's output). The start-up presets the core's slow nodes while it is enabled, holds them until Vref
is up, then lets go and draws only its pull-up chain's current ("Fifth round" below has the design and how it
was found):

- **Enable KX:** a pull-up chain of sixteen pfet_01v8_lvt 0.42/20 in series (gates on VSS, always on: the only
  static branch once the core runs, `startup_off_current`), the hold-off MIM CX (21.6 x 19.0 um, KX to VDD),
  which lifts KX with the supply ramp, and the Vref sense MS (nfet_01v8_lvt 60/0.5), which pulls KX low once
  Vref is up, through MSL (a copy of the reference current) and then the latch MLT. KXB = not KX and EN = not
  KXB switch everything else.
- **Reference I0 and X's preset:** R0 (three xhigh_po 0.35 x 28 um strips) through the switches MPE/MPE2 into
  the diode MR0 (node D0, an NMOS V_GS a little below X's working level); MSX joins X (the amplifier's
  first-stage output) to D0 while enabled.
- **PG held at the working point:** a symmetric OTA on A and B (MT, MCA/MCB, loads MLA/MLB, outputs MOB via the
  switch MOS, and MOA/MND/MNO) drives PG until A = B; a floor on PG (MCS + MCL, a diode like the mirror device).
- **Zero state:** Z = not A (MZP/MZN) turns on the weak kick MKZ on PG while A is below an NMOS threshold.
- **PB and GC:** MPB2 (a copy of the core's MNPB, through MPBS) pulls the PB line down to its working level;
  MGC holds the output cascode's gate GC at VSS while enabled.
- Off, every node keeps a DC path (MD0, MDN, MDA, MDB clamp the OTA's and the reference's nodes).

The cell sits beside the core, as it will in the tile: every core bench (`blocks/core/tb_core.spice`) and this
block's benches include both netlists (`.include {DUT}` and `.include {DUT:core}`: the same view of each).

Benches (`tb_startup.spice`: the core and the start-up from VDD, 0 V ammeters on the start-up's supply and on its
PG pin). All step at most 0.1 us with reltol 1e-4 (at the default reltol the settling moved up to 9 % between
0.05 and 0.025 us steps):
- `tb_startup.ctl`: ramp 0 -> VDD in 10 us, 250 us in all: `startup_time` (the last time Vref is outside 1 % of
  its final value, minus the ramp) and `startup_off_current` (supply and PG-pin currents of the start-up once
  the core runs), over the five corners x 1.0/1.2/1.3 V x -40/27/125 C, and the same ramp on the 40-sample
  mismatch Monte Carlo at ss, 1.0 V, -40 C (a sample that does not start fails `startup_time`);
- the step check: the same bench with its maximum step halved (derived from `tb_startup.ctl`'s text) at the three
  slowest points; a point that moves more than 5 % is an error, not a figure;
- `tb_startup_brownout.ctl`: VDD to 0.5 V for 10 us and back, and `tb_startup_slow.ctl`: a 1 ms ramp. Both are
  held to the same 20 us: `startup_time` is the slowest of the ramp grid, the brown-out recovery and the slow
  ramp.

A point counts as started only if Vref ends within 0.3..0.7 V, settled, at a supply current of 1..20 uA.
Planted fault in the schematic view (`tests/test_startup.py::test_open_gate_fault`): the kick MKZ's gate left
unconnected, a net of its own on MKZ's line of a copy of the start-up's netlist (the netlister refuses a schematic
with a net on one pin only, xschem's exit 10, so the open gate drawn on a copy of the schematic is caught there:
`test_open_gate_schematic_refused`). At ss, 1.0 V, -40 C the core then starts only by itself, at 30 us, so
`startup_time` fails there; the same point without the fault passes. At tt and ff the core starts by itself
within the limit (the kick only matters at the cold corner). The layout versions of the fault are below.

`report.md` is generated (`make spec BLOCK=startup`), with `startup_ramp.png` (Vref, PG, PB and the start-up's
PG-pin current of the slowest point and of tt, 1.2 V, 27 C). Its table carries, per point, the Vref peak after the
ramp, the last time the start-up drew more than 0.1 uA through its PG pin (the OTA, the floor and the kick
together) and the largest such current, and the lowest and final PG and PB.

Degenerate operating points (`tb_startup_dc.spice` / `.ctl`, information entry `info_startup_dc` with
`startup_dc.png`, full mode only: about 11 min with 3 workers): two copies of the core on one supply, one
alone and one with the start-up; a node is held (PG at VDD, at VDD/2, at 0; Vref at 0.05 V; or a plain
power-up), released, and the state read 400 us later (working / zero / false low / non-physical, "moving" if
not settled), at ss and ff, 1.0 and 1.3 V, -40 and 125 C. Why transients and not `op`/`dc`: at ss, 1.0 V,
-40 C an `op` from the zero-state guess failed after 440 s, an `op` from the settled state converged to an
unphysical point, and a `dc` sweep of VDD stepped gmin at every point and jumped between branches (the
`.ctl` header has the details). The table and `startup_dc.png` come from `make spec BLOCK=startup` (full
mode; the committed report is that form; CI writes the short form under `build/`). `tests/test_startup.py` runs the cold
point (ss, 1.0 V, -40 C) in CI: the core with its start-up must reach the working point, and the core alone either
a low-current state (zero or false low: the former core) or the same working point (the re-sized core leaves every
one of the five initial conditions by itself at that point).

The rounds below record how the preset start-up was reached: the former cell (a sense, a pull-up, one kick on
PG) settled in up to 283 us; the first four rounds measured why, the fifth built and measured this cell.

## Layout and sign-off

`startup.tcl` (Magic Tcl, `make layout BLOCK=startup`) draws the cell from the kit's generators and routes it
with the shared procs of `flow/layout_lib.tcl` and `flow/layout_rows.tcl`; it writes only into
`build/layout/startup/`. The cell is 96.7 x 41.6 um (4,025 um2, `reports/area.md`; the tile's budget line is
4,100 um2). From left to right:
- The pull-up chain MU0..MU15 (pfet 0.42/20 um, no guard ring of their own) in two single-column stacks at a
  1.75 um pitch, neighbours joined by met1 straps that alternate left and right, one met1 spine over every
  gate bar (VSS): stack A (MU0..MU8, the VDD end) with an n-tap strip above and below it, and stack B
  (MU9..MU15, the KX end) under it with its own well and tap. The latch-up rule (LU.3: every p-diffusion within
  15 um of an n-tap) is why stack A has two tap strips.
- CX, the hold-off MIM (cap_mim_m3_1, 21.6 x 19.0 um: the schematic's W x L, chosen so that the MIM covers
  stack A whole; top plate met4 = KX, bottom plate met3 = VDD), lies over stack A. capm.10 is kept by
  construction: every device lies inside the MIM outline shrunk by a 0.3 um band or outside it grown by the
  band, every li/met1 shape goes through `ll::rect`, which stops the script on a shape that straddles the band,
  and the nets leave stack A on met2 (the chain's node between the stacks, VSS, VDD). The bottom plate reaches
  the VDD line by a met3 tab, the top plate the KX line by a met4 strip over the MIM's upper edge.
- R0: three 0.35 x 28 um xhigh_po strips in series (E at the first strip's foot, D0 at the last one's head).
- The corridor: one vertical met3 line per net that joins parts (19 lines, 1 um pitch). A row's track runs
  into the corridor and drops onto its line with a via1, a met2 jog and a via2; the parts left of the corridor
  enter it on met2. Every crossing is recorded and checked against every other before anything is painted
  (`lr::corridor_check`), so a collision stops the script instead of shorting two nets. The port lines run
  down to the bottom edge, where their lower ends are the pins (met3; VREF beside PG).
- Four rows of the other 35 devices (NMOS, PMOS, NMOS, PMOS from the bottom), each device unrotated, no guard
  ring of its own, its gate contacts on top only; wide devices as parallel fingers of at most 4 um (MS 15 x 4,
  MSL 6 x 4, MT 4 x 3.75, MCL 3 x 4, MR0, MNO and MOB 2 x 4; netgen adds parallel fingers' W). Each row has a
  tap strip below it (p-tap on VSS, n-tap in the row's n-well on VDD) onto which the sources on the rail run
  down in met1; the other terminals leave upward on met2 stubs to one met1 track per net in the channel above
  the row (tracks shared by nets whose spans do not overlap).
- `startup.marks` names the pins' metal, a piece of the kick MKZ's gate stub (`cut mkz_gate`), the gap between
  the VREF and PG pins (`short vref_pg`) and a piece of the KX line, for the planted faults.

The sign-off (`make signoff BLOCK=startup`, `make characterize`, and in CI once per session) reads the GDS: DRC 0 in
Magic drc(full) and in the KLayout deck (every rule of its feol, beol and offgrid groups declared), the .mag held to
the GDS shape by shape, LVS clean with sizes and with the port order of the symbol, the schematic netlist, the
extracted view and the benches' instances in agreement, C-only and R+C extraction, and the ramp bench on the
extracted start-up beside the core's schematic (`report.md`, side by side). Magic's check runs on a flattened copy of the cell
(`flow/magic_drc.tcl`): a device cell drawn without its own taps would otherwise count, inside itself, the
latch-up and well-tap rules that the rows' tap strips satisfy. The planted layout faults (MKZ's gate cut, VREF
shorted to PG, the VREF label moved onto KX, MS's W and MSL's L at +1.5 % and +0.5 %, a met1 spacing one grid step
below the rule and at it, two ports swapped in the schematic netlist's `.subckt` line, a fault in the GDS only, a
device cell's .mag missing or the top .mag cut short, stale verdicts, a netgen report cut after its final result,
the KLayout deck with feol off, an uncaught Tcl error) are in `tests/test_signoff.py`, and so is the same gate cut extracted and re-simulated beside the
core's schematic at ss, 1.0 V, -40 C: the core then starts only by itself, at 34.7 us, and `startup_time` fails
(the signed-off layout: 13.4 us at that point).

## First round: why `startup_time` failed with the former cell (session of 2026-12-16)

The start-up starts the core at every point and every Monte Carlo sample, but settles in 40-180 us where
20 us is the limit. Exploratory runs (scratch decks outside the flow, with the same netlists and model
header: tt 1.2 V 27 C, ss 1.0 V -40 C, ff 1.3 V -40 C, 300 us) show three mechanisms, none of them in the
start-up cell alone:

1. **Over-run.** While the mirror is off, PG carries little gate capacitance, so the kick and the
   amplifier's output device MN3 (its gate X sits near PG at power-up, through the Miller capacitor) pull
   PG well below its working level within about 1 us of the ramp's end (0.19 V at tt, where it ends at
   0.64 V). Vref (filtered, behind the output cascode whose gate GC comes up slowly) lags, so the kick lets
   go late, and Vref peaks at 1.04 V (tt), 0.85 V (ss -40 C) and 1.15 V (ff -40 C).
2. **First-stage collapse.** During the over-run the tail current (NB, fast) grows while the fold sources
   (PB, about 30 pF of PMOS gate, settling with a time constant of about 20 us; degenerated by 11 strips)
   cannot follow: both fold nodes and the tail node sit near 0.1 V for about 20 us (tt) and X is not driven.
   The recovery is then slew-limited: the first stage's output current into the 20 pF Miller capacitor is
   about 0.06-0.1 uA (PG moves at about 2 mV/us).
3. **False state at ss, 1.0 V, -40 C.** After the over-run the loop falls into a low state: Vref 0.07 V,
   A = B = 0.18 V (below the amplifier's input common-mode range, so the amplifier is dead), PG frozen at
   0.40 V. The start-up re-arms only through its weak pull-up and hold-off capacitor (KX rises about
   0.4 V per 100 us) and kicks again after about 200 us.

The core loop's small-signal speed is not what limits (Tian probe, core ac bench on copies): UGF 38.8,
39.4, 40.3 kHz at PM 76, 75, 77 deg (tt, ss -40 C, ff -40 C). Halving it is possible only at the cost of
phase margin (Miller cap 60 x 60 um: 81-84 kHz at 35-38 deg; MP3 doubled with a 70 x 70 um cap: 71-74 kHz at
60-62 deg, +0.5-0.8 uA).

Variants tried (settling after the ramp at tt / ss -40 C / ff -40 C, us; at ss -40 C the scratch runs
lasted 300 us, and "> 200" means the last 1 % excursion came after 200 us or Vref had not settled; the
flow's 500 us bench gives 176 us there for the design as drawn): as drawn 56 / > 200 / 64; Vref cap
30 x 30 um and kick L = 20: 50 / > 200 / 56; tail current from the PB line (a PMOS replica of the fold source
into the tail's diode): 46 / > 200 / 50; MP3 doubled, Miller cap 70 x 70 um: 49 / > 200 / 58; core mirror
area x0.25 (PG capacitance /4): 56 at tt; 20 pF MIM from PB to VSS: 48 / > 200 / 54; a second kick pulling
GC: 58 / > 200 / 65; a second kick pulling PB (0.42/8): 20.2 / 216 / 38: the best at tt, but at ss -40 C it
holds PB at 0.05 V, MP3 then out-pulls the PG kick and the core crawls; kick strengths 0.42-2/8 with a PB
kick of L 8-12: 24-37 / > 200 / 33-70. No sizing of the start-up alone
meets 20 us at all three points: the next step is the amplifier's large-signal behaviour at power-up (the
PB line's speed, X's initial state, a tail that cannot outrun the fold sources) together with the kick.

## Second round of diagnosis (session of 2026-12-16, evening)

Scratch runs again (netlist copies edited outside the flow, the same model header, ramp bench as
`tb_startup.spice`, 400 us). Settling after the ramp at tt 1.2 V 27 C / ss 1.0 V -40 C / ff 1.3 V -40 C, us;
the design as drawn gives 56 / 279 / 64 in these runs (the flow's 500 us bench gives 176 us at ss -40 C: the
final value is taken at a different time). Loop figures from a Tian probe of the same copies.

What the operating point of the drawn amplifier shows (tt, 1.2 V, 27 C): tail 0.53 uA, each fold source
0.365 uA, so each cascode branch carries 0.10 uA. The folded-cascode first stage can therefore deliver only
2 x 0.10 = 0.2 uA into the 20 pF Miller capacitor when it slews (10 mV/us), and the output stage pulls PG up
with MP3's 0.83 uA into about 60 pF of mirror gate (14 mV/us). Both limits are an order of magnitude too slow
for a 0.3-0.5 V excursion of PG in 20 us.

| variant (scratch) | tt | ss -40 | ff -40 | what happened |
|---|---|---|---|---|
| fold sources 92/20 with 2 x 15 strips (cascode branch 0.27 uA) + 13 strips under each NMOS mirror half | 45 | 275 | 52 | recovery from the over-run in ~5 us instead of ~25 us; the over-run itself and the ss false state unchanged |
| + Vref capacitor 57 x 57 um | 40 | 267 | 46 | Vref's own time constant halves; PSRR at 1 MHz 28 dB (limit 20) |
| + PG pre-bias (switch to a replica PMOS diode fed from a resistor) | 48 | stuck | 55 | at ss -40 C the replica current (VDD - V_SG)/R is far too small: PG held at 0.37 V, core in its false state |
| + bounded pull on PB (16 strips to VSS while KX is high) | hung | 63 | 43 | no over-run at ss -40 C (peak 0.496 V) but PB held 0.12 V low, MP3 too strong: Vref crawls |
| + tail from the PB line (replica of the fold source) | 50 | 274 | osc. | the whole first stage waits for PB; ff -40 C relaxation oscillation |
| + 20 pF MIM from PB to VSS (PB comes up from below) | 61 | 340 | 88 | no first-stage collapse, but the over-biased MP3 then drives PG past its final value: undershoot into the false state |
| + MP3 on its own fast bias line (diode 25/10, 15 strips, from NB) | 40 | 264 | 46 | |
| + MN3's source through an NB-gated limiter (16/8) | 48 | 266 | 50 | PG follows VDD during the ramp (no over-run from MN3), but the kick then over-pulls PG |
| Miller capacitor to the fold node F2 (cascode compensation) | osc. | osc. | osc. | Tian PM -24 / 52 / -3 deg: would need its own design |
| hold-off capacitor 15 x 15 um, kick 0.42/20 | 42 | 176 | 48 | faster re-arm out of the false state |
| no hold-off capacitor | 42 | osc. | 48 | relaxation oscillation at ss -40 C (Vref 0.1-0.45 V) |

The mechanisms, in order:
1. **X follows PG at power-up.** Through the Miller capacitor the first stage's output X follows PG as PG rises
   with VDD; MN3 turns on at X of about 0.45 V and holds PG there while VDD keeps rising, so the mirror turns
   on hard during the ramp itself (Vref peaks near VDD - 0.15 V at every point, also at 125 C where the kick
   never acts). Limiting MN3 to a multiple of the NB current removes this, and then the kick alone
   over-pulls PG because the Vref sense lags PG by R3 x CT.
2. **The PB line is slow both ways.** About 35 pF of PMOS gate (fold sources, MP3, MPB) behind a degenerated
   diode (16 strips): time constant about 13 us. PB high starves the fold sources (first-stage collapse);
   PB low over-drives MP3 (undershoot). Either error outlasts the 20 us window.
3. **Undershoot lands in the Banba core's own low state.** After an over-run the loop overshoots PG above its
   final value; at ss -40 C the pnps then turn off, A = B (only R2 loads them), the amplifier's input pair
   is below its common-mode range, and the core stays there until the start-up re-arms. A fast re-arm
   (small hold-off capacitor) turns the sequence into a relaxation oscillation.

What would meet 20 us, from these runs: a start-up that brings PG, X and PB near their final values together
(a replica needs a start-up current that does not depend on VDD - V_SG, which the tile does not have
before the core runs), or an amplifier whose output stage cannot pull PG before its bias exists and whose
PMOS bias line is several times faster (more current in MPB/MNPB: the core-current row has about 1.4 uA
left at ff 1.3 V 125 C). Neither was finished in this session; the block as drawn is unchanged.

## Third round (session of 2026-12-17): what the settling waits for, and two directions

Scratch runs again: netlist copies edited outside the flow, with the same model header and ramp as
`tb_startup.spice`, at tt 1.2 V 27 C, ss 1.0 V -40 C and ff 1.3 V -40 C. Every measured figure of this round
is in that session's closing note (`issues stops`), not here. Nothing below is a signed-off figure, and the
block as drawn is unchanged. Sizes named below are drawn values or the variants' values.

What the amplifier's internal nodes show after the ramp:
- **The folded-cascode first stage collapses because its tail outruns its fold sources.** As drawn, the tail
  current is larger than each fold source's, so one fold node collapses under full steering even at the
  working point. At power-up PB starts at VDD (fold sources off) while NB is already up. Both fold nodes and
  the tail node then sit near VSS with the cascodes off, so X is not driven at all. A folded cascode needs
  I_fold > I_tail per side under every transient.
- **The PB line is slow because of what it drives.** It carries the gates of the fold sources (64/20 x 2),
  MP3 (75/10) and MPB (42.7/20), fed by MNPB's fraction of a uA. A short diode (MPB 21.4/5, same W/L) with
  MNPB doubled was the single most effective change. MP3 on its own small bias line stopped a fast PB from
  over-driving the second stage.
- **The Banba core's false low state is a continuum.** With the pnps off (ss, -40 C), A = B = I R2 for any
  current, so the amplifier sees no input. One strip less in R2b makes B sit below A in that state, and the
  loop climbs out by itself. At the working point this moves Vref up, so R3 would have to be re-centred.
- **Sensing Vref lags by R3 x CT.** A start-up that senses the mirror current directly (a PMOS on PG into a
  weak NMOS-stack sink, inverted) lets go as soon as the core conducts. But a current threshold cannot
  separate the false state from the working point at every corner, so it needs the R2b offset too.
- **Kick X, not PG.** Pulling PG down drags X down through the Miller capacitor, and the first stage then
  has to slew X back. Pulling X up (a weak PMOS gated by the sense node) turns the core on through the
  amplifier's own output device.
- **CT.** Vref's own time constant R3 x CT (80 x 80 um as drawn) alone takes a large part of 20 us to recover
  from an over-run. The scratch runs used 45 x 45 um; PSRR at 1 MHz with it is not measured.

**The Miller capacitor's charge is what the settling waits for.**
- X - PG at the working point is negative at tt and ff and positive at ss, 1.0 V, -40 C, a few tenths of a
  volt either way. At power-up it starts at zero.
- The first stage has to move the 20 pF through that difference with its slewing current. In the best
  variants of the drawn output stage, the end of the settling tracks this recharge: X stays put while PG
  walks.
- For a sub-threshold input pair the slew rate is about 2 pi (2 n V_T) x UGF. The recharge therefore takes
  about dV / (2 pi x 0.068 V x UGF), which is of the order of the 20 us limit at the loop's UGF.
- UGF is bounded by the output pole: MN3's gm into PG's mirror-gate capacitance, which the mirror area for
  `vref_spread_3s` sets. Raising MN3's and the first stage's currents enough to double UGF would, by hand
  estimate, exceed the 10 uA `core_current` row.
- What is left:
  - a start-up that sets the capacitor's charge (X near its working level) before it lets go;
  - a first stage whose slewing current is decoupled from its gm (a degenerated pair), within the current
    budget;
  - less PG capacitance, traded against spread;
  - the output stage below.

**An output stage that makes X track PG.**
- The idea: a PMOS gain device (gate X, source VDD) and an NMOS sink on PG, in place of MN3/MP3. X and PG are
  then both VDD minus a PMOS V_SG.
- What it gave: their difference at the working point was small and of one sign at the three points, and
  the ramp over-run vanished.
- The problem: a sink mirrored from NB is local positive feedback (more core current, more NB, more sink, PG
  lower). The loop rang. A Tian probe of the scratch copies, with the sink's gate on a fixed bench source
  for diagnosis, put the cost at tens of degrees of phase margin.
- Before it can be drawn, the sink needs a current that does not follow the core's within the loop
  bandwidth, for example a filtered NB bypassed by the start-up. Then the loop needs its phase margin
  measured and re-compensated.

Still to do before either direction becomes the drawn design: R3 re-centred, and every core and amplifier row
re-measured (offset, spread, PM, current, PSRR), since each change above touches them.

## Fourth round (session of 2026-12-17, afternoon): the re-sized core, measured before any start-up change

With the core re-sized to the floorplan budget (its README) and this cell unchanged, the ramp bench (`make
characterize`, 45 points) settles in 22-37.5 us at 43 points and in 197-200 us at ss and sf, 1.0 V, -40 C. Vref
overshoots to 1.04-1.18 V at the fast corners at 1.2-1.3 V (the over-run of the first round), which sets the 22-27 us
points. At ss, 1.0 V, -40 C the mechanism is the first round's false state, unchanged: the kick pulls PG to 0.13 V by
12 us, Vref reaches 0.41 V at 15 us, MS releases the kick (KX 0.01 V at 20 us), the loop then overshoots the other
way: A falls to 0.23 V, below the amplifier's input range (0.375 V at ss, -40 C), PG freezes at 0.40 V and Vref at
0.075 V until KX re-arms through the pull-up chain (about 0.4 V per 100 us) and a second kick starts the core at
about 190 us. A weaker sense device (MS 2/0.5 instead of 20/0.5) leaves KX at 0.22-0.3 V after the first kick: too
low for MK to hold the core out of the same false state (settled at 200 us as well). The re-sized core leaves the
PG-at-VDD state by itself at that point (`tests/test_startup.py`), so the fault of an open kick gate is still not
caught by simulation. The remaining work is the preset start-up of the specification's start-up row: the nodes it
must preset now carry PG 4.7 pF of gates plus CPG (about 4 pF, to VDD), PB 3 pF, the Miller capacitor 6.3 pF
(at X), GC 0.9 pF.

## Fifth round (session of 2026-12-17, evening): the preset start-up

The figures under "Measured by `make spec`" come from `make spec BLOCK=startup` and `make spec BLOCK=core` (the
project's benches and harness: all five corners, 1.0/1.2/1.3 V, -40/27/125 C, the 40-sample Monte Carlo); the
others (the ideal holds, the capacitor trials, the open gates) from the flow's netlists (xschem) run by scratch decks
with the flow's model header.

What the settling waits for, measured on the re-sized core with ideal holds (switches to ideal sources, a bench
bound, not a circuit):
- With PG, X, PB and GC held at their final values through the ramp and released at its end: 5.5-14.5 us.  Holding
  PG alone: 24-52 us; PG and X: 16-45 us; PG, X and PB: 6-24 us.  All four are needed.
- The tolerance is one-sided: presets on the low-current side (PG up to 0.1 V high, X up to 0.15 V low, PB up to
  0.2 V low, GC at 0) give at most 19 us; 30-50 mV on the high-current side gives 22-34 us and, at sf 1.0 V -40 C,
  a latched state at Vref 0.9 V.
- Vref's own R3 x CT (about 4.3 us with CT 70 x 70 um, parasitics included) is a floor: from the instant the
  current is right, Vref needs 4.6 time constants (20 us) to reach 1 %.  At 1.0 V -40 C the core cannot carry its
  current before the ramp's end, so no start-up meets 20 us there with CT 70 x 70 um.  CT is 50 x 50 um now (2.6 us).

The cell (startup_sch.py has the sizes and the roles of every device):
- Enable KX: the weak pull-up chain (16 x pfet 0.42/20, the only static branch), CX (21.6 x 19.0 um MIM, the
  schematic's W x L, KX to VDD: KX rises with the ramp; it was 20 x 20 um, now the shape of the pull-up stack it
  covers in layout), and MS (60/0.5, gate Vref) pulling KX down through MSL (a copy of the reference current)
  and, once released, the latch MLT.  KXB and EN (two long inverters) switch everything else.
- Reference I0: three 0p35 x 28 um strips from VDD through two stacked pfet switches into the diode MR0 (8/2, the
  output device's length): D0 is also X's preset level.
- The hold on PG: a symmetric OTA on A and B (tail a copy of I0) drives PG to the core's working point (A = B)
  while enabled; a weak kick MKZ (0.42/4, gate Z = not A) acts in the zero state, where A is below an NMOS
  threshold; the diode MCL (12/6, the mirror device's length) through MCS is PG's floor while enabled (without it
  the kick pulled PG to VSS during the 1 ms ramp and the core latched in a high-current state, Vref 1.21 V, at ss
  and sf, 1.3 V, -40 C).
- X to D0 (MSX), PB helper (MPB2, a copy of MNPB on NB), GC to VSS (MGC), all while EN is high.
- Off state: every node keeps a DC path (a switched supply for the OTA left its nodes floating and the DC op at
  -40 C did not converge); the devices that are off with the supply across them are long (leakage at 125 C).

Core changes that go with it (core_sch.py, amp_sch.py):
- CT 50 x 50 um (was 70): Vref's time constant 2.6 us.
- CGC 32 x 32 um from GC to VDD (new): the output cascode's gate ripple reached Vref through its C_gs; at 125 C
  it set PSRR at 1 MHz (17.1 dB without, 24.8 dB with, CPG 45).  At -40 C PG's tracking sets it: CPG 65 x 65 um
  (was 45).  CPG 80 x 80 um gave 23 dB but phase margin 47 deg; CGC made CPG 80 unnecessary.
- Miller capacitor 62 x 62 um (was 56): phase margin 55.9 deg with 56, 63.6 deg with 62.  A longer nulling strip
  (LRZ 40) lowered it (48.6 deg).
- Tried and dropped: a degeneration strip under the amplifier's tail (it removed the high-current latch of the slow
  ramp but cost 6 dB of PSRR at DC at fs, 1.0 V, 125 C, where A is 0.48 V); a tail at half width with a smaller Miller
  capacitor (the spread rose to 4.6 %).

Measured by `make spec` (reltol 1e-4 and a 0.1 us maximum step in the ramp, brown-out and degenerate-state benches,
reltol 1e-4 and 0.2 us in the 1 ms ramp):
- `startup_time`: 17.23 us at sf, 1.3 V, -40 C against 20 us, margin +2.77 us (PASS): the slowest of the 10 us ramp
  grid (45 points, 17.23 us), the brown-out and the 1 ms ramp.  Step check (the three slowest ramp points again with
  the step halved to 0.05 us): sf 1.3 V -40 C 17.23 -> 17.27 us, ff 1.3 V -40 C 16.45 -> 16.43 us, sf 1.3 V 27 C
  16.19 -> 16.19 us; the row's figure moved 0.22 % (limit 5 %).  In scratch decks at the default reltol the settling
  moved up to 9 % between 0.05 and 0.025 us steps (the enable switches within a fraction of a microsecond): the
  benches set reltol 1e-4 (tb_startup.ctl, tb_startup_brownout.ctl, tb_startup_slow.ctl, tb_startup_dc.ctl,
  tb_core.ctl).
- Brown-out (0.5 V for 10 us): worst recovery 13.94 us (fs, 1.3 V, -40 C); 1 ms ramp: worst 2.10 us (sf, 1.3 V,
  -40 C); every one of the 20 points of each recovered.
- 40-sample Monte Carlo at ss, 1.0 V, -40 C: every sample starts (100 %), slowest 17.01 us (seed 24).
- `startup_off_current`: 76.3 nA at fs, 1.3 V, 125 C against 100 nA, margin +23.7 nA (PASS).
- Degenerate states (`tb_startup_dc`, 40 cases, about 580 s with 4 workers): the core with its start-up ends in the
  working point in 39; at ss, 1.3 V, -40 C from PG held at 0 it ends in a false high-current state (Vref 1.209 V,
  26.9 uA), where the core alone reaches the working point.  The same bench in scratch runs with 0.5 and 0.05 us
  steps ends in the same state (1.209 V): not a step effect.  The core alone reaches the working point in every case
  but one: ss, 1.0 V, -40 C from PG held at 0, a false low state (Vref 78 mV, 0.91 uA, still moving at 420 us).
- Core rows (`make spec BLOCK=core`): Vref 0.502 V (tt, 1.2 V, 27 C; +8.0 mV); TC 50.6 ppm/C (sf, 1.0 V; +9.4);
  line regulation 0.961 mV/V (ff, 125 C; +4.04); PSRR at DC 51.1 dB (fs, 1.0 V, -40 C; +1.1); PSRR at 1 MHz
  21.6 dB (ff, 1.3 V, -40 C; +1.6); noise 0.651 uV/rtHz (ss, 1.2 V, 125 C; +0.349); current 8.77 uA (ff, 1.3 V,
  125 C; +1.23); phase margin 63.6 deg (ss, 1.0 V, -40 C; +8.6); spread 4.13 % (sf, 1.2 V, 27 C; -2.13, fails:
  on the unmet list as before; 95 % interval 3.46-5.20 %).  Information: the core's Monte Carlo yield at ss,
  1.0 V, -40 C is 82.5 % (7 of 40 samples outside +-2 % of Vref(tt)); the lowest PSRR over 1 Hz-10 MHz is -4.9 dB
  at 125 kHz (ss, 1.0 V, 125 C; -4.5 to -4.9 dB at every corner at 1.0 V, 125 C), a supply-to-Vref peak between
  the two rows' frequencies (-0.25 dB before this round).
- Open gates at the cold corner (ss, 1.0 V, -40 C), each on a copy of the netlist: the kick MKZ 30.2 us (the row
  fails: caught), the reference switch MPE 61.6 us, the tail MT 23.6 us, the X switch MSX 134.7 us, the EN
  inverter's gate: the core stays at Vref 0.063 V; the floor clamp MCL 16.4 us (not caught by the 10 us ramp: its
  role is the slow ramp).  At tt and ff the core starts by itself (11-15 us) with any of them open.

Area: the cell's device footprints are 1,871 um2 (2,619 um2 placed at 1.4x); drawn, it is 96.7 x 41.6 um =
4,025 um2 ("Layout and sign-off"), and the tile's budget gives the start-up 4,100 um2 (`blocks/tile/README.md`:
2,585 um2 from the tile's reserve, 300 um2 from the sink's line). The core's MIM is 13,993 um2 against its share
of 14,000 (CGC added, CT and CPG changed).

The extracted view (the start-up's layout, R+C, beside the core's schematic; `make spec BLOCK=startup`, all five
corners): `startup_time` 17.22 us (sf, 1.3 V, -40 C), `startup_off_current` 80.0 nA (fs, 1.3 V, 125 C), both
passing.

The false high-current state from PG held at 0 (ss, 1.3 V, -40 C; also ss 1.2 V -40 C, tt 1.3 V -40 C, sf 1.3 V
-40 and 27 C in a grid of the five corners) was a state of the core that the start-up cannot leave: with PG forced
low during the ramp Vref rises past its working level (to 1.2 V) with the amplifier's first stage collapsed, MS
disables the start-up, and X keeps the level the start-up's preset left on it. It is now removed in the core, not
here: the release device MXR (X to PG, gate VREF; `blocks/core/README.md`, "False high-current state"), with the
start-up cell unchanged. The committed `report.md` and `startup_dc.png` predate MXR until `make spec` runs again.

Tests: the schematic test holds startup.sch equal to startup_sch.py's output; the open-gate test plants MKZ's gate
open and checks that startup_time fails at the cold corner while the same point without the fault passes; the
layout faults (tests/test_signoff.py) cut MKZ's gate in layout, caught by LVS and, extracted and re-simulated at the
cold corner, by startup_time (34.7 us against 13.4 us for the signed-off layout). The test that holds each bench's
run conditions against the specification's table knows the step check's runs (the ramp bench with the step halved,
alone at each of the three slowest ramp points) and fails on a planted wrong one.
