* The DC op bench's second method for the clocked core (blocks/core/characterize.py _powerup_text): the power-up
* transient from zero of tb_core.ctl once per clock phase, the phase held from the start, and the figures averaged
* over the six phases as tb_core_dc.ctl averages its ops; vdrift and idrift are the largest magnitudes over the phases.
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
option reltol=1e-4
alter @ech1[gain]=0
alter @ech2[gain]=1
alter @ert0[gain]=0
alter @ert1[gain]=1
alter @ert2[gain]=1
tran 0.1u 300u 0.15m uic
meas tran v_early find v(vref) at=0.2m
meas tran i_early avg i(vdd) from=0.15m to=0.2m
meas tran i_late avg i(vdd) from=0.25m to=0.3m
let nlast = length(v(vref)) - 1
let ph_vref = v(vref)[nlast]
let ph_va = v(a)[nlast]
let ph_vb = v(b)[nlast]
let ph_vpg = v(pg)[nlast]
let ph_idd = -i_late
let ph_vdrift = ph_vref - v_early
let ph_idrift = i_early - i_late
set dvt_ph = "$curplot"
alter @ech1[gain]=1
alter @ech2[gain]=0
alter @ert0[gain]=1
alter @ert1[gain]=0
alter @ert2[gain]=1
tran 0.1u 300u 0.15m uic
meas tran v_early find v(vref) at=0.2m
meas tran i_early avg i(vdd) from=0.15m to=0.2m
meas tran i_late avg i(vdd) from=0.25m to=0.3m
let nlast = length(v(vref)) - 1
let ph_vref = v(vref)[nlast]
let ph_va = v(a)[nlast]
let ph_vb = v(b)[nlast]
let ph_vpg = v(pg)[nlast]
let ph_idd = -i_late
let ph_vdrift = ph_vref - v_early
let ph_idrift = i_early - i_late
set dvt_ph = ( $dvt_ph $curplot )
alter @ech1[gain]=0
alter @ech2[gain]=1
alter @ert0[gain]=1
alter @ert1[gain]=1
alter @ert2[gain]=0
tran 0.1u 300u 0.15m uic
meas tran v_early find v(vref) at=0.2m
meas tran i_early avg i(vdd) from=0.15m to=0.2m
meas tran i_late avg i(vdd) from=0.25m to=0.3m
let nlast = length(v(vref)) - 1
let ph_vref = v(vref)[nlast]
let ph_va = v(a)[nlast]
let ph_vb = v(b)[nlast]
let ph_vpg = v(pg)[nlast]
let ph_idd = -i_late
let ph_vdrift = ph_vref - v_early
let ph_idrift = i_early - i_late
set dvt_ph = ( $dvt_ph $curplot )
alter @ech1[gain]=1
alter @ech2[gain]=0
alter @ert0[gain]=0
alter @ert1[gain]=1
alter @ert2[gain]=1
tran 0.1u 300u 0.15m uic
meas tran v_early find v(vref) at=0.2m
meas tran i_early avg i(vdd) from=0.15m to=0.2m
meas tran i_late avg i(vdd) from=0.25m to=0.3m
let nlast = length(v(vref)) - 1
let ph_vref = v(vref)[nlast]
let ph_va = v(a)[nlast]
let ph_vb = v(b)[nlast]
let ph_vpg = v(pg)[nlast]
let ph_idd = -i_late
let ph_vdrift = ph_vref - v_early
let ph_idrift = i_early - i_late
set dvt_ph = ( $dvt_ph $curplot )
alter @ech1[gain]=0
alter @ech2[gain]=1
alter @ert0[gain]=1
alter @ert1[gain]=0
alter @ert2[gain]=1
tran 0.1u 300u 0.15m uic
meas tran v_early find v(vref) at=0.2m
meas tran i_early avg i(vdd) from=0.15m to=0.2m
meas tran i_late avg i(vdd) from=0.25m to=0.3m
let nlast = length(v(vref)) - 1
let ph_vref = v(vref)[nlast]
let ph_va = v(a)[nlast]
let ph_vb = v(b)[nlast]
let ph_vpg = v(pg)[nlast]
let ph_idd = -i_late
let ph_vdrift = ph_vref - v_early
let ph_idrift = i_early - i_late
set dvt_ph = ( $dvt_ph $curplot )
alter @ech1[gain]=1
alter @ech2[gain]=0
alter @ert0[gain]=1
alter @ert1[gain]=1
alter @ert2[gain]=0
tran 0.1u 300u 0.15m uic
meas tran v_early find v(vref) at=0.2m
meas tran i_early avg i(vdd) from=0.15m to=0.2m
meas tran i_late avg i(vdd) from=0.25m to=0.3m
let nlast = length(v(vref)) - 1
let ph_vref = v(vref)[nlast]
let ph_va = v(a)[nlast]
let ph_vb = v(b)[nlast]
let ph_vpg = v(pg)[nlast]
let ph_idd = -i_late
let ph_vdrift = ph_vref - v_early
let ph_idrift = i_early - i_late
set dvt_ph = ( $dvt_ph $curplot )
alter @ech1[gain]=0
alter @ech2[gain]=1
alter @ert0[gain]=0
alter @ert1[gain]=1
alter @ert2[gain]=1
let dvt_sv = 0
let dvt_si = 0
let dvt_sa = 0
let dvt_sb = 0
let dvt_sg = 0
let dvt_dv = 0
let dvt_di = 0
foreach dvt_p $dvt_ph
  let dvt_sv = dvt_sv + {$dvt_p}.ph_vref
  let dvt_si = dvt_si + {$dvt_p}.ph_idd
  let dvt_sa = dvt_sa + {$dvt_p}.ph_va
  let dvt_sb = dvt_sb + {$dvt_p}.ph_vb
  let dvt_sg = dvt_sg + {$dvt_p}.ph_vpg
  let dvt_t = abs({$dvt_p}.ph_vdrift)
  let dvt_dv = (dvt_dv + dvt_t + abs(dvt_dv - dvt_t)) / 2
  let dvt_t = abs({$dvt_p}.ph_idrift)
  let dvt_di = (dvt_di + dvt_t + abs(dvt_di - dvt_t)) / 2
end
keep vref = dvt_sv / 6
keep idd = dvt_si / 6
keep va = dvt_sa / 6
keep vb = dvt_sb / 6
keep vpg = dvt_sg / 6
keep vid = (dvt_sb - dvt_sa) / 6
keep vdrift = dvt_dv
keep idrift = dvt_di
