# amp: two-stage Miller op-amp, NMOS (nfet_01v8_lvt) input, folded-cascode first stage (work in progress)

`amp.sch` / `amp.sym`: pins inp, inn, PB (PMOS source gate line), NB (NMOS bias), out, VDD, VSS. Used by
the core (PB tied to the core's mirror gate PG: self-biased) and later by the sink servo. Compensation:
cap_mim_m3_1 Miller capacitor. Not signed off: no amplifier bench yet (gain, GBW, offset, CM range).
