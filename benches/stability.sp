plucol OTA loop gain in the reset and amplify phases, S1 and the summing node inside the loop

.param phase_reset=1 low_gain=0 v_offset=0

.include benches/include/block_fixture.inc

* phase controls, levels through the clock inverters of plucol_sc
vp1e p1e_source 0 {vdd * phase_reset}
rp1e p1e_source p1e 1k
vp1 p1_source 0 {vdd * phase_reset}
rp1 p1_source p1 1k
vp2 p2_source 0 {vdd * (1 - phase_reset)}
rp2 p2_source p2 1k
vp1l p1l_source 0 {vdd * phase_reset * low_gain}
rp1l p1l_source p1l 1k
vp2l p2l_source 0 {vdd * (1 - phase_reset) * low_gain}
rp2l p2l_source p2l 1k

* loop broken at the OTA output: series voltage and shunt current probes
xota vdd vss vref sum amp vbn vbnc vbp vbpc plucol_ota
vprobe amp out dc 0 ac 1
iprobe 0 out dc 0 ac 0
xsc vdd vss col sum out vref p1e p1 p2 p1l p2l plucol_sc
cadc out 0 2p

* amplify phase only: the summing node floats, so a 1 GOhm path sets its level,
* with v_offset moving the output to vref - v_offset; its pole lies near 300 Hz
rdc sum dc_tap 1g
vdc dc_tap out {v_offset}

.control
* Cf2 open, then at vref in the reset phase and across the OTA after it as in low gain
let run = 0
foreach offset 0 0 0.4 0.8 0 0 0.4 0.8
  if run = 0 or run = 4
    alterparam phase_reset=1
  else
    alterparam phase_reset=0
  end
  if run < 4
    alterparam low_gain=0
    set reset_name = pm_reset_deg
    set amplify_name = pm_amplify_deg
    set gain_label = high
  else
    alterparam low_gain=1
    set reset_name = pm_reset_low_deg
    set amplify_name = pm_amplify_low_deg
    set gain_label = low
  end
  alterparam v_offset=$offset
  reset

  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 40 10k 1g
  let voltage_ratio = -v(amp)/v(out)
  set voltage_plot = $curplot

  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 40 10k 1g
  let current_ratio = -i(vprobe)/(i(vprobe) + 1)

  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossover = -1
  let phase_at = 1
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at find loop_phase at=crossover
  if crossover < 0 or phase_at > 0
    echo "loop gain never crossed 0 dB, no margin measured"
    quit 1
  end
  let pm = 180 + phase_at
  let dc_gain_db = loop_db[0]
  if run = 0 or run = 4
    echo "$reset_name = $&pm"
    echo "reset loop, $gain_label gain, crossover $&crossover Hz, gain at 10 kHz $&dc_gain_db dB"
    * a high-gain row holds Cf2 at vref up to cycle 11, so its reset phase has both loops
    if run = 4
      echo "pm_reset_deg = $&pm"
    end
  else
    echo "$amplify_name = $&pm"
    echo "amplify loop, $gain_label gain, output at vref - $offset V: crossover $&crossover Hz, gain at 10 kHz $&dc_gain_db dB"
  end
  let run = run + 1
end
.endc
.end
