lausc harmonic distortion
* 3.26 Vpp differential in gives 3 Vpp out, since |H| = 0.9216 at 3.90625 kHz.
* The filter starts from a cleared integrator when cal falls at 83.5 us, and its first input sample is
* taken at 84 us. The tone's phase puts the steady-state output sample before that at zero, so the
* filter starts on its steady state and the linear transient is nil. One 256-cycle period is sampled
* at the end of p2 from 50 cycles later. In the records of the CI run of 694b95b, that window read
* within 0.35 dB of the window from 100 cycles on, at slow_cold and at fast_hot.
.param trel=10.2u amp=0.815 ftone=3.90625k phase=85.426
Vsp sp vss sin({vdd/2} {amp} {ftone} 0 0 {phase})
Vsn sn vss sin({vdd/2} {-amp} {ftone} 0 0 {phase})
.include harness.spice
.tran 10n 390u 0 50n uic

.control
save outp outn ready clk
run

* refuse a run that outlasts the bench clock, since the filter would freeze without an error;
* such a run writes no record and prints no figure, so its measurement fails
meas tran clk_last when v(clk)=0.6 fall=last
let t_end = time[length(time) - 1]
if clk_last < t_end - 1u
  echo "Error: the transient runs past the end of the bench clock"
end

meas tran t_ready when v(ready)=0.6 rise=1
let out = v(outp) - v(outn)
if clk_last >= t_end - 1u
  wrdata thd.txt out
end
rusage traniter tranpoints time
.endc
.end
