# startup: the core's start-up

`startup.sch` / `startup.sym` (pins VREF, PG, VDD, VSS), kit devices only:

- **Sense:** MS (nfet_01v8_lvt 20/0.5, gate on VREF) pulls the node KX to VSS once Vref is up. Vref is
  sensed, not the amplifier's input node: sensing the input node let the loop settle in a false
  low-current state at -40 C (an earlier round's notes), and sensing the NB bias line did the same here (NB sits
  near 0.48 V in that state too, at ss 1.0 V -40 C, with Vref at 0.07 V).
- **Pull-up:** eight pfet_01v8_lvt 0.42/20 in series, gates on VSS, always on: the only static branch once
  the core runs (`startup_off_current`).
- **Kick:** MK (nfet_01v8_lvt 0.42/8, gate on KX) pulls the core's mirror gate line PG while KX is high. It is
  weak on purpose: a strong kick (1/2) drove Vref to 1.15 V.
- **Hold-off:** CX (cap_mim_m3_1 30 x 30 um, KX to VDD) lifts KX with VDD at power-up, so the kick acts
  during the ramp, and makes the weak pull-up take tens of us to re-arm the kick after a Vref dip. Without
  it the start-up re-fired on the loop's own undershoot and, with the core loop, formed a relaxation
  oscillation at tt/ss, 1.0 V, -40 C (Vref cycling 0.2-0.5 V with a period of about 16 us).
- A kick on PB (the amplifier's PMOS bias) as well was tried and dropped: it held PB near 0.05 V while KX
  was high and the core crawled.

The cell sits beside the core, as it will in the tile: every core bench (`blocks/core/tb_core.spice`) and
this block's benches include both netlists (`.include {DUT}` and `.include {DUT:core}`: the same view of
each). The bench-only kick the core benches used before is gone.

Benches (`tb_startup.spice`, the core and the start-up from VDD, with 0 V ammeters on the start-up's supply
and kick):
- `tb_startup.ctl`: ramp 0 -> VDD in 10 us, 500 us in all: `startup_time` (last time Vref is outside 1 %
  of its final value, minus the ramp) and `startup_off_current`, over corners x 1.0/1.2/1.3 V x -40/27/125 C,
  and the same ramp on the 40-sample mismatch Monte Carlo at ss, 1.0 V, -40 C (a sample that does not
  start fails `startup_time`);
- `tb_startup_brownout.ctl`: VDD to 0.5 V for 10 us and back (information: must recover);
- `tb_startup_slow.ctl`: a 1 ms ramp (information).

A point counts as started only if Vref ends within 0.3..0.7 V, settled, at a supply current of 1..20 uA.
Planted fault in the schematic (`tests/test_startup.py::test_open_gate_fault`): MK's gate left unconnected on
a copy of the schematic. The specification wants the core then to stay at zero, so that `startup_time` fails
with "did not start". Measured instead: the kick draws no current (about 2 uA without the fault), yet the core
starts at about the same time (the test prints both; at tt, 1.2 V, 27 C about 57 us against 56 us). The test
asserts that the fault is in effect; that it is not caught stands in the one list of what is not met
(`make test` prints it) until the design makes the kick necessary. The layout versions of the faults are
below (Layout and sign-off).

`report.md` is generated (`make spec BLOCK=startup`), with `startup_ramp.png` (Vref, PG, PB and the kick
current of the slowest point and of tt, 1.2 V, 27 C). Its table carries, per point, what the start-up did:
the Vref peak after the ramp (over-run), when the kick let go of PG, and the lowest and final PG and PB.
Degenerate operating points (`tb_startup_dc.spice` / `.ctl`, information entry `info_startup_dc` with
`startup_dc.png`, full mode only: about 11 min with 3 workers): two copies of the core on one supply, one
alone and one with the start-up; a node is held (PG at VDD, at VDD/2, at 0; Vref at 0.05 V; or a plain
power-up), released, and the state read 400 us later (working / zero / false low / non-physical, "moving" if
not settled), at ss and ff, 1.0 and 1.3 V, -40 and 125 C. Why transients and not `op`/`dc`: at ss, 1.0 V,
-40 C an `op` from the zero-state guess failed after 440 s, an `op` from the settled state converged to an
unphysical point, and a `dc` sweep of VDD stepped gmin at every point and jumped between branches (the
`.ctl` header has the details). The table and `startup_dc.png` come from `make spec BLOCK=startup` (full
mode); they are not in the committed report, which is the CI short form. `tests/test_startup.py` runs the cold
point (ss, 1.0 V, -40 C) in CI: the core with its start-up must reach the working point, and the core alone either
a low-current state (zero or false low: the former core) or the same working point (the re-sized core leaves every
one of the five initial conditions by itself at that point).
Not done yet: `startup_time` (see below). With the core re-sized to the floorplan budget (`blocks/core/README.md`)
the cell is unchanged and the worst ramp settles in 200 us (schematic) and 209 us (extracted start-up), at ss,
1.0 V, -40 C, against 283 and 291 us with the former core; the rounds below were measured on the former core. The
ramp benches now step at most 0.5 us (1 us before): with 1 us the faster core's ramp at fs, 1.2 V, -40 C jumped
into an unphysical state (Vref 0.32 V at -2.6 mA), with 0.5 and 0.25 us it starts and settles alike.

## Layout and sign-off

`startup.tcl` (Magic Tcl, `make layout BLOCK=startup`) draws the cell from the kit's generators and routes it
with the shared procs of `flow/layout_lib.tcl`; it writes only into `build/layout/startup/`.
- CX, the 30 x 30 um MIM (top plate met4 = KX, bottom plate met3 = VDD, as the schematic's c0/c1), covers the
  whole cell; under it the pull-up stack MU0..MU7 (one generated cell placed eight times in a column, one
  n-well and tap ring on VDD), MS and MK with p-tap rings on VSS. capm.10 is kept by construction: every
  device lies inside the MIM outline shrunk by a 0.3 um band, every li/met1 shape goes through `ll::rect`,
  which stops the script on a shape that is neither wholly inside the shrunk outline nor wholly outside the
  grown one, and the nets leave from under the MIM on met2 only.
- A band below the MIM holds the four pins on met1 at the bottom edge (VDD, VSS, PG, VREF from left to right,
  port classes and uses set), and the via stacks up to the MIM plates.
- `startup.marks` names the pins' metal, a short piece of the KX-to-MK-gate wire (`cut mk_gate`), the corridor
  between the VREF and PG pins (`short vref_pg`) and a piece of KX's metal, for the planted faults.

The sign-off (`make signoff BLOCK=startup`, and in CI once per session): DRC 0 in Magic drc(full) and in the
KLayout deck, LVS clean with sizes, C-only and R+C extraction, and the ramp bench on the extracted start-up
beside the core's schematic (`report.md`, side by side). The planted layout faults (MK's gate cut, VREF
shorted to PG, the VREF label moved onto KX, MS's W at +1.5 % and +0.5 %, a met1 spacing one grid step below
the rule and at it) are in `tests/test_signoff.py`. Whether the extracted core stays at zero with MK's gate cut
in the layout is not built: the schematic version shows the core starts without the kick, so it stands in
the unmet list until the design makes the kick necessary. The layout's bounding box is in `reports/area.md`.

## Why `startup_time` fails (session of 2026-12-16)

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
