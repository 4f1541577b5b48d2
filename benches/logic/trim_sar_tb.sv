// Self-checking testbench of trim_sar with a behavioural channel and comparator, against the search's reference model.
`timescale 1ns/1ps

module trim_sar_tb;

  // WINDOW TIMING
  localparam real WINDOW       = 32.0;
  localparam real DUMP_END     = 1.0;
  localparam real READY_AT     = 4.1;
  localparam real GATE_AT      = 16.0;
  localparam real READY_END    = 16.1;
  localparam real GATE_LENGTH  = 16.0;
  localparam real PULSE_AT     = 18.0;
  localparam real PULSE_LENGTH = 8.0;
  localparam real SETTLE       = 4.0;   // code needed at the DAC after READY
  localparam real LOOK_AHEAD   = 0.05;  // decisions checked this long before their READY edge
  localparam real FIRST_RESET  = WINDOW + 2.0;
  localparam int  BITS         = 6;
  localparam int  MAX_WINDOWS  = 1 << 16;

  logic       ready = 1'b0;
  logic       dec   = 1'b0;
  logic       rst_n = 1'b1;
  logic       dump  = 1'b0;
  logic       gate  = 1'b0;
  wire  [5:0] trim;
  wire        cal;
  wire        done;

  trim_sar dut (
    .ready (ready),
    .dec   (dec),
    .rst_n (rst_n),
    .dump  (dump),
    .gate  (gate),
    .trim  (trim),
    .cal   (cal),
    .done  (done)
  );

`ifdef GATE_LEVEL
  string sdf_file;
  initial
    if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);
    else $fatal(1, "no +sdf= file for the gate-level run");
