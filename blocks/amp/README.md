# amp: two-stage Miller op-amp, nfet_01v8_lvt input, folded-cascode first stage (issue 7, not signed off)

`amp.sch` / `amp.sym`. Pins, in symbol order: inp, inn, PB, NB, out, VDD, VSS.

- **First stage:** tail MT 4/8 on NB; input pair M1/M2 nfet_01v8_lvt 60/20; fold sources MF1/MF2 53.33/20
  on PB; PMOS cascodes MC1/MC2 20/2, with their gate from MPC 0.5/12 and MNPC 1/8; NMOS mirror 4 x 4/20
  per side.
- **Second stage:** MN3 8/2 with a current-source load MP3 75/10 on PB.
- **Compensation:** Miller cap_mim_m3_1 100 x 100 um in series with a nulling resistor of 5 xhigh_po
  strips, from out to the first-stage output X.

The bias comes from the core's NB and PB lines (self-biased). PB is a separate line, not the mirror gate,
so the same cell can serve the sink servo.

Benches:
- In place (the core's benches): gain, and the offset from the loop's input difference over the Monte
  Carlo.
- Alone (`tb_amp.spice`/`.ctl`): open loop with the core's load on out and the core's bias currents.
  Measures gain, unity-gain frequency, input common-mode range and output swing (the levels where the
  gain stays at or above 60 dB).

`report.md` is generated.
