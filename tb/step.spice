lausc step response
* Ready rises at 83.5 us. The step lands in p2 at 86.2 us, is sampled at the end of the next p1
* (87.0 us) and reaches the output in the p2 after, so the measurement dates it at 87.0 us. The run
* ends 100 output samples after the step, some six time constants.
.param trel=10.2u tstep=86.2u vstep=1
Vsp sp vss pwl(0 {vdd/2} {tstep} {vdd/2} {tstep + 1n} {vdd/2 + vstep/2})
Vsn sn vss pwl(0 {vdd/2} {tstep} {vdd/2} {tstep + 1n} {vdd/2 - vstep/2})
.include harness.spice
.tran 10n 187u 0 50n uic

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
  wrdata step.txt out
end
rusage traniter tranpoints time
.endc
.end
