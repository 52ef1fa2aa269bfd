* tb_pnp_noise: the kit pnp's own V_BE noise, the floor under the core's Vref noise at 1 kHz.
* One unit of the core (Q1: 16 pnp_05v5_W0p68L0p68 in parallel) and eight units in parallel (Q2), each fed from an ideal bench current (the
* core's Q1 current at tt 27 C is about 0.7 uA; the bench steps it 1x, 1.5x, 2x, 3x to show how the noise
* scales with current).  The core's netlist is included (for the view switch) but not instantiated.
.include {DUT}
.param iq=0.7u
I1 0 e1 dc {iq} ac 1
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=16
I8 0 e8 dc {iq} ac 1
XQ2a 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=16
XQ2b 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=16
XQ2c 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=16
XQ2d 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=16
XQ2e 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=16
XQ2f 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=16
XQ2g 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=16
XQ2h 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=16
