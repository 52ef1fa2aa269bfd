# Blocks

One folder per block; each will hold its xschem schematic (`<block>.sch`), symbol (`.sym`), benches
(`tb_*.sch` or SPICE decks with ngspice control scripts), Magic layout script, and
`characterize.py` (see `dovetail/characterize.py` for the interface).

| folder | block | status |
|---|---|---|
| core | current-mode (Banba) sub-1 V bandgap core, Vref ~0.5 V, 1:8 pnp_05v5, res_xhigh_po | hand analysis only (`dovetail/analysis/banba.py`) |
| amp | two-stage Miller op-amp, lvt/native NMOS input pair | hand analysis only |
| startup | start-up that disconnects itself | not started |
| mirrors | eight 10 uA outputs from degenerated mirrors | not started |
| sink | DC photocurrent sink, nfet_01v8_lvt under an op-amp servo, 0-300 uA | not started |
| tile | the five blocks joined | not started |
