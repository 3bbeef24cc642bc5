lausc calibration logic in d_cosim, smoke test

.param vdd_core=1.2
.include $ROOT/build/cosim/lausc_cal_cosim.inc

* clock, reset and a scripted comparator, each through 1 kOhm
vclk clk_src 0 pulse(0 {vdd_core} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 1k
cclk clk 0 20f
vrst rst_src 0 pwl(0 0 10.3u 0 10.301u {vdd_core})
rrst rst_src rst_n 1k
crst rst_n 0 20f

* The comparator settles 50 ns after each strobe rises and holds until the
* next one, as the latch does, for a null at code 179.
vcomp comp_src 0 pwl(0 0 31.55u 0 31.551u {vdd_core} 39.55u {vdd_core} 39.551u 0
+ 55.55u 0 55.551u {vdd_core} 71.55u {vdd_core} 71.551u 0)
rcomp comp_src comp 1k
ccomp comp 0 20f

* logic
.model lausc_cal_in adc_bridge in_low={vdd_core/2} in_high={vdd_core/2}
.model lausc_cal_out dac_bridge out_low=0 out_high={vdd_core} t_rise=1n t_fall=1n
acal_in [clk comp rst_n] [clk_d comp_d rst_n_d] lausc_cal_in
acal [clk_d comp_d rst_n_d] [ready_d clear_d clear_n_d cal_d cal_n_d hold_d hold_n_d strobe_d strobe_n_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ code_n7_d code_n6_d code_n5_d code_n4_d code_n3_d code_n2_d code_n1_d code_n0_d] lausc_cal_logic
acal_out [ready_d clear_d clear_n_d cal_d cal_n_d hold_d hold_n_d strobe_d strobe_n_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ code_n7_d code_n6_d code_n5_d code_n4_d code_n3_d code_n2_d code_n1_d code_n0_d]
+ [ready clear clear_n cal cal_n hold hold_n strobe strobe_n code7 code6 code5 code4 code3 code2 code1 code0
+ code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0] lausc_cal_out

* level-shifter inputs as the load
cready ready 0 10f
cclear clear 0 10f
ccal cal 0 10f
chold hold 0 10f
cstrobe strobe 0 10f
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

.tran 10n 100u

.control
save rst_n ready code7 code6 code5 code4 code3 code2 code1 code0
run

* count clock cycles from the reset release to ready
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
let cycles = ceil((t_ready - t_release) / 1u)
echo "ready_cycles = $&cycles"

* read the code once the filter runs
let last = length(time) - 1
if v(ready)[last] gt 0.6
  let code = 0
  let weight = 128
  foreach bit code7 code6 code5 code4 code3 code2 code1 code0
    let code = code + weight * (v($bit)[last] gt 0.6)
    let weight = weight / 2
  end
  echo "final_code = $&code"
else
  echo "Error: ready is low at the end of the run"
end
.endc

.end
