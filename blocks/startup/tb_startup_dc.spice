* tb_startup_dc: the core's degenerate operating points (issue 8), i.e. the states the start-up has to break.
* Two copies of the core (blocks/core) on one supply, started from the same initial condition: XA alone
* (no start-up) and XS with its start-up (this block) as in tb_startup.spice.  The harness sets VDD and the
* temperature; the control file sets the supply waveform and picks the initial condition.
* An initial condition is a node held (10 mS towards a bench source) while VDD ramps up from 0 and for 10 us
* after, then let go within 1 us: the transient counterpart of a .nodeset, with every other node settled
* to the held one so that the state starts consistent.  Control lines VC1..VC4 (1 = hold), shared by the two
* copies:
*   1 PG held at VDD: the zero state (mirror off), the amplifier's output railed high
*   2 PG held at VDD/2
*   3 PG held at 0: the amplifier's output railed low (mirror fully on)
*   4 Vref held at 0.05 V
*   (none held: the plain power-up from 0 V)
* (A DC operating point or DC sweep of this core from .nodeset values was tried and does not work in
* ngspice 45: see tb_startup_dc.ctl.)
.include {DUT}
.include {DUT:core}
VDD vdd 0 dc 1.2 pwl(0 0 10u 1.2)
Va vdd vdd_a 0
Vs vdd vdd_s 0
XA vref_a pg_a nb_a pb_a a_a b_a x_a gc_a vdd_a 0 0 vdd_a 0 vdd_a vdd_a core
CLA vref_a 0 1p
XS vref_s pg_s nb_s pb_s a_s b_s x_s gc_s vdd_s 0 0 vdd_s 0 vdd_s vdd_s core
CLS vref_s 0 1p
XSU vref_s pg_s a_s b_s x_s gc_s nb_s pb_s vdd_s 0 en_s startup
* hold targets and holds (bench-only ideal elements)
EHI hi 0 vdd 0 1
EMID mid 0 vdd 0 0.5
VLO lo 0 dc 0.05
VC1 c1 0 dc 0 pwl(0 0 1 0)
VC2 c2 0 dc 0 pwl(0 0 1 0)
VC3 c3 0 dc 0 pwl(0 0 1 0)
VC4 c4 0 dc 0 pwl(0 0 1 0)
* hold: a conductance of 10 mS x the control line (0..1) towards the target; let go over 1 us
BA1 pg_a 0 I = 10m*v(c1)*(v(pg_a) - v(hi))
BS1 pg_s 0 I = 10m*v(c1)*(v(pg_s) - v(hi))
BA2 pg_a 0 I = 10m*v(c2)*(v(pg_a) - v(mid))
BS2 pg_s 0 I = 10m*v(c2)*(v(pg_s) - v(mid))
BA3 pg_a 0 I = 10m*v(c3)*v(pg_a)
BS3 pg_s 0 I = 10m*v(c3)*v(pg_s)
BA4 vref_a 0 I = 10m*v(c4)*(v(vref_a) - v(lo))
BS4 vref_s 0 I = 10m*v(c4)*(v(vref_s) - v(lo))
