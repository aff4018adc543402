* catchzero loop: stability of the V-to-I loop and the mirror's active input
.include $ROOT/build/spice/catchzero_loops.spice
.param rangebit=0

* supplies, and the reference through its 1 kOhm output
Vbridge vbridge 0 {vdd}
Vsupply vsupply 0 {vdd}
Vidd vsupply vdd_dac 0
Vref vref_source 0 {vref}
Rvref vref_source vref 1k

* bridge, four 5 kOhm arms and the PGA input load
Rbridge_pt vbridge outp 5k
Rbridge_pb outp 0 5k
Rbridge_nt vbridge outn 5k
Rbridge_nb outn 0 5k
Cpga_p outp 0 5p
Cpga_n outn 0 5p

* code 255 held, range from rangebit
Vcode code_drive 0 {vdd}
Rcode0 code_drive code0 1k
Rcode1 code_drive code1 1k
Rcode2 code_drive code2 1k
Rcode3 code_drive code3 1k
Rcode4 code_drive code4 1k
Rcode5 code_drive code5 1k
Rcode6 code_drive code6 1k
Rcode7 code_drive code7 1k
Vrange range_drive 0 {vdd*rangebit}
Rrange range_drive range 1k

* catchzero.spice with both loops opened onto ports (scripts/probe_loops.py)
xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn
+ gate gate_ota in inbuf catchzero_loops

* probes, OTA output to follower gate and mirror input node to buffer gate
* Each loop is measured by voltage and then current injection (Tian), so the
* probe keeps the DC point and both sides keep their own loading.
Vprobe_vi gate_ota gate dc 0 ac 0
Iprobe_vi 0 gate dc 0 ac 0
Vprobe_mirror in inbuf dc 0 ac 0
Iprobe_mirror 0 inbuf dc 0 ac 0

.control
set num_threads=1
save gate gate_ota in inbuf xdut.vset xdut.vsense vprobe_vi#branch vprobe_mirror#branch

* A margin is read only where the loop is negative feedback at DC: at least
* 40 dB of loop gain, and a DC phase within 20 degrees of 0 in this sign.
set valid = 1

foreach rangebit 0 1
  alterparam rangebit = $rangebit
  reset
  set rangename = coarse
  if $rangebit = 1
    set rangename = fine
  end

  * V-to-I loop
  alter vprobe_vi acmag=1
  ac dec 10 0.01 1g
  set vplot = $curplot
  alter vprobe_vi acmag=0
  alter iprobe_vi acmag=1
  ac dec 10 0.01 1g
  alter iprobe_vi acmag=0
  let tv = -{$vplot}.v(gate_ota)/{$vplot}.v(gate)
  let ti = -i(vprobe_vi)/(i(vprobe_vi)+1)
  let loop_gain = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)
  let dc_loop_db = loop_db[0]
  let dc_loop_deg = loop_deg[0]
  let ota_gain = {$vplot}.v(gate_ota)/({$vplot}.v(xdut.vset)-{$vplot}.v(xdut.vsense))
  let ota_db = db(ota_gain)
  let dc_db = ota_db[0]
  echo "vi_dc_gain_{$rangename}_db = $&dc_loop_db"
  echo "vi_dc_phase_{$rangename}_deg = $&dc_loop_deg"
  if $rangebit = 0
    set gain_coarse = "$&dc_db"
  else
    set gain_fine = "$&dc_db"
  end
  if dc_loop_db < 40 | abs(dc_loop_deg) > 20
    echo "V-to-I loop, $rangename range: not negative feedback at DC, so no margin"
    set valid = 0
  else
    meas ac f_cross when loop_db=0 fall=1
    meas ac phase_cross find loop_deg when loop_db=0 fall=1
    let margin = 180 + phase_cross
    echo "V-to-I loop, $rangename range: crossover $&f_cross Hz, margin $&margin deg"
    if $rangebit = 0
      set pm_coarse = "$&margin"
    else
      set pm_fine = "$&margin"
    end
  end

  * mirror active input
  alter vprobe_mirror acmag=1
  ac dec 10 0.01 1g
  set vplot = $curplot
  alter vprobe_mirror acmag=0
  alter iprobe_mirror acmag=1
  ac dec 10 0.01 1g
  alter iprobe_mirror acmag=0
  let tv = -{$vplot}.v(in)/{$vplot}.v(inbuf)
  let ti = -i(vprobe_mirror)/(i(vprobe_mirror)+1)
  let loop_gain = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)
  let dc_loop_db = loop_db[0]
  let dc_loop_deg = loop_deg[0]
  echo "mirror_dc_gain_{$rangename}_db = $&dc_loop_db"
  echo "mirror_dc_phase_{$rangename}_deg = $&dc_loop_deg"
  if dc_loop_db < 40 | abs(dc_loop_deg) > 20
    echo "mirror loop, $rangename range: not negative feedback at DC, so no margin"
    set valid = 0
  else
    meas ac f_cross when loop_db=0 fall=1
    meas ac phase_cross find loop_deg when loop_db=0 fall=1
    let margin = 180 + phase_cross
    echo "mirror loop, $rangename range: crossover $&f_cross Hz, margin $&margin deg"
    if $rangebit = 0
      set mirror_pm_coarse = "$&margin"
    else
      set mirror_pm_fine = "$&margin"
    end
  end
end

let ota_gain_db = $gain_coarse
if $gain_fine < ota_gain_db
  let ota_gain_db = $gain_fine
end
echo "ota_gain_db = $&ota_gain_db"

if $valid = 1
  let pm_coarse_deg = $pm_coarse
  let pm_fine_deg = $pm_fine
  let pm_deg = pm_coarse_deg
  if pm_fine_deg < pm_deg
    let pm_deg = pm_fine_deg
  end
  let mirror_pm_coarse_deg = $mirror_pm_coarse
  let mirror_pm_fine_deg = $mirror_pm_fine
  let mirror_pm_deg = mirror_pm_coarse_deg
  if mirror_pm_fine_deg < mirror_pm_deg
    let mirror_pm_deg = mirror_pm_fine_deg
  end
  echo "pm_deg = $&pm_deg"
  echo "pm_coarse_deg = $&pm_coarse_deg"
  echo "pm_fine_deg = $&pm_fine_deg"
  echo "mirror_pm_deg = $&mirror_pm_deg"
  echo "mirror_pm_coarse_deg = $&mirror_pm_coarse_deg"
  echo "mirror_pm_fine_deg = $&mirror_pm_fine_deg"
end
.endc
.end
