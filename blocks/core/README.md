# core: Banba current-mode bandgap with its chopped amplifier, rotated mirror and clock (not signed off)

`core.sch` / `core.sym` (pins VREF, PG, NB, PB, A, B, X, GC, VDD, VSS and the clock lines CH1N, CH2N, RT0N, RT1N,
RT2N), drawn from kit devices only. `core.sch` is written by `core_sch.py` (`make schematics`) from its size table; a
test holds the committed file equal to the script's output. Its clock lines come from the clock cell `blocks/clk`
(biased from NB, held by the start-up's EN); the amplifier is `blocks/amp` with its chopper.

## The clocked core: why it is clocked

The static core (its record is below, "Re-sizing to the floorplan budget") met every row but two: `vref_spread_3s`
(3.5-4.1 %) and `amp_offset_3s` (1.45-1.73 mV). No static split of the area reached +-2 %: sigma(Vref) at tt was
5.3 mV, the PMOS mirror 46 % of its variance (MB 2.92, MO 2.08, MA 0.79 mV), its degeneration strips 14 %, the
amplifier's FETs 15 % and strips 7 %, the core's resistors 15 %. The mirror and the amplifier's pair and fold sources
are now matched in time instead of in area:

- **Rotated mirror:** three equal units MM0..MM2 (pfet_01v8_lvt 100/6, each degenerated to VDD by 4 parallel unit
  strips, about 35 mV), each with three switches SWjA/SWjB/SWjO (pfet_01v8_lvt 16/0.35, bulk on VDD) to the
  branches A, B and OD. In rotation phase r (RTrN low) unit j feeds branch (j + r) mod 3, so over the three phases
  each unit feeds each branch for the same time: the units' mismatch and their strips' average out of the branch
  currents (dynamic element matching). The branch currents are now equal (the static design had MA : MB : MO =
  1.19 : 1 : 0.94 to centre the TC and Vref with integer strip ratios), so the TC is centred by R1's strip length
  instead: R1 is 3 x 3 strips of res_xhigh_po_0p69 27.3 um long (the unit strip is 28 um; measured on copies at
  26.5 / 27.3 / 28 / 29 / 30 um: `vref_tc_box` 58.0 / 44.7 / 68.9 / 113 / 166 ppm/C, the strip length that centres
  the dV_BE term with the 1:8 ratio alone), and Vref is centred by it too (0.5016 V at 27.3 um). MOC is 90/4 (84/4
  with the former MO current): it puts OD at V(A) with the equal output current (OD - A: +6.2 mV at 84/4, -4.4 mV at
  101/4, tt, 1.2 V, 27 C), which `psrr_dc` needs (46.6 dB at 84/4 against 54.5 dB at 90/4, fs, 1.0 V, -40 C).
- **Chopped amplifier:** PMOS choppers (pfet_01v8_lvt) at the pair's gates (1/0.35: they carry no DC current) and at
  the fold nodes (2/0.35: F1/F2, the pair's and fold sources' drains, to the cascodes' sources K1/K2), both on CH1N /
  CH2N: in chop phase 2 the pair's inputs are swapped and so are the fold nodes, so the signal keeps its sign while
  the pair's and the fold sources' offsets change theirs. The NMOS mirror MN1/MN2 after the fold chopper stays
  unchopped (an NMOS switch at its 0.45 V nodes does not turn on at -40 C), sized for its share. The pair is 12/2.5
  and the fold sources 7.9/3.5, a sixteenth of their static area at the same W/L: their mismatch no longer needs
  area, and the smaller pair's gate (about 0.25 pF against 4 pF) keeps the charge the input chopper moves between A
  and B small.
- **False-high release MXR** (below), unchanged by the clocking.
- **The clock** (`blocks/clk`, its README): a relaxation oscillator biased from NB, a toggle for the chop and a
  one-hot ring for the rotation, stepping both at once, so the six (chop, rotation) combinations come equally often
  (a period of six steps). It is held in chop phase 1, rotation phase 0 (the phase the DC benches call the held one)
  while the start-up's EN is high, so the start-up and its 20 us see the static core.

### The clock lines: measured with bench-driven lines

The average of Vref under the clock is not the average of the six phases' DC ops unless the switching itself moves
no charge. Measured with the core's transient (tt, 1.2 V, 27 C, no mismatch, lines driven by bench pulses with 2 ns
edges at a 1 us step; the phases' DC average there is 0.50176 V; runs on copies of this block at 796084d..a96f38c):
- chopping alone: +0.09 mV on the average, 0.02 mV of ripple;
- rotation with an overlap (make before break: the next line low before the previous one rises) of 5, 20 and 50 ns:
  -2.46, -2.7 and -3.35 mV, and 0.7-1.3 mV of ripple without any mismatch. In the overlap all three branches are
  joined through the switches; OD, which the cascode holds 6 mV above A, is pulled to A and B and recovers from the
  output current: the output loses C_OD (V_OD - V_A) per step (-0.2 mV of average per mV of OD - A at 1 MHz: MOC
  101/4 and 115/4 put OD 4.4 and 11.7 mV below A and the average moved to -0.55 and +0.94 mV). Slower edges (50-100
  ns) changed it but did not remove it;
- rotation with a break (break before make) of 1, 3 and 5 ns with 2 ns edges, or no gap at all: +0.2 mV, 0.1 mV of
  ripple, whatever OD - A (MOC 84/4 and 101/4 alike); a break of 8 ns -0.39 mV, of 12 ns with 5 ns edges -1.4 mV (the
  unit's drain node, about 0.1 pF, rises 14 mV per ns without a branch and the unit leaves saturation).
The issue that asked for this design prescribed make-before-break rotation from ideal switches; with the kit's
switches the measurement above says the opposite, so the clock cell drives the three RT lines together off its
counter (the rising and the falling line cross VDD/2 within 0.1-1.5 ns of each other; a PMOS switch conducts only
below about 0.25 V on its gate, so at the switches that is a break of about half an edge).

Ripple against charge injection: the ripple on VREF comes from the units' mismatch (each rotation phase puts another
unit's current into R3 || CT), so it falls with the step rate (the filter R3 CT, about 1.8 us, averages the steps),
while the charge the switching moves per step rises with it. Measured with mismatch (seeds 1, 3, 4, tt, 1.2 V, 27 C,
bench lines): 1.0-1.5 mV peak to peak at a 1 us step, 0.6-0.9 mV at 0.5 us, with the average within +0.2 mV of the
phases' at no mismatch. The clock cell's step is 0.5-0.95 us over the corners (1.06-1.97 MHz, `blocks/clk`); a larger
CT would lower the ripple but lengthens the start-up (below, `psrr_min_band`). The VREF filter is therefore second
order now (next section).

### The VREF filter: second order

The output branch's node VRI (the cascode MOC's drain) carries R3 (352 kohm) and CT (38 x 38 um, about 2.9 pF); RF,
10 unit strips in series (about 0.88 Mohm, res_xhigh_po_0p69 x 28 um, no DC current: every load of VREF is a gate),
joins it to the VREF port, whose capacitance is the load (1 pF on every bench) and the start-up's sense gate MS. The
release device MXR reads VRI (same DC level as VREF, and no RF delay in a power-up); the start-up still senses the
VREF port (its cell is unchanged). Before, R3 || CT (50 x 50 um) sat at VREF itself.

Measured (schematic, `blocks/core/characterize.py` clk_bench, run_mc, and the start-up's ramp bench, on copies of this
block; the numbers before the arrow are the published report's or the same bench on the design before):
- `vref_ripple`, mismatch seeds 1, 2, 3 at 1.2 V, 27 C: fs 0.83 / 1.06 / 1.51 -> 0.19 / 0.25 / 0.45 mV, ss 0.57 /
  0.83 / 1.30 -> 0.21 / 0.25 / 0.50, sf 0.48 / 0.68 / 1.09 -> 0.14 / 0.15 / 0.37, ff 0.64 / 0.83 / 1.21 -> 0.13 /
  0.14 / 0.34 mV, tt seed 3 1.21 -> 0.41 mV; without mismatch at 1.0 V, -40 C fs 0.60 -> 0.09, ff 0.44 -> 0.05 mV, at 1.3 V, 125 C fs 0.47 ->
  0.04, ff 0.45 -> 0.04 mV. The worst, 0.50 mV (ss, seed 3), leaves half the limit. Adding devices changes what a
  seed draws (seed 3's clocked average at fs moved from 0.5014 to 0.5046 V with the strips placed last in the
  netlist), so a seed is not the same sample before and after; the comparison is over the seeds.
- The load: with the load 0.5 pF instead of 1 pF the ripple is 0.69 mV (fs, seed 3), with 0.2 pF 1.07 mV: the second
  pole is RF against VREF's load. A load of at least 0.5 pF is part of the figure.
- `startup_time` (the start-up's ramp bench, ss and sf x 1.0 / 1.2 / 1.3 V x -40 / 27 / 125 C): worst 17.54 us at
  sf, 1.0 V, -40 C (17.55 before), ss, 1.0 V, -40 C 16.83 us (17.08); with the step halved 17.44 and 16.79 us.
  The start-up's slow tail there is the loop's, not the filter's: the filter's Elmore delay, R3 (CT + C_VREF) +
  RF C_VREF, is about what it was.
- The ac grid (five corners x 3 supplies x 3 temperatures): `psrr_1meg` 21.8 -> 31.0 dB (fs, 1.0 V, 27 C),
  `psrr_dc` 54.1 dB (sf, 1.0 V, -40 C, unchanged), `psrr_min_band` -4.75 dB at 85 kHz (ss, 1.0 V, 125 C; -4.53 in
  the report), `noise_1k` 0.903 uV/rtHz (sf, 1.2 V, 125 C; 0.894: RF's thermal noise), `pm_core` 83.4 deg (ss,
  1.0 V, 27 C), `vref_nom` 0.50182 V, `vref_tc_box` 44.6 ppm/C (unchanged).
- Area (`make area`): the core's placed line 14,318 um2 of 17,500 (13,765 before: ten strips), MIM 12,839 um2 of
  14,000 (13,993 before: the MIM margin is 1,161 um2 instead of 7).

Attempts recorded on the way (same benches, fs seed 3 ripple at 1.2 V, 27 C, start-up at sf and ss, 1.0 V, -40 C):
| attempt | VRI: CT | RF | at VREF | ripple (mV) | start-up sf / ss (us) |
|---|---|---|---|---|---|
| before | (CT 50 at VREF) | - | load | 1.51 | 17.55 / 17.08 |
| drawn | 38 | 10 strips | load | 0.45 (0.2 pF load: 1.07) | 17.54 / 16.83 |
| f2 | 38 | 6 strips | CT2 20 x 20 um | 0.47 | 18.67 / 17.45 |
| g1 | 38 | 10 strips | CT2 14 x 14 um | - | 19.14 / 17.60 |
| g2 | 36 | 8 strips | CT2 16 x 16 um | - | 18.44 / 17.26 |
| g3 | 34 | 6 strips | CT2 20 x 20 um | 0.56 (0.2 pF load: 0.89) | 18.05 / 17.17 |
| g4 | 40 | 12 strips | CT2 12 x 12 um | - | 19.85 / 17.80 |

A MIM at the VREF port makes the ripple less dependent on the load but adds (R3 + RF) CT2 to the filter's delay,
and every size tried lengthened the start-up by 0.5-2.3 us at sf, 1.0 V, -40 C, where the extracted start-up already
reaches 20.0 us; hence none. A first copy with RF drawn beside R3 (earlier in the netlist) gave 0.23 mV for seed 3
at fs: a different draw, not a better filter.

## The rest of the core

- **pnp:** 1:8 as nine unit instances, each unit 16 pnp_05v5_W0p68L0p68 in parallel (`m=16`): Q1 (1 unit) at
  A, Q2 (8 units) at BQ. The small device has the kit's AF 1.61 against 1.30 for W3p40L3p40 (same kf), so its
  V_BE flicker noise at the core's current is several times lower (`tb_pnp_noise`); measured: nine units of 1, 2
  or 4 W3p40L3p40 devices gave `noise_1k` 1.2-1.4 uV/rtHz. 16 devices per unit (36 before) is the area split:
  V(A) rises by about 15 mV at -40 C, which the mirror's V_SD must give (below).
- **Resistors:** one unit strip for all of them, res_xhigh_po_0p69 l = 28 um (about 88 kohm, the body area of the
  former 1p41 x 14 strip at 4.3x its resistance, so the same mismatch per strip). Measured (`info_strip_mismatch`,
  tb_strip_mm, 200 samples): 1.08 % per unit strip; sigma(R)/R x sqrt(W L) is 4.4-4.8 % um over four sizes from
  0.35 x 20 to 2.85 x 28 um, against the card's body coefficient of 4.64 % um: a resistor's mismatch is set by its
  body area alone, so the unit's width and length only trade resistance per strip against the heads' overhead
  (the array footprint per strip is 41 um2 for 0.69 x 28 against 38 um2 for 1.41 x 14). A resistor is parallel strings
  of series strips: R1 3 x 3 (1 unit, B to BQ), R2a and R2b 10 in series (A and B to VSS), R3 two strings of 8
  (4 units, VREF to VSS). Vref = R3 (V_BE/R2 + dV_BE/R1) depends on the ratios only.
- **Mirror:** the three rotated units above (the static design's MA 114/6, MB 96/6, MO 90.2/6 are in its record
  below). The degeneration is set by headroom: at VDD 1.0 V, -40 C, V(A) is 0.78 V, so 35 mV of drop (a quarter unit
  strip) leaves each mirror device about 0.18 V of V_SD; the rotation switch takes a few mV more at the branch
  current.
- **Output cascode:** MOC 90/4 between OD (the output branch) and VREF. Its gate GC comes from the replica PMOS diodes MRA and MRB
  (2.3/6.3) from A and B, pulled down by MNS (nfet_01v8_lvt 1/16 on NB), so that MO's drain tracks V(A) and the
  unit in each branch sees the same V_SD. Its width sets where OD sits against V(A) (above).
- **PG to VDD:** CPG, cap_mim_m3_1 80 x 80 um, holds the mirror's V_SG at high frequency: with the mirror's
  gate capacitance down from about 19 pF to 5 pF, PG no longer followed VDD above the loop's bandwidth and
  `psrr_1meg` fell to 15-19 dB (65 x 65 um before the compensation's re-sizing, below).
- **Bias lines:** NB (MPN 8/3 on PG, degenerated by 2 parallel strings of 3 strips, into the MNB diode 2/8) and PB
  (MNPB 2/8 into the MPB diode 7.5/5, degenerated by 3 strips). PB biases the amplifier's fold sources and its
  second-stage load: MPB : MF : MP3 = 1 : 1.5 : 3 in W/L and current, 3 : 2 : 1 strips, so every PB device sees
  the same source drop.
- **Amplifier:** instance XAMP of `blocks/amp` (inp = B, inn = A, out = PG, its chopper on CH1N/CH2N) with the
  cell's default sizes but a 36 x 36 um Miller MIM (WCC) and a 60 um nulling strip (LRZ): "The loop's compensation
  and `psrr_min_band`" below.

### The loop's compensation and `psrr_min_band`

With the Miller MIM at 62 x 62 um, a 20 um nulling strip and CPG 65 x 65 um the loop crossed near 110 kHz, and
between that crossover and the VREF filter's pole the supply reached Vref amplified: `psrr_min_band` -4.53 dB at 85
kHz (ss, 1.0 V, 125 C; every corner -4.1 to -4.5 dB at 1.0 V, 125 C). A smaller Miller MIM with a longer nulling
strip moves the crossover to 250-600 kHz with the nulling zero's lead, and a larger CPG keeps PG on VDD above it:
WCC 36, LRZ 60, CPG 80. The same loop also settles the start-up faster (the start-up's ramp bench at ss and sf, 1.0
V, -40 C: 12.4 and 12.8 us against 17.1 and 17.5 us). Measured on copies of this block with the core's ac bench over
five corners x 1.0/1.2/1.3 V x -40/27/125 C, and again on this folder with the second-order VREF filter (above) in
place: `psrr_min_band` +1.62 dB at 126 kHz (ss, 1.0 V, 125 C), `pm_core` 60.1 deg (sf, 1.3 V, 125 C), `psrr_1meg`
32.3 dB, `psrr_dc` 54.1 dB, `noise_1k` 0.903 uV/rtHz (the figures of record are the report's). Both margins are
thin: the phase margin trades directly against the PSRR dip.

Recorded attempts (ac figures at ss, 1.0 V, 125 C unless named; standalone decks of the core's ac bench with edited
netlists and the op grid's states, which reproduced the flow's figures at ten points checked):
1. Ahuja (cascode) compensation, the Miller MIM into K2 (the x side's PMOS cascode source): the PSRR from 1 to 100
   kHz rose (+17 dB at 85 kHz) but the loop was unstable (a resonance near 0.4-1 MHz): the cascode carries 0.16 uA,
   its gm of 2.8 uS puts the zero gm / CC near 57 kHz, below the crossover. Re-tuning the nulling strip (1-80 um),
   a cap or a series R-C damper from x to VSS, a series strip on CPG, or half the tail current: unstable, or
   stable with PSRR -11.7 to +6.1 dB and a peak near 1 MHz, or (half tail) `psrr_dc` 38.6 dB and noise 1.28
   uV/rtHz.
2. Miller to x with RZ plus a second MIM into K2: -8.35 dB at 50.6 deg (50 + 50 um), -9.8 dB (40 + 47 um); a
   small K2 MIM (10-22 um) on the final sizing cost phase margin (43.9-21.5 deg) for no PSRR.
3. The second stage's load MP3 referred to VDD (its gate RC-filtered): -4.1 to -3.8 dB at 70-75 deg with kit parts;
   even an ideal filter only -3.6 dB, with `psrr_dc` 47 dB and 52 deg.
4. The Miller re-sizing over CPG {65, 75, 85} x WCC {36, 40, 45} x LRZ {70, 95, 120}: the dip trades against the
   phase margin; CPG 80, WCC 40, LRZ 95 passed every ac row (+3.57 dB, 61.3 deg) and the ramp grid (17.03 us), but
   the start-up Monte Carlo's seed 13 (ss, 1.0 V, -40 C) settled only at 136.5 us: a long nulling strip (LRZ 90-95)
   holds that sample 126-143 us (at WCC 62, LRZ 95 it does not start), LRZ 60 settles it in 14.5 us. Within LRZ <=
   60, WCC 28-32 gave 42-53 deg, WCC 36 with CPG 90 +1.37 dB at 57.5 deg; WCC 36 with CPG 80 is drawn.
5. A smaller second stage (WN3 5): about 1 dB more at the same phase margin, `psrr_dc` 52.6 dB, and X's level moves
   against the start-up's preset of D0: not taken.
- **VREF filter:** second order (above): R3 and CT (cap_mim_m3_1 38 x 38 um) at VRI, RF (10 unit strips, about
  0.88 Mohm) from VRI to VREF into VREF's load; CGC 32 x 32 um from GC to VDD.
- **False-high release:** MXR, nfet_01v8_lvt 0.42/16, drain X (the amplifier's first-stage output, the `x` pin),
  gate VRI (VREF before RF; the same DC level), source PG. It conducts only while VREF is above PG (or X) by an NMOS
  threshold, which the working point never gives (Vref 0.5 V; VREF - PG at most 0.27 V, at sf, 1.0 V, -40 C) and the
  false high state always does
  (VREF - PG about 1.0 V): it then pulls X down to PG, MN3 lets go of PG and the loop leaves the state (below).

Benches: `tb_core.spice` (`.include {DUT}`; no `.nodeset`: under `tran ... uic` ngspice starts the nodes a
`.nodeset` names from its values, so the power-up benches would not start from zero) with
- `tb_core.ctl`: a power-up transient from zero (`uic`: no DC operating point first; with the former ~300 strips the DC
  op from a few guessed nodes took minutes and could land in the zero state or an absurd solution), run at
  27 and -40 C per corner and supply; its `state` line keeps every node's settled voltage;
- `tb_core_dc.ctl`: the DC figures (op rows, Monte Carlo samples) from an op that starts from that state (a
  `.nodeset` of every node: a few Newton iterations); a point that is not physical runs once more by the
  power-up from zero, and both runs are recorded. The op runs at reltol 1e-6: with ngspice's default (1e-3)
  Newton from another temperature's state stopped up to 0.4 mV short (tt, 1.0 V, 110 C). Measured at tt and
  ss, 1.0 and 1.3 V, six temperatures from -25 to 110 C: the DC op and the settled power-up transient agree
  within 1.8 uV (`tests/test_core_dc.py` holds one point to 5 uV, and fails with the default reltol);
- `tb_core_ac.spice` + `tb_core_ac.ctl`: the same circuit line for line (a test holds them equal) plus the op
  guess (`.nodeset`, the working state with the start-up off; the DC op's full state at the same point, when
  there, is included after it and takes over); PSRR, noise, and the Tian loop probe inserted at XAMP's output
  pin. Before the loop probe's runs, a two-point ac run with the probe's voltage drive alone reads the
  amplifier's gain v(out)/v(inp - inn) at 0.01 and 0.1 Hz, below its dominant pole: the amplifier's `amp_gain`
  (its DC gain, the 0.01 Hz reading; `blocks/amp/characterize.py` rejects a point whose two readings differ by more
  than 0.1 dB). The PSRR run has 20 points per decade: `psrr_dc` and `psrr_1meg` read it at 1 Hz and 1 MHz, and
  `psrr_min_band` takes the lowest PSRR over 1 Hz..10 MHz from the whole curve (the lowest sample refined by a
  parabola), worst over the ac grid, naming the point and the frequency; the information entry `info_psrr_sweep`
  gives the same figure with each corner's worst point beside its PSRR at 1 Hz and 1 MHz, and `psrr_sweep.png`
  (the worst point and tt, 1.2 V, 27 C, with the rows' limits). Every ac point's op is checked whole before any of its
  figures counts (`characterize.py` `ac_unphysical`): Vref and V(A) in range, every node of the circuit within
  -50 mV .. VDD + 50 mV (the lowest and highest node voltage, from sensing sources over every node of the bench's
  circuit that the ac bench adds, `node_range_sources`), the op the one under every figure (each ac and noise
  analysis runs an op of its own; with `keepopinfo` each leaves it as a plot, and `op_moved` is the largest change
  of the core's nets and of the lowest, highest and summed node voltage from the checked op: at most 1 mV), the loop
  settled (V(B) - V(A) within 1 mV; tens of uV over the grid), the amplifier's DC gain and the loop gain at the
  probe's 10 Hz within 40..160 dB. A point that fails is an error naming it and the term, in every ac row,
  `amp_gain` and `info_psrr_sweep`. The check once read Vref and V(A) alone. With R2 25 % long and the ac ops
  started from the op guess (as a point without a settled state starts), points of the grid passed it with figures
  that are not the working point's: at fs, 1.3 V, 27 C the checked op is the working point, but the analyses each
  ran at an op of their own (`amp_gain` -55.8 dB, PSRR 0.50 dB at DC and 7.5 dB at 1 MHz, phase margin 105
  degrees); at tt, 1.3 V, -40 C the loop is open (Vref 0.322 V, V(B) - V(A) -31 mV, loop gain -17.6 dB; PSRR 21.0
  and -2.6 dB). The op bench from the power-up state, and the ac bench from its op, give 66.6 and 23.2 dB, and 65.2
  and 23.6 dB there (`tests/test_crosscheck_ac.py`). On the design as drawn all 45 points of the ac grid pass
  (V(B) - V(A) at most 39 uV, every analysis at the checked op), and every figure is the same as before the check
  (within 2e-7). `psrr_1meg` is held to a transient of the same deck from its op with a 1 mV, 1 MHz sine on VDD
  (tt, 1.2 V, 27 C: 21.84 dB from the ripples' amplitudes against 21.86 dB);
- `tb_core_dc.ctl` again for `info_tc_tc1`: the box TC at 1.2 V over the 13 temperatures with the xhigh_po body's
  tc1 at 0.75x and 1.25x the kit's card (the scaled copy of "Resistor temperature coefficient" in the top-level
  README; 1x is the op grid's own points), at tt and at the corner `vref_tc_box` finds worst, under run names
  of their own (`tc1x0p75_<corner>_<view>`, `tc1x1p25_...`);
- `tb_core_sens.ctl`: gate sensitivities, one DC op per device with 1 mV in its gate, from the settled tt state;
- `tb_pnp_noise.spice/.ctl`: the kit pnp's own V_BE noise at 1 kHz (Q1, Q2) at 1x..3x the core current:
  the flicker floor under `noise_1k`;

plus `tb_avt.spice/.ctl`, the kit's A_VT measured. `characterize.py` says which bench feeds which row.
`report.md` is generated; `tradeoff.py` (`make tradeoff`) writes `tradeoff.md`.

Every core bench includes the start-up cell (`blocks/startup`) beside the core, as the tile will; the
bench-only kick of earlier sessions is gone. `startup_time` is measured by the start-up block's ramp bench
(the same run feeds the core's row).

## False high-current state (PG held at 0) and the release device MXR

`tb_startup_dc` (blocks/startup), PG held at 0 through the power-up and let go at 20 us, state read at 420 us, before
MXR (grid of the five corners x 1.0/1.2/1.3 V x -40/27/125 C): the core WITH its start-up ended in a false state
at ss, 1.2 V, -40 C (Vref 1.111 V, 21.4 uA), ss, 1.3 V, -40 C (1.209 V, 26.9 uA), tt, 1.3 V, -40 C (1.209 V,
29.5 uA), sf, 1.3 V, -40 C (1.208 V, 24.9 uA) and sf, 1.3 V, 27 C (1.206 V, 33.7 uA); the core alone reached the
working point at all of them (its only other end is the known false low state at ss, 1.0 V, -40 C). The state is
the core's own, not the start-up's: the start-up is disabled in it (KX 0, EN 0: MS sees Vref at 1.2 V), and the
core alone started from its node voltages (`.ic`, no start-up cell) holds it (Vref 1.2086 V, 26.7 uA after 200 us).
What differs is X: the start-up presets X to D0 (0.46 V) during the ramp and leaves it there when MS disables it,
while in the core alone X sits near 0 during the hold. The core alone with PG held at 0 AND X held at 0.37-0.7 V
reaches the same state (`tests/test_false_high.py`); with X held at 0.2 V it reaches the working point.

The state, at ss, 1.3 V, -40 C (false / working, V): VREF 1.209 / 0.499, PG 0.208 / 0.578, A 0.841 / 0.785,
B 1.153 / 0.785, BQ 0.779 / 0.736, OD 1.217 / 0.788, GC 0.324 / 0.128, NB 0.696 / 0.560, PB 0.085 / 0.506,
X 0.568 / 0.497, the mirror sources SA 1.055 / 1.265, SB 1.169 / 1.268, SO 1.224 / 1.269, SN (NB line) 1.061 / 1.267,
SPB 0.971 / 1.234; in the amplifier T 0.168 / 0.298, F1 0.174 / 0.995, F2 0.169 / 0.995, D1 0.225 / 0.498,
PC 0.077 / 0.367, SF1 = SF2 0.974 / 1.237, SN1 = SN2 8 uV / 37 mV, SP3 0.970 / 1.233; supply 26.9 / 5.6 uA. Currents
from the strips' drops (unit strip 103.5 kohm at ss, -40 C), false / working, uA: MA 9.4 / 1.37, MB 5.1 / 1.25, MO
2.9 / 1.20; pnps Q1 8.6 / 0.61 (A's current less R2a's), Q2 (eight units) 3.6 / 0.47 (R1's); NB line 1.53 / 0.216;
PB line 1.06 / 0.214; each fold source 1.57 / 0.307 (the tail takes both: 3.1 / 0.43); MP3 3.2 / 0.65. The loop that
holds it:
- PG low turns the mirror fully on: the branch currents are set by the degeneration strips and the pnps alone (MB is
  in triode, V_SD 16 mV: B at VDD - 0.15 V; A 56 mV above its working level), about 7x the working current; Vref =
  I_O R3 rides at VDD - 0.09 V.
- The NB line (MPN on PG) carries about 7x its working current too: NB 0.696 V. The tail MT (on NB, undegenerated)
  asks 2 I_NB, while PB, pulled by MNPB into MPB's degenerated diode, bottoms out at 0.085 V (MNPB in triode), so the
  fold sources MF1/MF2 give only what their 2-strip degeneration allows (SF at 0.974 V). Tail >= both fold currents:
  T, F1 and F2 all sit at 0.17 V, the input pair in triode with both gates far above T, the PMOS cascodes MC1/MC2
  off (V_SG 0.09 V, PC 0.077 V), the NMOS mirror without current (D1 0.225 V, SN1/SN2 at 0). The first stage drives
  X with nothing, though its inputs are 0.31 V apart in the direction that would raise PG.
- X is left floating at the level the start-up left on it (0.37 V) plus what PG's release coupled through the Miller
  capacitor (to 0.568 V). MN3 (gate X) out-pulls MP3 (PB at 0.085 V: fully on, limited by its strip) and holds PG at
  0.21 V: the loop closes.
The pnps are not off (Q1 carries 14x its working current) and the amplifier's input common mode is not the cause (A
and B are 0.46 and 0.15 V below VDD, the pair is on, only its tail outruns its fold sources); every node is within the
rails, and the state is a plain current balance, held the same from `.ic` (the start-up README records it unchanged
with 0.5 and 0.05 us steps), so nothing points at the xhigh_po voltage coefficient. It needs the tail's 2 I_NB to
reach the fold sources' sum with PB at its floor, which is why it appears at the higher supplies, cold, and at ss,
tt and sf.

The release device MXR (nfet_01v8_lvt 0.42/16, X to PG, gate VREF; now VRI, the same DC level) acts on X, the one node
the state leaves undriven: with VREF - PG about 1.0 V it pulls X down to PG (in the state only leakage balances X),
MN3 turns off, MP3 raises PG,
the mirror and NB currents fall until the fold sources out-carry the tail, the first stage comes back with B > A and
finishes the recovery (from the state's node voltages the core is back at its working point within 15 us). It relies on
node levels, not on the amplifier's sizes: VREF at 0.5 V in the working point against about VDD - 0.1 V in the state, PG
at least 0.22 V in the working point (VREF - PG at most 0.27 V, at sf, 1.0 V, -40 C), and X being the node whose rise
turns the output device MN3 on (the `x` pin the start-up presets; an amplifier that replaces this one, the chopped
version included, has to keep a node with that role, a high-impedance first-stage output that drives an NMOS output
device on PG, for MXR to work, whatever its input pair's size). It is weak on purpose: at L = 4 um it conducted from PG
into X in a trajectory of sf, 1.3 V, 125 C (Vref high while PG was above X) and held X up against the first stage, a new
state at Vref 1.127 V, 20.7 uA; at L = 16 um (and at 2 x 16 in series) the first stage out-pulls it and the same start
(its node voltages, `.ic`) returns to the working point.

Measured with MXR (0.42/16), against the same runs before it:
- `tb_startup_dc`, PG held at 0, the five corners x 1.0/1.2/1.3 V x -40/27/125 C: the core with its start-up ends at the
  working point at all 45 points (the five false states above are gone: ss, 1.3 V, -40 C 0.4989 V, 5.62 uA; ss, 1.2 V,
  -40 C 0.4988 V; tt, 1.3 V, -40 C, sf, 1.3 V, -40 and 27 C likewise), and the core alone at 43 (the other two are the
  low state at 1.0 V, -40 C that the start-up leaves: ss 66 mV, 0.78 uA, settled (78 mV, still moving, before MXR); sf
  64 mV, still moving at 420 us (before MXR: Vref 0.497 V, the current still settling, 5.32 uA)). At ss, 1.3 V, -40 C
  the other four initial conditions (PG at VDD, at VDD/2, Vref at 0.05 V, none) end at the working point in both copies.
- The DC op (tb_core_dc from the power-up states) at tt, ss, ff, sf, fs x 1.0/1.3 V x -40/125 C and at tt, 1.2 V,
  27 C: Vref moves by at most +11.0 uV (sf, 1.3 V, 125 C: 0.495733 -> 0.495744 V; +9.9 uV at sf, 1.0 V, 125 C,
  +8.6 uV at ff, 1.3 V, 125 C; within 2.3 uV at every -40 C point), the supply current by at most +0.18 nA;
  tt, 1.2 V, 27 C: 0.502008 V, 6.757 uA, unchanged. The shift at 125 C is MXR's sub-threshold current from PG into X
  (VREF - X about 0.15 V there).
- The start-up's ramp bench (the start-up cell unchanged) at its slowest points: sf, 1.3 V, -40 C 17.23 -> 17.19 us,
  ff, 1.3 V, -40 C 16.45 -> 16.68 us, sf, 1.3 V, 27 C 16.19 -> 16.79 us, ss, 1.0 V, -40 C 15.95 -> 16.03 us, tt,
  1.2 V, 27 C 14.91 -> 14.99 us (limit 20 us; the rest of the 45-point grid was not run again); brown-out at fs,
  1.3 V, -40 C 13.94 -> 13.95 us; 1 ms ramp at sf, 1.3 V, -40 C 2.10 us, unchanged.
- `tests/test_false_high.py`: the core alone, PG held at 0 and X at 0.5 V through the power-up (ss, 1.3 V, -40 C):
  before MXR it ends at Vref 1.212 V, 31.1 uA (the test fails), with MXR at the working point (passes); a planted
  copy of the netlist without MXR must reach the false state. About 10 s for both.
- With the compensation re-sized for `psrr_min_band` (Miller MIM 36 x 36 um, nulling strip 60 um, CPG 80 x 80 um)
  the same run leaves the false state as before but then passes through the low-current region where A = B below
  the pnps' turn-on (Vref 0.18 V, A = B 0.44 V, GC at 0, 2 uA from 40 us) and climbs out of it slowly: Vref 0.187 V
  at 150 us, 0.216 V at 250 us, the working point (0.4988 V) by 300 us (with WCC 62 and the 20 um strip it was back
  within 15 us). The test now reads the end of a 400 us run. That region is the same as the low state the start-up's
  1 ms ramp leaves at sf, 1.0 V, -40 C (Vref 0.137 V; the start-up report's slow-ramp entry, before and after this
  re-sizing): the start-up's OTA compares A and B, which are equal there, and its kick on A does not act at A 0.44 V
  cold. Not solved here.

## Where the clocked core stands (the published report: `python -m dovetail.characterize --full` at 16ad9f7)

Met (every row of the core and the amplifier): `vref_spread_3s` 1.915 % at sf (limit 2 %, margin 0.085 %; its 95 %
interval 1.64-2.34 % from 40 samples), `amp_offset_3s` 0.52 mV (limit 1 mV), `vref_ripple` 0.684 mV (fs, 1.2 V,
27 C, seed 2; margin 0.32 mV), `psrr_min_band` +1.62 dB (ss, 1.0 V, 125 C; margin 1.62 dB), `pm_core` 60.05 deg (sf,
1.3 V, 125 C; margin 5.05 deg), `psrr_dc` 54.08 dB (sf, 1.0 V, -40 C), `psrr_1meg` 32.3 dB (ss, 1.0 V, 27 C),
`noise_1k` 0.903 uV/rtHz (sf, 1.2 V, 125 C), `core_current` 9.70 uA (ff, 1.3 V, 125 C, the clock cell included;
margin 0.30 uA), `vref_tc_box` 44.6 ppm/C (sf, 1.0 V), `startup_time` in the core's report 14.13 us (fs, 1.0 V,
-40 C), `vref_nom` 0.5018 V, `amp_gain` 79.6 dB; the core's Monte Carlo yield 97.5 % of 40 samples at ss, 1.0 V,
-40 C (one sample outside +-2 %).

Not met, with the measured reasons:
- `startup_time` in the start-up's report is an error: the 1 ms supply ramp leaves the core in the low-current
  region at sf, 1.0 V, -40 C (Vref 0.137 V; "False high-current state" above); the 10 us ramp grid passes in both
  views (schematic 14.13 us, extracted 14.58 us at fs, 1.0 V, -40 C). CI lists it (`tests/test_startup.py`).
- The thin margins: `vref_spread_3s` 0.085 % (its interval reaches 2.34 %), `pm_core` 5 deg, `core_current` 0.3 uA.
- `vref_ripple` rests on the benches' 1 pF at VREF ("The VREF filter" above: 0.69 mV at 0.5 pF, 1.07 mV at 0.2 pF
  for one sample): the tile must give VREF at least 0.5 pF.

Information beside the rows (`report.md`, all five corners; regenerated by `make characterize` for whatever core is
in this folder):

- PSRR between the rows' frequencies (`info_psrr_sweep`, `psrr_sweep.png`): the figure of `psrr_min_band` with
  each corner's worst point. Measured before: -0.25 dB near 110 kHz (sf, 1.0 V, 125 C) with CT 70 x 70 um, CPG
  45 x 45 um and the Miller MIM 56 x 56 um; the design before the re-sizing peaked at +6 dB (PSRR -6.3 dB) near
  40 kHz. The specification had no row there until `psrr_min_band` was added.
- TC against the strips' tc1 (`info_tc_tc1`, 1.2 V): at tt 48.0, 34.6, 34.0 ppm/C at 0.75x, 1x, 1.25x the card's
  tc1; at sf, where `vref_tc_box` is worst, 60.4, 48.5, 36.2 ppm/C. A tc1 25 % smaller than the card's would put
  the row at its limit at sf.

## Re-sizing to the floorplan budget: record of the attempts

The core with its amplifier has a line of 17,500 um2 placed in the floorplan budget (`blocks/tile/README.md`: 1.4 x
the kit generators' footprints with strips and pnp units as arrays; MIM within 0.8 x the line, over the devices).
The design before this re-sizing was 38,948 um2 of footprints (54,527 um2 placed) with 19,277 um2 of MIM; as drawn
now it is 11,611 um2 (16,256 um2 placed) with 11,849 um2 of MIM (`make area`). Each attempt below was built by
`core_sch.py`/`amp_sch.py` into a copy of the blocks tree and measured by this block's own benches: the DC op grid
(five corners x 3 supplies x 13 temperatures), the ac bench (five corners x 3 supplies x 3 temperatures) and the
40-sample mismatch Monte Carlo (seeds 1..40) at each corner. "Spread" is the `vref_spread_3s` figure.

| attempt | what changed | placed (um2) | Vref sigma tt (mV) | spread (%) | rows failing besides the spread |
|---|---|---|---|---|---|
| 1 | proportional shrink: one mirror device per branch 96/6, pnp units m = 9, unit strip 0p69 x 28, amp pair 48/10, fold 31.5/14, MOC 24/1, CT 57 x 57 | 14,792 | 5.30 | 3.85 (sf) | `psrr_dc` 34.0 dB (ff, 1.0 V, -40 C), `psrr_1meg` 15.6 dB, 10 of 195 op points not physical |
| 2 | pnp m = 16, MOC 88/4, CT 80 x 80, MA 101.5/6 (branch-current ratio for the TC) | 16,700 | 5.13 | 3.80 (sf) | `psrr_dc` 46.1 dB (fs, 1.0 V, -40 C), `vref_tc_box` 56.9 ppm/C |
| 3 | replica diodes at the cascode's length (MRA/MRB 1.45/4) with MOC 130/4, or MOC as 50-100 units of the replica | 16,962 | 5.15 | about 3.8 | `psrr_dc` 43-46 dB at one of ss/ff/fs (1.0 V, -40 C), the others 50-67 dB |
| 4 | degeneration 0.5 -> 0.25 unit (8 x 2 strips) with the NB line's degeneration scaled alike, CPG 50 x 50 um PG to VDD, MA 114/6, MO 91.4/6, CT 70 x 70 | 18,279 | 4.93 | 3.3 (ff) | none |
| 5 (drawn) | as 4 with the degeneration as 4 single strips (0.25 unit), CPG 45 x 45, Miller 56 x 56, MO 90.2/6, MOC 84/4 | 16,256 | 5.71 | 4.04 (sf) | `amp_offset_3s` 1.45 mV (below) |

What held the first three back (measured at the op, 1.0 V, -40 C): V(A) is 0.78 V there, so a 62 mV mirror
degeneration left each mirror device 0.15-0.16 V of V_SD against a V_DSAT of 0.05-0.06 V, where its g_ds / I_D is
0.3-0.4 /V at L = 6. The supply rejection at DC then rests on MO and MB having the same output conductance (the loop
moves PG to undo MB's change; MO follows only if its drain sits at V(A)), and the cascode's replica put OD within
-3.5 .. +5.4 mV of V(A) depending on the corner: each MOC width that passed one corner failed another. With an
ideal amplifier holding OD at V(A) (a bench experiment, not a circuit), the same core gave 62-69 dB: the mechanism is
the drain mismatch at the knee. A real auxiliary amplifier for the cascode gate had no headroom at 1.0 V: with its
nMOS pair at V(A) = 0.78 V its output could not reach the 0.1-0.2 V the gate needs at sf and ss (3-32 dB). More pnp
devices per unit (m = 25, 36) moved V(A) down 7-15 mV and gained 1-2 dB; a longer mirror at lower W/L pushed PG to
0.15 V at sf and lost. What worked (attempt 4): a quarter unit of degeneration (35 mV) gives each mirror device
0.18 V of V_SD, the NB line's degeneration scaled with it so that its current still tracks the mirror's; the PSRR
at DC is then 51-67 dB at every corner. Less degeneration made PG follow VDD less at high frequency (`psrr_1meg`
17.4 dB): CPG from PG to VDD holds the mirror's V_SG there (21.7 dB). The branch-current ratio MA : MB = 1.19 centres
the TC with the integer strip ratios (49 ppm/C at sf, 1.0 V; 57-58 at 1.06-1.09), MO : MB = 0.94 centres Vref.

The spread gives, as the specification allows before the trim. Attempt 4 and the drawn design differ only in the
degeneration strips (16 per branch against 4): 2,023 um2 placed bought 0.8 mV of sigma (3.3 against 4.0 %), and the
drawn design keeps 1,244 um2 of its line for the layout's own overheads. Where the sigma comes from (sensitivity
bench, 1 sigma of V_T each, mV of Vref): MB 2.92, MO 2.08, the pair 1.19 each, MA 0.78, the fold sources 0.76 each,
the NMOS mirror 0.43 each, MRA/MRB 0.4 each: 4.28 mV of FETs in all; the strips (R3, R2b, the degenerations) and the
pnps the rest, about 3.8 mV. At this area the spread cannot reach 2 %: the FETs alone give 3 sigma of 2.6 %, and the
mirror, which holds most of it, is held to its area by PG's headroom (W/L 16 at 1.4 uA, PG 0.22 V at sf, 1.0 V,
-40 C). `amp_offset_3s` (1 mV, a share of the same spread budget) goes with it: 1.45 mV drawn, 1.38 mV with the
former pair and fold sources (96/20, 64/20; 24,075 um2 placed), 0.93 mV in the design before (54,527 um2): its
strips (2 per fold source, 5 per NMOS-mirror side, 11 and 30 before) carry the rest. The trim corrects both. Measured
area against spread, amplifier offset and noise: `tradeoff_area.md` (`make tradeoff-area`; at tt: half the matched
area, 12,751 um2 placed, gives 3 sigma of 4.5 % and 1.81 mV; the drawn 16,256 um2 3.4 % and 1.45 mV; twice,
23,202 um2 or 133 % of the line, 2.7 % and 1.24 mV; noise 0.64-0.66 uV/rtHz in all three). With 500 samples
(`make mc`, seeds 1..500) the spread is 3.55 % at sf (95 % interval 3.36-3.76 %), and 88.4 % of the samples at ss,
1.0 V, -40 C keep Vref within +-2 % (the tile's `mc_yield` row asks 95 %: it goes with the spread).

Numerical findings on the way: the power-up and start-up transients now step at most 0.5 us (2 us and 1 us
before). The re-sized core moves faster (PG carries about 9 pF with CPG against 19 pF, PB 3 pF against 11 pF, the
Miller capacitor 6.3 pF against 20 pF), and a 2 us step let the power-up jump into an unphysical state (Vref 2.2 V,
NB above VDD) at tt, 1.3 V, 27 C; the 1 us start-up ramp did the same at fs, 1.2 V, -40 C. The DC op's second
method (the power-up from zero) never ramped VDD: its control text kept the `{vdd}` placeholder (fixed in the
harness; `tests/test_harness.py`).
