# core: Banba current-mode bandgap with its two-stage amplifier (issue 7, not signed off)

`core.sch` / `core.sym` (pins VREF, PG, NB, PB, VDD, VSS), drawn from kit devices only:

- **pnp:** 1:8 pnp_05v5_W3p40L3p40 as nine unit instances: Q1 (1 unit) at node A, Q2 (8 units) at BQ.
- **Resistors:** res_xhigh_po_1p41 strips, all l = 14 um (about 20.7 kohm each): R1 4 strips (B to BQ),
  R2a and R2b 41 strips each (A and B to VSS), R3b 16 strips (VREF to VSS).
- **Mirror:** pfet_01v8_lvt, two 96/12 devices per branch (MA, MB, MO), gates on PG.
- **Output cascode:** MOC 96/4 sits between MO and VREF. Its gate GC is made by replica PMOS diodes
  MRA and MRB (2.3/4) from A and B, pulled down by MNS (nfet_01v8_lvt 1/8 on NB). MO's drain therefore
  tracks V_A over temperature and corner, so the three mirror devices see the same V_SD. The earlier
  resistor-tap output failed line regulation and PSRR at DC for lack of this.
- **Bias lines:** NB (MPN 32/12 on PG into the MNB diode 2/8) and PB (MNPB 2/8 into the MPB diode
  42.7/20). PB biases the amplifier's fold sources and its second-stage load, so that PG carries only the
  mirror gates.
- **Amplifier:** instance XAMP of `blocks/amp`, with inp = B, inn = A and out = PG.
- **VREF filter:** cap_mim_m3_1, 80 x 80 um.

Benches: `tb_core.spice` (`.include {DUT}`) with
- `tb_core.ctl`: the DC figures from a power-up transient, with settling checked;
- `tb_core_ac.ctl`: PSRR, noise, and the Tian loop probe inserted at XAMP's output pin;
- `tb_core_sens.ctl`: gate sensitivities;

plus `tb_avt.spice/.ctl`, the kit's A_VT measured. `characterize.py` says which bench feeds which row.
`report.md` is generated; `tradeoff.py` (`make tradeoff`) writes `tradeoff.md`.

There is no start-up yet (issue 8). The benches use a bench-only kick that is exactly zero in the working
state.
