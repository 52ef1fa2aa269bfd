* Every ac solves its own operating point from scratch (ngspice has no warm start), and the xhigh_po
* strings admit unphysical DC solutions: e.g. at ff 1.3 V -40 C the default path converged to out = 1.96 V,
* inn = 14 V (gain -236 dB) right after a correct op.  So each ac keeps its operating point (keepopinfo)
* and it is checked: the servo holds out within 50 mV of its level, inn, NB, PB within the rails, supply
* current below 100 uA.  A failed check retries the ac with the op from gmin stepping (noopiter), then
* with the spice3 gmin / source stepping path (gminsteps=20); a point still unphysical after that prints
* no figure (nominal) or counts as a point below 60 dB (ranges): never a figure from an unphysical op.
* (gminsteps=20 for every op, as this bench had it, failed at every op and fell through to source
* stepping, 1.5-2 s per op, and landed in unphysical states: -250 dB points in mid-range.)
option keepopinfo
* open-loop gain and unity-gain frequency at the nominal common mode and output level; the systematic
* offset is the input difference in the same operating point
set ok = 0
foreach try 1 2 3
  if $ok = 0
    if $try = 2
      option noopiter=1
    end
    if $try = 3
      option gminsteps=20
    end
    destroy all
    ac dec 20 1 100meg
    option noopiter=0
    option gminsteps=1
    if length(frequency) gt 0
      setplot previous
      if (abs(v(out) - v(set)) lt 0.05) & (v(inn) gt -0.05) & (v(inn) lt v(vdd) + 0.05) & (v(nb) gt -0.05) & (v(nb) lt v(vdd) + 0.05) & (v(pb) gt -0.05) & (v(pb) lt v(vdd) + 0.05) & (abs(i(vdd)) lt 100u)
        set ok = 1
      end
      setplot next
    end
  end
end
if $ok = 1
  meas ac g0 find vdb(out) at=10
  meas ac f0 when vdb(out)=0 fall=1
  keep gain_db = g0
  keep gbw = f0
  setplot previous
  keep vos_sys = v(inp) - v(inn)
  setplot next
end
* The ranges are the lowest and the highest value of a 25 mV grid where the gain at 10 Hz stays >= 60 dB.
* Each grid is scanned from its low end upwards and from its high end downwards, stopping at the first
* passing value: the same min and max as the whole grid gives, without the ops in between (the whole
* grids, 84 fresh ops per point, took 40-170 s per point and timed out in CI at ss 1.3 V).
* input common-mode range, output held at its level
set cm_lo = 10
set hit = 0
foreach cmk 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100
  if $hit = 0
    alter vcm dc = $cmk
    set ok = 0
    foreach try 1 2 3
      if $ok = 0
        if $try = 2
          option noopiter=1
        end
        if $try = 3
          option gminsteps=20
        end
        destroy all
        ac dec 10 10 100
        option noopiter=0
        option gminsteps=1
        if length(frequency) gt 0
          meas ac gk find vdb(out) at=10
          setplot previous
          if (abs(v(out) - v(set)) lt 0.05) & (v(inn) gt -0.05) & (v(inn) lt v(vdd) + 0.05) & (v(nb) gt -0.05) & (v(nb) lt v(vdd) + 0.05) & (v(pb) gt -0.05) & (v(pb) lt v(vdd) + 0.05) & (abs(i(vdd)) lt 100u)
            set ok = 1
          end
          setplot next
        end
      end
    end
    if $ok = 1
      if gk ge 60
        set cm_lo = $cmk
        set hit = 1
      end
    end
  end
