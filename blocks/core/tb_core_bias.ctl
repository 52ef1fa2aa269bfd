* The core's bias lines at its operating point (the op from the power-up state, as tb_core_dc.ctl): the NB and PB
* line currents, PG and node A.  The amplifier-alone bench (blocks/amp/tb_amp.spice) stands in for the core with
* ideal sources at these values at tt, 27 C, 1.2 V; tests/test_schgen.py holds that bench's figures to this op.
option reltol=1e-6
op
keep inb = abs(@m.xdut.xmnb.msky130_fd_pr__nfet_01v8_lvt[id])
keep ipb = abs(@m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[id])
keep vpg = v(pg)
keep va = v(a)
