# startup: the core's start-up (issue 8, in progress)

`startup.sch` / `startup.sym` (pins VREF, PG, VDD, VSS), kit devices only:

- **Sense:** MS (nfet_01v8_lvt 20/0.5, gate on VREF) pulls the node KX to VSS once Vref is up. Vref is
  sensed, not the amplifier's input node: sensing the input node let the loop settle in a false
  low-current state at -40 C (issue 7's notes), and sensing the NB bias line did the same here (NB sits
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
Planted fault (`tests/test_startup.py`): MK's gate left unconnected on a copy of the schematic leaves the
core at zero, and `startup_time` fails with "did not start".

`report.md` is generated (`make spec BLOCK=startup`). Not done yet (issue 8): the DC sweeps of the core's
degenerate operating points from several initial conditions, and the layout version of the fault.
