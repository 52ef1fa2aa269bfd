option gminsteps=20
* open-loop gain and unity-gain frequency at the nominal common mode and output level
op
keep vos_sys = v(inp) - v(inn)
ac dec 20 1 100meg
meas ac g0 find vdb(out) at=10
meas ac f0 when vdb(out)=0 fall=1
keep gain_db = g0
keep gbw = f0
* input common-mode range: the CM values (25 mV grid) where the gain stays >= 60 dB, output held at its level
set cm_lo = 10
set cm_hi = -10
foreach cmk 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100
  alter vcm dc = $cmk
  ac dec 10 10 100
  meas ac gk find vdb(out) at=10
  if gk >= 60
    if $cmk < $cm_lo
      set cm_lo = $cmk
    end
    if $cmk > $cm_hi
      set cm_hi = $cmk
    end
  end
end
alter vcm dc = 0.65
* output swing: the output levels (25 mV grid) where the gain stays >= 60 dB, CM at its nominal level
set out_lo = 10
set out_hi = -10
foreach vk 0.050 0.075 0.100 0.125 0.150 0.175 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150 1.175 1.200
  alter vset dc = $vk
  ac dec 10 10 100
  meas ac gk find vdb(out) at=10
  if gk >= 60
    if $vk < $out_lo
      set out_lo = $vk
    end
    if $vk > $out_hi
      set out_hi = $vk
    end
  end
end
alter vset dc = 0.60
keep cm_lo = $cm_lo
keep cm_hi = $cm_hi
keep out_lo = $out_lo
keep out_hi = $out_hi
