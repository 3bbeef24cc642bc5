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
if clk_last >= t_end - 1u
  echo "cm_error_mv = $&cm_error"
end
rusage traniter tranpoints time
.endc
.end
