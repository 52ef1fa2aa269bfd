# Tool outputs for tests/test_flow.py

Real outputs, written by the project's own flow (dovetail/flow.py and flow/*.tcl) with Magic 8.3.629,
netgen 1.5.321, KLayout 0.30.8 and the sky130A kit, on a small development cell `devstart` (nfet MS
W 2 L 0.5 and MK W 0.42 L 1, pfet MU W 0.42 L 1; pins VREF PG VDD VSS; routed on li/met1/met2; DRC and
LVS clean) and on copies of it with planted faults.  Paths inside the logs were shortened to build/...

| file | what made it |
|---|---|
| netgen_clean.txt / _console.txt | LVS of devstart against its xschem LVS netlist: report and console |
| netgen_within_tolerance.txt | MS re-generated with W 2.01 (x1.005): clean, netgen's 1 % tolerance |
| netgen_property.txt | MS with W 2.03 (x1.015): "Circuits match uniquely." then "Property errors were found." |
| netgen_pins.txt | the `short vref_pg` box painted: "Top level cell failed pin matching." |
| netgen_nomatch.txt | the `cut mk_gate` box erased: "Netlists do not match." |
| netgen_blackbox.txt / _console.txt | blackbox_lay.spice against blackbox_sch.spice: cell sub1 empty in the layout netlist, one device in the schematic; netgen still ends "Circuits match uniquely." |
| netgen_undefined.txt / _console.txt | the same with sub1 undefined in the layout netlist (netgen makes a placeholder) |
| lyrdb_clean.lyrdb | KLayout sky130A_mr.drc (feol, beol, offgrid) on devstart: rules declared, no item |
| lyrdb_m1_spacing.lyrdb | two 1 x 1 um met1 rectangles 0.135 um apart beside the cell: one m1.2 item |
| lyrdb_multi.lyrdb | two such pairs and a 0.1 um wide met2 strip: m1.2 x2, m2.1 x1 |
| lyrdb_noflags.lyrdb | the deck run without -rd feol=1 -rd beol=1: no rule declared, no item |
| magic_drc_*.out | console of flow/magic_drc.tcl on the same layouts (clean, m1_spacing, m1_spacing_at_rule = gap 0.14 um, multi) and subcell (a 0.1 um met2 strip inside a device cell) |
| devstart_rc_raw.spice, devstart_c_raw.spice | flow/magic_extract.tcl modes rc and c on devstart (before wrapping) |
| devstart.marks | the marks file of devstart's layout script |
