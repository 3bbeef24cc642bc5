// lausc offset calibration

module lausc_cal (
  input  logic       clk,
  input  logic       comp,
  input  logic       rst_n,
  output logic       ready,
  output logic       clear,
  output logic       clear_n,
  output logic       cal,
  output logic       cal_n,
  output logic       hold,
  output logic       hold_n,
  output logic       strobe,
  output logic       strobe_n,
  output logic [7:0] code,
  output logic [7:0] code_n
);

  // Steps count cycles after the synchroniser lets go, so step 72 starts at
  // the 74th rising clk edge after rst_n rises.
  localparam logic [6:0] SearchStart = 7'd6;
  localparam logic [6:0] ClearStart  = SearchStart + 7'd64;
  localparam logic [6:0] RunStart    = ClearStart + 7'd2;

  // Phases within a bit
  localparam logic [2:0] PhaseOpen   = 3'd2;
  localparam logic [2:0] PhaseStrobe = 3'd6;
  localparam logic [2:0] PhaseDecide = 3'd7;

  // Every flop resets to zero, so a simulator that starts its flops at zero
  // (Verilator in d_cosim) starts in reset without an edge on rst_n. The
  // search therefore runs on the signed trim, and cal and clear are kept
  // inverted (cal_q is high when cal is low).
  logic [1:0] sync;
  logic       rst_sync_n;
  logic [6:0] step, step_next;
  logic [2:0] phase;
  logic [2:0] trial, trial_next;
  logic [7:0] trim, trim_next;
  logic       cal_q, clear_q, comp_q;
  logic       cal_q_next, clear_q_next, hold_next, strobe_next, ready_next;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign rst_sync_n = sync[1];

  // Count steps up to the run state
  assign step_next = (step == RunStart) ? step : step + 7'd1;
  assign phase     = step_next[2:0] - SearchStart[2:0];

  // Decide the bit under trial and set the next one
  always_comb begin
    trim_next  = trim;
    trial_next = trial;
    if (step_next > SearchStart && step_next <= ClearStart && phase == 3'd0) begin
      if (comp_q) trim_next[3'd7 - trial] = ~trim_next[3'd7 - trial];
      if (step_next != ClearStart) begin
        trial_next = trial + 3'd1;
        trim_next[3'd7 - trial_next] = ~trim_next[3'd7 - trial_next];
      end
    end
  end

  // Decode the switch controls
  always_comb begin
    clear_q_next = 1'b0;
    cal_q_next   = 1'b0;
    hold_next    = 1'b0;
    strobe_next  = 1'b0;
    ready_next   = 1'b0;
    if (step_next >= RunStart) begin
      clear_q_next = 1'b1;
      cal_q_next   = 1'b1;
      ready_next   = 1'b1;
    end else if (step_next >= SearchStart && step_next < ClearStart) begin
      clear_q_next = phase >= PhaseOpen;
      hold_next    = phase >= PhaseOpen && phase < PhaseDecide;
      strobe_next  = phase == PhaseStrobe;
    end
  end

  // Register the state and every output
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      step    <= '0;
      trial   <= '0;
      trim    <= '0;
      clear_q <= 1'b0;
      cal_q   <= 1'b0;
      hold    <= 1'b0;
      strobe  <= 1'b0;
      ready   <= 1'b0;
      comp_q  <= 1'b0;
    end else begin
      step    <= step_next;
      trial   <= trial_next;
      trim    <= trim_next;
      clear_q <= clear_q_next;
      cal_q   <= cal_q_next;
      hold    <= hold_next;
      strobe  <= strobe_next;
      ready   <= ready_next;
      // The comparator holds its decision only while strobe is high, so
      // take it at the edge that ends the strobe cycle. strobe falls a few
      // ns after this edge, through the bridge and the level shifter.
      if (strobe) comp_q <= comp;
    end
  end

  // Offset binary for the DAC
  assign code  = trim ^ 8'h80;
  assign cal   = ~cal_q;
  assign clear = ~clear_q;

  // Drive both polarities, so the level shifters need no core inverter
  assign code_n   = ~code;
  assign cal_n    = cal_q;
  assign clear_n  = clear_q;
  assign hold_n   = ~hold;
  assign strobe_n = ~strobe;

endmodule
