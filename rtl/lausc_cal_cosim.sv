// lausc_cal for ngspice d_cosim

// The library built by vlnggen reorders separate ports, so d_cosim gets one
// vector each way. Its pins map to the bits most significant first:
//   inputs  [clk comp rst_n]
//   outputs [ready clear clear_n cal cal_n hold hold_n strobe strobe_n
//            code7 ... code0 code_n7 ... code_n0]
module lausc_cal_cosim (
  input  wire [2:0]  in_vector,
  output wire [24:0] out_vector
);

  lausc_cal calibration (
    .clk      (in_vector[2]),
    .comp     (in_vector[1]),
    .rst_n    (in_vector[0]),
    .ready    (out_vector[24]),
    .clear    (out_vector[23]),
    .clear_n  (out_vector[22]),
    .cal      (out_vector[21]),
    .cal_n    (out_vector[20]),
    .hold     (out_vector[19]),
    .hold_n   (out_vector[18]),
    .strobe   (out_vector[17]),
    .strobe_n (out_vector[16]),
    .code     (out_vector[15:8]),
    .code_n   (out_vector[7:0])
  );

endmodule
