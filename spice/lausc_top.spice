* lausc top level
.include lausc_filter.spice

.subckt lausc_analog inp inn outp outn clk iref cal cal_n clear clear_n hold hold_n strobe strobe_n
+ code0 code1 code2 code3 code4 code5 code6 code7
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 comp vdda vddd vss

* raise the clock and the switch controls to vdda; the logic gives both polarities
Xlu_clk clk clkh vddd vdda vss lausc_levelup_clk
Xlu_cal cal cal_n calh calhb vdda vss lausc_levelup_bare
Xlu_clear clear clear_n clearh clearhb vdda vss lausc_levelup
Xlu_hold hold hold_n holdh holdhb vdda vss lausc_levelup
Xlu_strobe strobe strobe_n strobeh strobehb vdda vss lausc_levelup_bare

* four-phase clock; cal stops phase 2 alone
Xclkgen clkh calh p1 p1b p1a p1ab p2 p2b p2a p2ab c2 c2b vdda vss lausc_clkgen

* bias, trim DAC, filter and calibration comparator
Xbias iref vbp vbpc vbnc vbn vbp2 vref1 vcm vbdac vdda vss lausc_bias
* The DAC steers on core devices, so its code and cal lines come from the logic at vddd levels.
Xdac foldp foldn code0 code_n0 code1 code_n1 code2 code_n2 code3 code_n3 code4 code_n4
+ code5 code_n5 code6 code_n6 code7 code_n7 cal_n vbdac vbnc vbn vddd vss lausc_dac
Xfilter inp inn outp outn vcm foldp foldn p1 p1b p1a p1ab p2 p2b p2a p2ab c2 c2b
+ clearh clearhb holdh holdhb vbp vbpc vbnc vbn vbp2 vref1 vdda vss lausc_filter
Xlatch outp outn strobeh comp vdda vddd vss lausc_latch

* estimated wire loads of the phase and code lines, 20 fF per 100 um
Cw_p1 p1 vss 100f
Cw_p1b p1b vss 100f
Cw_p1a p1a vss 100f
Cw_p1ab p1ab vss 100f
Cw_p2 p2 vss 100f
Cw_p2b p2b vss 100f
Cw_p2a p2a vss 100f
Cw_p2ab p2ab vss 100f
Cw_calh calh vss 60f
Cw_foldp foldp vss 20f
Cw_foldn foldn vss 20f
.ends lausc_analog

* logic bridges at vddd/2; the d_cosim model lausc_cal_logic comes from the build
.model lausc_cal_in adc_bridge in_low={vdd_core/2} in_high={vdd_core/2}
.model lausc_cal_out dac_bridge out_low=0 out_high={vdd_core} t_rise=1n t_fall=1n

.subckt lausc_top inp inn outp outn clk rst_n iref ready vdda vddd vss

* calibration logic; clk is the pin net that also feeds the clock level shifter
acal_in [clk comp rst_n] [clk_d comp_d rst_n_d] lausc_cal_in
acal [clk_d comp_d rst_n_d] [ready_d clear_d clear_n_d cal_d cal_n_d hold_d hold_n_d strobe_d strobe_n_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ code_n7_d code_n6_d code_n5_d code_n4_d code_n3_d code_n2_d code_n1_d code_n0_d] lausc_cal_logic
acal_out [ready_d clear_d clear_n_d cal_d cal_n_d hold_d hold_n_d strobe_d strobe_n_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ code_n7_d code_n6_d code_n5_d code_n4_d code_n3_d code_n2_d code_n1_d code_n0_d]
+ [ready clear clear_n cal cal_n hold hold_n strobe strobe_n code7 code6 code5 code4 code3 code2 code1 code0
+ code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0] lausc_cal_out

Xanalog inp inn outp outn clk iref cal cal_n clear clear_n hold hold_n strobe strobe_n
+ code0 code1 code2 code3 code4 code5 code6 code7
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 comp vdda vddd vss lausc_analog
.ends lausc_top
