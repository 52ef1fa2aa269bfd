* tb_startup_dc.ctl: per initial condition (1..4 held, see tb_startup_dc.spice; 5 = none held), one transient
* from 0 V (uic) of both copies:
*   0-10 us VDD ramps 0 -> VDD with the node held; let go at 20-21 us;
*   20-420 us free: the state is read at 420 us (Vref, PG, NB, PB, the amplifier inputs A and B, the supply
*   current of each copy averaged over 400-420 us) with its drift over the last 50 us (Vref, current), which
*   tells a settled state from one still moving;
*   at VDD >= 1.25 V only, 420-980 us: VDD steps down from that state in 0.1 V stairs (1.2 .. 0.6 V, 80 us
*   each, 1 us edges): Vref at the end of each stair against VDD, the settled-step counterpart of a DC sweep
*   of VDD (the report's plot; characterize.py reads the stairs from the VDD wave and flags a stair whose
*   Vref still moved by more than 1 mV over its last 20 us).  A continuous ramp (1.3 V to 0 in 200 us) was
*   tried first: far from quasi-static (Vref 0.2 V at 1.0 V on the ramp at ss -40 C, where the settled working
*   point is 0.49 V: the loop's slewing, not its DC states).
* reltol 1e-4 and a 0.1 us maximum step, trapezoidal rule, as tb_startup.ctl: the start-up's enable switches
* within a fraction of a microsecond, and its transients hold when the step is halved only with these.  (Larger
* steps went wrong at the default reltol: PG held at VDD/2 at ff 1.3 V -40 C, at 2 us stalled for good at
* 42.03 us, steps shrinking without end on the fast edge after the over-run; with gear at 2 us the copy with
* the start-up ended non-physical (PG -0.61 V, Vref 1.15 V); with 4 us the same condition at ss 1.3 V -40 C
* jumped at 93 us to a non-physical state (PG 2.17 V, supply current -4 mA, the xhigh_po trap).)  Each run is
* checked by characterize.py.
* Why transients and not DC: with ngspice 45 this core has no usable DC operating point away from its working
* point.  Measured at ss 1.0 V -40 C: `op` from .nodeset values of the zero state ran 440 s and ended in a
* failed transient op (gmin and source stepping off); with nodesets from a settled transient's end state it
* converged in 12 s to a non-physical point (PG -45 mV, supply current -3.8 uA); `dc VDD 0 1 0.05` from 0 V
* (with option rshunt=1e14; without it unfinished after 150 s) needed gmin stepping at every point (138 s
* for 21 points) and jumped between branches (Vref 0, 0.23, 0, 0.11 V at 0.8..1.0 V); a descending
* `dc VDD` sweep from that non-physical point jumped likewise and stopped after 8 points (205 s).
* Outputs, per condition n and copy (a = core alone, s = with the start-up): <c><n>_vr, _vr0 (Vref at 420
* and 370 us), _pg, _nb, _pb, _va, _vb (V), _id, _id0 (supply current, A, over 400-420 and 350-370 us);
* t<n>_ok = 1 when the transient ran to its end (0: every figure of that condition is 0 and means nothing).
option reltol=1e-4
foreach icn 1 2 3 4 5
  alter @vc1[pwl] = [ 0 0 1 0 ]
  alter @vc2[pwl] = [ 0 0 1 0 ]
  alter @vc3[pwl] = [ 0 0 1 0 ]
  alter @vc4[pwl] = [ 0 0 1 0 ]
  if $icn = 1
    alter @vc1[pwl] = [ 0 1 20u 1 21u 0 ]
  end
  if $icn = 2
    alter @vc2[pwl] = [ 0 1 20u 1 21u 0 ]
  end
  if $icn = 3
    alter @vc3[pwl] = [ 0 1 20u 1 21u 0 ]
  end
  if $icn = 4
    alter @vc4[pwl] = [ 0 1 20u 1 21u 0 ]
  end
  setplot new
  if {vdd} gt 1.25
    alter @vdd[pwl] = [ 0 0 10u {vdd} 420u {vdd} 421u 1.2 500u 1.2 501u 1.1 580u 1.1 581u 1.0 660u 1.0 661u 0.9 740u 0.9 741u 0.8 820u 0.8 821u 0.7 900u 0.7 901u 0.6 980u 0.6 ]
    tran 0.1u 980u uic
  else
    alter @vdd[pwl] = [ 0 0 10u {vdd} ]
    tran 0.1u 420u uic
  end
  set trp = "$curplot"
  set tr{$icn} = "$curplot"
  if length(time) gt 10
    meas tran m_avr find v(vref_a) at=420u
    meas tran m_avr0 find v(vref_a) at=370u
    meas tran m_apg find v(pg_a) at=420u
    meas tran m_anb find v(nb_a) at=420u
    meas tran m_apb find v(pb_a) at=420u
    meas tran m_ava find v(a_a) at=420u
    meas tran m_avb find v(b_a) at=420u
    meas tran m_aid avg i(va) from=400u to=420u
    meas tran m_aid0 avg i(va) from=350u to=370u
    meas tran m_svr find v(vref_s) at=420u
    meas tran m_svr0 find v(vref_s) at=370u
    meas tran m_spg find v(pg_s) at=420u
    meas tran m_snb find v(nb_s) at=420u
    meas tran m_spb find v(pb_s) at=420u
    meas tran m_sva find v(a_s) at=420u
    meas tran m_svb find v(b_s) at=420u
    meas tran m_sid avg i(vs) from=400u to=420u
    meas tran m_sid0 avg i(vs) from=350u to=370u
    let rd = v(vdd)
    let ra = v(vref_a)
    let rs = v(vref_s)
    setplot const
    let a{$icn}_vr = {$trp}.m_avr
    let a{$icn}_vr0 = {$trp}.m_avr0
    let a{$icn}_pg = {$trp}.m_apg
    let a{$icn}_nb = {$trp}.m_anb
    let a{$icn}_pb = {$trp}.m_apb
    let a{$icn}_va = {$trp}.m_ava
    let a{$icn}_vb = {$trp}.m_avb
    let a{$icn}_id = {$trp}.m_aid
    let a{$icn}_id0 = {$trp}.m_aid0
    let s{$icn}_vr = {$trp}.m_svr
    let s{$icn}_vr0 = {$trp}.m_svr0
    let s{$icn}_pg = {$trp}.m_spg
    let s{$icn}_nb = {$trp}.m_snb
    let s{$icn}_pb = {$trp}.m_spb
    let s{$icn}_va = {$trp}.m_sva
    let s{$icn}_vb = {$trp}.m_svb
    let s{$icn}_id = {$trp}.m_sid
    let s{$icn}_id0 = {$trp}.m_sid0
    let t{$icn}_ok = 1
  else
    let rd = 0
    let ra = 0
    let rs = 0
    setplot const
    let a{$icn}_vr = 0
    let a{$icn}_vr0 = 0
    let a{$icn}_pg = 0
    let a{$icn}_nb = 0
    let a{$icn}_pb = 0
    let a{$icn}_va = 0
    let a{$icn}_vb = 0
    let a{$icn}_id = 0
    let a{$icn}_id0 = 0
    let s{$icn}_vr = 0
    let s{$icn}_vr0 = 0
    let s{$icn}_pg = 0
    let s{$icn}_nb = 0
    let s{$icn}_pb = 0
    let s{$icn}_va = 0
    let s{$icn}_vb = 0
    let s{$icn}_id = 0
    let s{$icn}_id0 = 0
    let t{$icn}_ok = 0
  end
end
