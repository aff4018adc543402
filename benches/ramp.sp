* catchzero ramp: start-up at code 255 from a 1 us and a 1 ms vdd ramp, both ranges
.include $ROOT/catchzero.spice

* vdd and the bridge supply ramp from 0 at 1 us, over the time set by ramp_time
Vramp ramp_time 0 1u
Bsupply vsupply 0 V = {vdd} * min(max((time - 1u) / v(ramp_time), 0), 1)
Bbridge vbridge 0 V = v(vsupply)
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

* code pins follow the supply, so the code is 255 throughout
Bcode code_drive 0 V = v(vsupply)
Rcode0 code_drive code0 1k
Rcode1 code_drive code1 1k
Rcode2 code_drive code2 1k
Rcode3 code_drive code3 1k
Rcode4 code_drive code4 1k
Rcode5 code_drive code5 1k
Rcode6 code_drive code6 1k
Rcode7 code_drive code7 1k
Vrange range_select 0 0
Brange range_drive 0 V = v(vsupply) * v(range_select)
Rrange range_drive range 1k

xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn catchzero

* Gear integration, because trapezoidal steps of 0.5 us ring on the 12 ns
* bridge pole for well over 100 us after the fast ramp.
.options method=gear


* KLU solver
.options klu
.control
save outp outn
set started = 1
set worst_fast = 0
set worst_slow = 0

* Each run is timed from the end of the ramp, not from vdd at 90%, because
* during the slow ramp the supply's slope alone holds the fine range about
* 20 uV off. A run already settled when the ramp ends reads 0.
foreach ramp_us 1 1000
  set rampname = fast
  if $ramp_us = 1000
    set rampname = slow
  end
  foreach rangebit 0 1
    alter Vrange dc = $rangebit
    set rangename = coarse
    set least = 8
    if $rangebit = 1
      set rangename = fine
      set least = 2
    end
    let ramp = $ramp_us * 1e-6
    alter Vramp dc = $&ramp
    if $ramp_us = 1
      tran 0.2u 150u 0 0.5u
      let t_end = 150u
    else
      tran 1u 1.2m 0 2u
      let t_end = 1.2m
    end
    let t_final = t_end - 10u
    let t_ramp_end = 1u + ramp
    let vdiff = v(outp) - v(outn)
    meas tran v_final avg vdiff from=$&t_final to=$&t_end
    let half_lsb = v_final / 255
    let error = abs(vdiff - v_final)
    meas tran t_last when error=$&half_lsb cross=last from=0 to=$&t_end
    let settle = (t_last - t_ramp_end) * 1e6
    if settle < 0
      let settle = 0
    end
    let final_mv = v_final * 1e3
    echo "settle_{$rampname}_{$rangename}_us = $&settle"
    echo "final_{$rampname}_{$rangename}_mv = $&final_mv"
    if final_mv < $least
      echo "$rangename range did not reach its current after the $rampname ramp: start-up failed"
      set started = 0
    end
    if $ramp_us = 1
      if settle > $worst_fast
        set worst_fast = "$&settle"
      end
    else
      if settle > $worst_slow
        set worst_slow = "$&settle"
      end
    end
  end
end

* a loop that never started has no final value to settle to, so it gets no figure
if $started = 1
  echo "settle_fast_us = $worst_fast"
  echo "settle_slow_us = $worst_slow"
end
.endc
.end
