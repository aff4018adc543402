* catchzero mirror_pm: phase margin of the mirror's gate-line loop, opened between in and inbuf
.include $ROOT/build/spice/cz_ota.spice
.include $ROOT/build/spice/cz_steer.spice

* supply, and the reference through its 1 kOhm output
Vsupply vdd 0 {vdd}
Vref vref_source 0 {vref}
Rvref vref_source vref 1k

* sense switch gates from one select, coarse at 0 and fine at 1
Vrange range_select 0 0
Bsense_c sense_c_drive 0 V = {vdd} * (1 - v(range_select))
Bsense_f sense_f_drive 0 V = {vdd} * v(range_select)
Rsense_c sense_c_drive sense_c 1k
Rsense_f sense_f_drive sense_f 1k

* V-to-I converter and its OTA
xvi vdd 0 vref nbias vset vsense gate in sense_c sense_f cz_vi
xota vdd 0 vset vsense gate nbias cz_ota

* mirror with its active input opened at the buffer gate
* The probe keeps the DC point, and the loop is measured by voltage and then
* current injection (Tian), so both sides keep their own loading.
xmirror vdd 0 nbias in inbuf pbias pcas cz_mirror
Vprobe in inbuf dc 0 ac 0
Iprobe 0 inbuf dc 0 ac 0
xarray vdd pbias pcas in
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 cz_array

* code 255, every cell on outp
xsteer vdd outp outn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd cz_steer

* bridge from its own supply, four 5 kOhm arms and the PGA input load
Vbridge vbridge 0 {vdd}
Rbridge_pt vbridge outp 5k
Rbridge_pb outp 0 5k
Rbridge_nt vbridge outn 5k
Rbridge_nb outn 0 5k
Cpga_p outp 0 5p
Cpga_n outn 0 5p

.options klu
.control
set num_threads=1
save in inbuf vprobe#branch

* A margin is read only where the loop is negative feedback at DC: at least
* 40 dB of loop gain, and a DC phase within 20 degrees of 0 in this sign.
set valid = 1

foreach rangebit 0 1
  alter vrange dc = $rangebit
  set rangename = coarse
  if $rangebit = 1
    set rangename = fine
  end

  alter vprobe acmag=1
  ac dec 10 0.1 100meg
  set vplot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 10 0.1 100meg
  alter iprobe acmag=0
  let tv = -{$vplot}.v(in)/{$vplot}.v(inbuf)
  let ti = -i(vprobe)/(i(vprobe)+1)
  let loop_gain = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)
  let dc_loop_db = loop_db[0]
  let dc_loop_deg = loop_deg[0]
  echo "dc_gain_{$rangename}_db = $&dc_loop_db"
  echo "dc_phase_{$rangename}_deg = $&dc_loop_deg"

  * Each measure starts from a value that no loop gives, so one that does not
  * run cannot pass for a margin.
  let f_cross = -1
  let phase_cross = 1000
  if dc_loop_db < 40 | abs(dc_loop_deg) > 20
    echo "mirror loop, $rangename range: not negative feedback at DC, so no margin"
    set valid = 0
  else
    meas ac f_cross when loop_db=0 fall=1
    meas ac phase_cross find loop_deg when loop_db=0 fall=1
    if f_cross < 0 | phase_cross > 360
      echo "mirror loop, $rangename range: no 0 dB crossing, so no margin"
      set valid = 0
    else
      let margin = 180 + phase_cross
      echo "crossover_{$rangename}_hz = $&f_cross"
      if $rangebit = 0
        set pm_coarse = "$&margin"
      else
        set pm_fine = "$&margin"
      end
    end
  end
end

if $valid = 1
  let mirror_pm_coarse_deg = $pm_coarse
  let mirror_pm_fine_deg = $pm_fine
  let mirror_pm_deg = mirror_pm_coarse_deg
  if mirror_pm_fine_deg < mirror_pm_deg
    let mirror_pm_deg = mirror_pm_fine_deg
  end
  echo "mirror_pm_deg = $&mirror_pm_deg"
  echo "mirror_pm_coarse_deg = $&mirror_pm_coarse_deg"
  echo "mirror_pm_fine_deg = $&mirror_pm_fine_deg"
end
.endc
.end
