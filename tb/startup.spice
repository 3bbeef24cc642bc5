lausc start-up
* vdda ramps from zero in 10 us with reset held, so the logic keeps the OTA in unity gain.
.param trel=1 
Vsp sp vss {vdd/2}
Vsn sn vss {vdd/2}
.include harness.spice
.param vdda_start=0 tramp=10u
.tran 10n 30u 0 50n uic

.control
save outp outn vdda clk
+ xdut.xanalog.xdac.tail0 xdut.xanalog.xdac.tail1 xdut.xanalog.xdac.tail2 xdut.xanalog.xdac.tail3
+ xdut.xanalog.xdac.tail4 xdut.xanalog.xdac.tail5 xdut.xanalog.xdac.tail6 xdut.xanalog.xdac.tail7
+ xdut.xanalog.xdac.sinkp xdut.xanalog.xdac.sinkn
run

* refuse a run that outlasts the bench clock, since the filter would freeze without an error;
* such a run writes no record and prints no figure, so its measurement fails
meas tran clk_last when v(clk)=0.6 fall=last
let t_end = time[length(time) - 1]
if clk_last < t_end - 1u
  echo "Error: the transient runs past the end of the bench clock"
end

meas tran cm find v(outp) at=30u
meas tran cmn find v(outn) at=30u
meas tran vdda_end find v(vdda) at=30u
let cm_error = 1000 * ((cm + cmn) / 2 - vdda_end / 2)

* highest node of the DAC's core devices over the ramp, against vss and their low gates
let dac_core_max_v = vecmax(v(xdut.xanalog.xdac.sinkp))
foreach node sinkn tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
  let highest = vecmax(v(xdut.xanalog.xdac.$node))
  let dac_core_max_v = max(dac_core_max_v, highest)
end
if clk_last >= t_end - 1u
  echo "cm_error_mv = $&cm_error"
  echo "dac_core_max_v = $&dac_core_max_v"
end
rusage traniter tranpoints time
.endc
.end