`endif

  // CASE UNDER TEST
  string      case_name = "reset";
  real        offset;
  real        offset_after;
  real        step = 1.6e-3;
  real        comparator_offset;
  real        bit_error [BITS];
  real        release_phase;
  integer     pulse_window;
  integer     code [2];
  logic [5:0] decisions [2];
  integer     trials [2][BITS];
  real        residual [2];

  real        dec_delay = 3.3;  // DEC change after the BANK edge

  int         cases;
  int         failures;
  int         unknown_outputs;
  bit         counting;
  real        done_periods_min = 1.0e9;
  real        done_periods_max = 0.0;

  // Icarus reads $isunknown of a concatenation as unknown, so the reduction is used instead.
  function automatic bit unknown(input logic [7:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("failure: %s at %0.3f ns: %s", case_name, $realtime, message);
  endtask

  // CHANNEL
  function automatic real dac_level(input logic [5:0] level_code, input real centering);
    real errors;
    real level;
    errors = 0.0;
    for (int index = 0; index < BITS; index++)
      if (level_code[index]) errors = errors + bit_error[index];
    level = level_code - 31.5 - centering + errors;
    return level * step;
  endfunction

  function automatic real level_now();
    return dac_level(trim, cal ? 0.5 : 0.0);
  endfunction

  int         window;
  logic [5:0] window_code [MAX_WINDOWS];
  bit         window_clean [MAX_WINDOWS];
  bit         window_cal [MAX_WINDOWS];
  logic       window_decision [MAX_WINDOWS];
  bit         gate_known;
  logic       gate_cal;
  real        gate_sum;
  real        gate_time;
  real        gate_level;

  task automatic open_gate();
    window_code[window]  = trim;
    window_clean[window] = 1'b1;
    gate_known = !unknown({trim, cal});
    gate_cal   = cal;
    gate_sum   = 0.0;
    gate_time  = $realtime;
    gate_level = gate_known ? level_now() : 0.0;
  endtask

  // A window whose code or CAL moved while GATE was high holds the time average of the DAC over GATE.
  always @(trim or cal)
    if (gate === 1'b1) begin
      window_clean[window] = 1'b0;
      if (unknown({trim, cal})) gate_known = 1'b0;
      if (gate_known) begin
        gate_sum   = gate_sum + gate_level * ($realtime - gate_time);
        gate_time  = $realtime;
        gate_level = level_now();
      end
    end

  always @(cal)
    if (cal !== 1'b1) window_cal[window] = 1'b0;

  task automatic close_window(input int index);
    real held;
    if (!gate_known) begin
      window_decision[index] = 1'bx;
    end else begin
      if (window_clean[index])
        held = offset + dac_level(window_code[index], gate_cal ? 0.5 : 0.0);
      else
        held = offset + (gate_sum + gate_level * ($realtime - gate_time)) / GATE_LENGTH;
      window_decision[index] = held + comparator_offset > 0.0;
    end
  endtask

  // CLOCKS AND COMPARATOR
  initial begin
    window = 0;
    forever begin
      if (window >= MAX_WINDOWS) $fatal(1, "more than %0d windows", MAX_WINDOWS);
      if (window > 0) begin
        close_window(window - 1);
        dec <= #(dec_delay) window_decision[window - 1];
      end
      gate = 1'b0;
      dump = 1'b1;
      #(DUMP_END)               dump = 1'b0;
                                window_cal[window] = cal === 1'b1;
      #(READY_AT - DUMP_END)    ready = 1'b1;
      #(GATE_AT - READY_AT)     gate = 1'b1;
                                open_gate();
      #(READY_END - GATE_AT)    ready = 1'b0;
      #(WINDOW - READY_END)     window++;
    end
  end

  // CONTINUOUS CHECKS
  int  done_rises;
  int  cal_falls;
  real done_time = 1.0e12;

  always @(posedge done) begin
    done_time = $realtime;
    if (rst_n === 1'b1) done_rises++;
  end

  always @(negedge done)
    done_time = 1.0e12;

  always @(negedge cal)
    if (rst_n === 1'b1) cal_falls++;

  always @(trim)
    if (rst_n === 1'b1 && counting) begin
      if (gate === 1'b1) fail($sformatf("code changed to %0d while GATE was high", trim));
      if (done === 1'b1 && $realtime > done_time + SETTLE) fail($sformatf("code changed to %0d after DONE", trim));
    end

  // OUTPUT DELAY
  real ready_time = -1.0e12;
  real output_delay;

  always @(posedge ready)
    ready_time = $realtime;

  always @(trim or cal or done)
    if (rst_n === 1'b1 && $realtime - ready_time < 2 * SETTLE && $realtime - ready_time > output_delay)
      output_delay = $realtime - ready_time;

  // RESET TEST
  always @(trim or cal or done)
    if (counting) begin
      #0.001;
      if (unknown({trim, cal, done})) unknown_outputs++;
    end

  always @(posedge ready or posedge dump or posedge gate)
    if (counting && unknown({trim, cal, done})) unknown_outputs++;

  // SEQUENCE
  task automatic wait_until(input real moment);
    if (moment < $realtime) $fatal(1, "%s: schedule at %0.3f ns is in the past", case_name, moment);
    #(moment - $realtime);
  endtask

  // One search from the release of RST_N, checked against result `which` of the case, until `stop`.
  task automatic search(input real release_time, input int which, input real stop);
    int  first;
    int  index;
    real edge_time;
    real periods;
    first      = $rtoi($floor(release_time / WINDOW)) + 1;
    done_rises = 0;
    cal_falls  = 0;
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      index     = first + bit_index;
      edge_time = (index + 1) * WINDOW + READY_AT;
      if (edge_time > stop) return;

      wait_until(edge_time - LOOK_AHEAD);
      if (window_decision[index] !== decisions[which][BITS - 1 - bit_index])
        fail($sformatf("channel decided %b for bit %0d, the reference model %b", window_decision[index],
                       BITS - 1 - bit_index, decisions[which][BITS - 1 - bit_index]));
      if (!window_clean[index]) fail($sformatf("bit %0d decided on a window whose code moved", BITS - 1 - bit_index));
      if (!window_cal[index]) fail($sformatf("bit %0d decided on a window without CAL high", BITS - 1 - bit_index));
      if (window_code[index] !== trials[which][bit_index])
        fail($sformatf("code %0d for bit %0d, expected %0d", window_code[index], BITS - 1 - bit_index,
                       trials[which][bit_index]));
      if (done !== 1'b0 || cal !== 1'b1) fail($sformatf("DONE %b and CAL %b before bit %0d", done, cal,
                                                        BITS - 1 - bit_index));

      wait_until(edge_time + SETTLE);
      if (bit_index < BITS - 1) begin
        if (trim !== trials[which][bit_index + 1])
          fail($sformatf("code %0d after bit %0d, expected %0d", trim, BITS - 1 - bit_index,
                         trials[which][bit_index + 1]));
        if (done !== 1'b0 || cal !== 1'b1 || done_rises != 0 || cal_falls != 0)
          fail($sformatf("DONE %b, CAL %b after bit %0d", done, cal, BITS - 1 - bit_index));
      end else begin
        if (trim !== code[which]) fail($sformatf("final code %0d, expected %0d", trim, code[which]));
        else if ($abs(offset + dac_level(trim, 0.0) - residual[which]) > 1.0e-12)
          fail($sformatf("residual %g, the reference model %g", offset + dac_level(trim, 0.0), residual[which]));
        if (done !== 1'b1 || cal !== 1'b0) fail($sformatf("DONE %b and CAL %b after bit 0", done, cal));
        if (done_rises != 1 || cal_falls != 1) begin
          fail($sformatf("DONE rose %0d times and CAL fell %0d times", done_rises, cal_falls));
        end else begin
          if (done_time < edge_time) fail("DONE rose before the last READY edge");
          periods = (done_time - release_time) / WINDOW;
          if (periods > 8.0) fail($sformatf("DONE %0.3f periods after the release", periods));
          if (periods < 6.0) fail($sformatf("DONE only %0.3f periods after the release", periods));
          if (periods < done_periods_min) done_periods_min = periods;
          if (periods > done_periods_max) done_periods_max = periods;
        end
      end
    end
  endtask

  task automatic run_case();
    real start;
    real release_time;
    real pulse_time;
    real end_time;
    start        = ($rtoi($floor($realtime / WINDOW)) + 1) * WINDOW;
    release_time = start + WINDOW + release_phase;
    pulse_time   = pulse_window < 0 ? 1.0e12 : ($rtoi($floor(release_time / WINDOW)) + 1 + pulse_window) * WINDOW + PULSE_AT;

    wait_until(start + 2.0);
    rst_n  = 1'b0;
    wait_until(release_time);
    rst_n = 1'b1;
    search(release_time, 0, pulse_time);

    if (pulse_window >= 0) begin
      wait_until(pulse_time);
      rst_n  = 1'b0;
      offset = offset_after;
      wait_until(pulse_time + PULSE_LENGTH);
      rst_n = 1'b1;
      search(pulse_time + PULSE_LENGTH, 1, 1.0e12);
    end

    end_time = $realtime + 2 * WINDOW;
    wait_until(end_time);
    if (trim !== code[pulse_window < 0 ? 0 : 1] || done !== 1'b1 || cal !== 1'b0)
      fail($sformatf("code %0d, DONE %b, CAL %b two windows after DONE", trim, done, cal));
  endtask

  // CASES
  initial begin
    string path;
    string line;
    int    file;
    int    count;
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases= file");
    void'($value$plusargs("dec_delay=%f", dec_delay));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    // Flops start unknown, and RST_N is first asserted at chip 2 of the second window.
    fork
      begin
        wait_until(FIRST_RESET + 0.001);
        counting = 1'b1;
      end
    join_none

    while ($fgets(line, file)) begin
      count = $sscanf(line,
        "%s %f %f %f %f %f %f %f %f %f %f %f %d %d %b %d %d %d %d %d %d %f %d %b %d %d %d %d %d %d %f",
        case_name, offset, offset_after, step, comparator_offset,
        bit_error[0], bit_error[1], bit_error[2], bit_error[3], bit_error[4], bit_error[5],
        release_phase, pulse_window,
        code[0], decisions[0], trials[0][0], trials[0][1], trials[0][2], trials[0][3], trials[0][4], trials[0][5],
        residual[0],
        code[1], decisions[1], trials[1][0], trials[1][1], trials[1][2], trials[1][3], trials[1][4], trials[1][5],
        residual[1]);
      if (count != 31) $fatal(1, "unparsed case line: %s", line);
      cases++;
      run_case();
    end
    $fclose(file);
    if (cases == 0) $fatal(1, "no cases in %s", path);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("done_periods_min = %0.3f", done_periods_min);
    $display("done_periods_max = %0.3f", done_periods_max);
    $display("output_delay_ns = %0.3f", output_delay);
    $finish;
  end

endmodule
