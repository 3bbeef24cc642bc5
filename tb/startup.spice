lausc start-up
* vdda ramps from zero in 10 us with reset held, so the logic keeps the OTA in unity gain.
.param trel=1 
Vsp sp vss {vdd/2}
Vsn sn vss {vdd/2}
.include harness.spice
.param vdda_start=0 tramp=10u
.tran 10n 30u 0 50n uic

.control
save outp outn vdda
run
meas tran cm find v(outp) at=30u
meas tran cmn find v(outn) at=30u
meas tran vdda_end find v(vdda) at=30u
let cm_error = 1000 * ((cm + cmn) / 2 - vdda_end / 2)
echo "cm_error_mv = $&cm_error"
rusage traniter tranpoints time
.endc
.end
