* ------------------------------------------------------------------------------
* opamp_loop_analyses.sp : loop gains and margins of every opamp_states.sp state
* ------------------------------------------------------------------------------
* Included by opamp_loop.sp and opamp_loop_corner_bias.sp.

.control
set num_threads=1
set states = ( a r b c d f p i )

* supply current of one op-amp, its IBIAS input left out, and each op-amp's
* bias current
save vdd#branch
foreach k $states
  save v.xib{$k}.vsense#branch
end
op
let opamp_supply_ua = -vdd#branch / 8 * 1e6
echo "opamp_supply_ua = $&opamp_supply_ua"
foreach k $states
  let ibias_{$k} = v.xib{$k}.vsense#branch * 1e6
end

* saved vectors
foreach k $states
  save v(op_$k) v(on_$k) v(wp_$k) v(wn_$k) v(sp_$k) v(sn_$k)
  save v(x{$k}.vcs) v(x{$k}.vctrl)
  save i(v.xp{$k}.vtp) i(v.xp{$k}.vtn) i(v.xp{$k}.vtc)
end

* differential voltage and current injection
foreach k $states
  alter v.xp{$k}.vtp acmag = 1
  alter v.xp{$k}.vtn acmag = 1
end
ac dec 40 0.1 1g
foreach k $states
  alter v.xp{$k}.vtp acmag = 0
  alter v.xp{$k}.vtn acmag = 0
  alter i.xp{$k}.itp acmag = 1
  alter i.xp{$k}.itn acmag = 1
end
ac dec 40 0.1 1g

* common-mode voltage and current injection, both phases low
alter vph2 dc = 0
foreach k $states
  alter i.xp{$k}.itp acmag = 0
  alter i.xp{$k}.itn acmag = 0
  alter v.xp{$k}.vtc acmag = 1
end
ac dec 40 0.1 1g
foreach k $states
  alter v.xp{$k}.vtc acmag = 0
  alter i.xp{$k}.itc acmag = 1
end
ac dec 40 0.1 1g

* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
foreach k $states
  let tv = -(ac1.v(op_$k) - ac1.v(on_$k))/(ac1.v(wp_$k) - ac1.v(wn_$k))
  let ti = -2/(ac2.i(v.xp{$k}.vtp) - ac2.i(v.xp{$k}.vtn)) - 1
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let tv = -ac3.v(x{$k}.vcs)/ac3.v(x{$k}.vctrl)
  let ti = -1/ac4.i(v.xp{$k}.vtc) - 1
  let tcm = (tv*ti - 1)/(tv + ti + 2)
  let gain = (ac1.v(op_$k) - ac1.v(on_$k))/(ac1.v(sp_$k) - ac1.v(sn_$k))

  * unity crossing from above, interpolated in log frequency; a loop that
  * starts below unity has none and prints a margin of 0
  let fu = 0
  let pm = 0
  let fcm = 0
  let pmcm = 0
  let mdm = db(tdm)
  let pdm = 180/pi*cph(tdm)
  let mcm = db(tcm)
  let pcm = 180/pi*cph(tcm)
  let f = real(frequency)
  let n = length(f)
  let j = 1
  while j < n
    if fu = 0
      if (mdm[j] < 0) & (mdm[j-1] >= 0)
        let w = mdm[j-1]/(mdm[j-1] - mdm[j])
        let fu = exp(ln(f[j-1]) + w*(ln(f[j]) - ln(f[j-1])))
        let pm = 180 + pdm[j-1] + w*(pdm[j] - pdm[j-1])
      end
    end
    if fcm = 0
      if (mcm[j] < 0) & (mcm[j-1] >= 0)
        let w = mcm[j-1]/(mcm[j-1] - mcm[j])
        let fcm = exp(ln(f[j-1]) + w*(ln(f[j]) - ln(f[j-1])))
        let pmcm = 180 + pcm[j-1] + w*(pcm[j] - pcm[j-1])
      end
    end
    let j = j + 1
  end

  * Margins are folded into [-180, 180). The common-mode loop starts near
  * 180 deg below 10 kHz, because the summing nodes follow the output common
  * mode and the tail current source closes a weak inner loop, so cph can sit
  * a whole turn away at the crossing.
  let pm   = pm - 360*floor((pm + 180)/360)
  let pmcm = pmcm - 360*floor((pmcm + 180)/360)

  let dc_gain_db = db(gain[0])
  let unity_gain_mhz = fu/1e6
  let cm_unity_gain_mhz = fcm/1e6
  let ibias_ua = op1.ibias_{$k}
  echo "state $k"
  echo "ibias_ua = $&ibias_ua"
  echo "dc_gain_db = $&dc_gain_db"
  echo "unity_gain_mhz = $&unity_gain_mhz"
  echo "phase_margin_deg = $&pm"
  echo "cm_unity_gain_mhz = $&cm_unity_gain_mhz"
  echo "cm_phase_margin_deg = $&pmcm"
end
.endc

