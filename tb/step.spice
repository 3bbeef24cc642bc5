lausc step response
* The step lands in p2 at 100.2 us, is sampled at the end of the next p1 (101.0 us) and reaches the
* output in the p2 after, so the measurement dates it at 101.0 us.
.param trel=10.2u tstep=100.2u vstep=1
Vsp sp vss pwl(0 {vdd/2} {tstep} {vdd/2} {tstep + 1n} {vdd/2 + vstep/2})
Vsn sn vss pwl(0 {vdd/2} {tstep} {vdd/2} {tstep + 1n} {vdd/2 - vstep/2})
.include harness.spice
.tran 10n 250u 0 50n uic

.control
save outp outn ready
run
meas tran t_ready when v(ready)=0.6 rise=1
let out = v(outp) - v(outn)
wrdata step.txt out
rusage traniter tranpoints time
.endc
.end