end
set cm_hi = -10
set hit = 0
foreach cmk 1.100 1.075 1.050 1.025 1.000 0.975 0.950 0.925 0.900 0.875 0.850 0.825 0.800 0.775 0.750 0.725 0.700 0.675 0.650 0.625 0.600 0.575 0.550 0.525 0.500 0.475 0.450 0.425 0.400 0.375 0.350 0.325 0.300 0.275 0.250 0.225 0.200
  if $hit = 0
    alter vcm dc = $cmk
    set ok = 0
    foreach try 1 2 3
      if $ok = 0
        if $try = 2
          option noopiter=1
        end
        if $try = 3
          option gminsteps=20
        end
        destroy all
        ac dec 10 10 100
        option noopiter=0
        option gminsteps=1
        if length(frequency) gt 0
          meas ac gk find vdb(out) at=10
          setplot previous
          if (abs(v(out) - v(set)) lt 0.05) & (v(inn) gt -0.05) & (v(inn) lt v(vdd) + 0.05) & (v(nb) gt -0.05) & (v(nb) lt v(vdd) + 0.05) & (v(pb) gt -0.05) & (v(pb) lt v(vdd) + 0.05) & (abs(i(vdd)) lt 100u)
            set ok = 1
          end
          setplot next
        end
      end
    end
    if $ok = 1
      if gk ge 60
        set cm_hi = $cmk
        set hit = 1
      end
    end
  end
end
alter vcm dc = 0.66
* output swing, CM at its nominal level
set out_lo = 10
set hit = 0
foreach vk 0.050 0.075 0.100 0.125 0.150 0.175 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150 1.175 1.200
  if $hit = 0
    alter vset dc = $vk
    set ok = 0
    foreach try 1 2 3
      if $ok = 0
        if $try = 2
          option noopiter=1
        end
        if $try = 3
          option gminsteps=20
        end
        destroy all
        ac dec 10 10 100
        option noopiter=0
        option gminsteps=1
        if length(frequency) gt 0
          meas ac gk find vdb(out) at=10
          setplot previous
          if (abs(v(out) - v(set)) lt 0.05) & (v(inn) gt -0.05) & (v(inn) lt v(vdd) + 0.05) & (v(nb) gt -0.05) & (v(nb) lt v(vdd) + 0.05) & (v(pb) gt -0.05) & (v(pb) lt v(vdd) + 0.05) & (abs(i(vdd)) lt 100u)
            set ok = 1
          end
          setplot next
        end
      end
    end
    if $ok = 1
      if gk ge 60
        set out_lo = $vk
        set hit = 1
      end
    end
  end
end
set out_hi = -10
set hit = 0
foreach vk 1.200 1.175 1.150 1.125 1.100 1.075 1.050 1.025 1.000 0.975 0.950 0.925 0.900 0.875 0.850 0.825 0.800 0.775 0.750 0.725 0.700 0.675 0.650 0.625 0.600 0.575 0.550 0.525 0.500 0.475 0.450 0.425 0.400 0.375 0.350 0.325 0.300 0.275 0.250 0.225 0.200 0.175 0.150 0.125 0.100 0.075 0.050
  if $hit = 0
    alter vset dc = $vk
    set ok = 0
    foreach try 1 2 3
      if $ok = 0
        if $try = 2
          option noopiter=1
        end
        if $try = 3
          option gminsteps=20
        end
        destroy all
        ac dec 10 10 100
        option noopiter=0
        option gminsteps=1
        if length(frequency) gt 0
          meas ac gk find vdb(out) at=10
          setplot previous
          if (abs(v(out) - v(set)) lt 0.05) & (v(inn) gt -0.05) & (v(inn) lt v(vdd) + 0.05) & (v(nb) gt -0.05) & (v(nb) lt v(vdd) + 0.05) & (v(pb) gt -0.05) & (v(pb) lt v(vdd) + 0.05) & (abs(i(vdd)) lt 100u)
            set ok = 1
          end
          setplot next
        end
      end
    end
    if $ok = 1
      if gk ge 60
        set out_hi = $vk
        set hit = 1
      end
    end
  end
end
alter vset dc = 0.69
keep cm_lo = $cm_lo
keep cm_hi = $cm_hi
keep out_lo = $out_lo
keep out_hi = $out_hi
