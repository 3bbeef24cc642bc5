lausc calibration
* The filter powers up with reset held until trel, calibrates, and runs until the two output samples
* that start 250 cycles after release.
* Before trim: in reset the OTA sits in unity gain at code 128 (with the rounding unit, half a step),
* so the output is the OTA offset. The damping doubles an OTA offset on its way to the filter output,
* so twice that output, read in the last two cycles of reset, is the offset before trim at the filter
* input; charge injection is not in it.
.param trel=10.2u tlast=261.6u
Vsp sp vss {vdd/2}
Vsn sn vss {vdd/2}
.include harness.spice
.tran 10n {tlast} 0 50n uic

.control
save outp outn ready rst_n clk vdda#branch vimeas#branch iref
run

* refuse a run that outlasts the bench clock, since the filter would freeze without an error;
* such a run writes no record and prints no figure, so its measurement fails
meas tran clk_last when v(clk)=0.6 fall=last
let t_end = time[length(time) - 1]
if clk_last < t_end - 1u
  echo "Error: the transient runs past the end of the bench clock"
end

* clock cycles from reset release to ready
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
let ready_cycles = ceil((t_ready - t_release) / 1u)
echo "ready_cycles = $&ready_cycles"

* reference current and its pin voltage from the bench mirror
meas tran iref_avg avg i(vimeas) from=90u to=100u
meas tran iref_pin avg v(iref) from=90u to=100u
let iref_ua = 1e6 * iref_avg
let iref_v = iref_pin
echo "iref_ua = $&iref_ua"
echo "iref_v = $&iref_v"

* supply current over ten cycles after ready, with the reference current
meas tran idd_avg avg i(vdda) from=90u to=100u
let idd_ma = 1000 * (iref_avg - idd_avg)
echo "idd_ma = $&idd_ma"

* differential output for the offsets before and after trim
let out = v(outp) - v(outn)
if clk_last >= t_end - 1u
  wrdata offset.txt out
end
rusage traniter tranpoints time
.endc
.end
