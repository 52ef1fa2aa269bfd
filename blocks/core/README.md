# core: Banba current-mode bandgap with its two-stage amplifier (work in progress, issue 7)

- `core.sch` / `core.sym`: pins VREF, PG (PMOS mirror gate line), NB (NMOS bias), VDD, VSS. 1:8 pnp_05v5
  as nine unit instances, res_xhigh_po as equal unit strips of one width and length, pfet_01v8_lvt
  mirrors, the amplifier as an instance of `blocks/amp` biased from the core (PB = PG, NB).
- Benches: `tb_core.spice` (the circuit, `.include {DUT}` = the schematic or extracted netlist) with
  `tb_core.ctl` (op) and `tb_core_ac.ctl` (PSRR, noise, Tian loop probe inserted by
  `dovetail.blockbench.tian_split` at the amplifier's output pin, on a copy of the netlist).
- `characterize.py`: which benches run where and which rows they feed; every operating point is checked
  for physics (a zero-state or absurd point fails the row, it is never a figure).

Status: the sizes drawn are an intermediate design point; with no start-up yet (issue 8) the core falls
into its low-current state at some corners (see the issue-7 note). Not signed off.
