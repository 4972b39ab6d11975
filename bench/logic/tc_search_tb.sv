// Search logic testbench
`timescale 1ns / 1ps

module tc_search_tb;

  localparam real ClockPeriod = 1000.0;
  localparam real UnitsAtNominal = 22.0;
  localparam int  Cases = 29;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       tc_cmp;
  logic       hold, done, tc_charge, tc_reset;
  logic [3:0] trim;

  int  failures = 0;
  int  unknown_outputs = 0;
  real tau_at_nominal;
  real charge_start;

  tc_search dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // Replica model: time constant in proportion to the bank's units, and a comparator that
  // rounds to the nearest code because its threshold sits half a unit low
  function automatic logic replica_decision(input logic [3:0] code, input real tau_nominal);
    real tau_rounded;
    tau_rounded = tau_nominal * (16.0 + code - 0.5) / UnitsAtNominal;
    return tau_rounded < ClockPeriod;
  endfunction

  function automatic int expected_code(input real tau_nominal);
    int code;
    code = $rtoi(ClockPeriod * UnitsAtNominal / tau_nominal - 16.0 + 0.5);
    if (code < 0) code = 0;
    if (code > 15) code = 15;
    return code;
  endfunction

  // Strobe the replica at the clock edge that ends each charge
  always @(posedge clk) begin
    if (tc_charge) begin
      if ($realtime - charge_start < ClockPeriod - 1.0 || $realtime - charge_start > ClockPeriod + 1.0) begin
        $display("FAIL: charge lasted %0.1f ns", $realtime - charge_start);
        failures++;
      end
      tc_cmp <= #20 replica_decision(trim, tau_at_nominal);
    end
  end

  always @(posedge tc_charge) charge_start = $realtime;

  // Check outputs for unknowns and for overlapping phases at every edge
  always @(negedge clk) begin
    if ((^{hold, done, tc_charge, tc_reset, trim}) === 1'bx) begin
      if (unknown_outputs < 3) $display("FAIL: unknown output at %0.1f ns: %b", $realtime, {hold, done, tc_charge, tc_reset, trim});
      unknown_outputs++;
    end
    if (tc_charge && tc_reset) begin
      $display("FAIL: charge and reset overlap at %0.1f ns", $realtime);
      failures++;
    end
  end

  task automatic search(input real tau_nominal);
    int  want;
    real done_time;
    tau_at_nominal = tau_nominal;
    rst_n  = 1'b0;
    tc_cmp = 1'bx;
    repeat (3) @(posedge clk);
    #100 rst_n = 1'b1;
    tc_cmp = 1'b0;
    // Wait a bounded number of periods for DONE and HOLD
    done_time = -1.0;
    for (int period = 0; period < 20 && hold; period++) begin
      @(posedge clk);
      #1;
      if (done && done_time < 0.0) done_time = $realtime - 1.0;
    end
    if (hold || done_time < 0.0) begin
      $display("FAIL: DONE or HOLD did not move within 20 periods");
      failures++;
      done_time = $realtime;
    end
    want = expected_code(tau_nominal);
    if (trim !== want[3:0]) begin
      $display("FAIL: tau %0.3f of nominal gave code %0d, expected %0d", tau_nominal / ClockPeriod, trim, want);
      failures++;
    end
    if ($realtime - 1.0 - done_time < ClockPeriod - 1.0 || $realtime - 1.0 - done_time > ClockPeriod + 1.0) begin
      $display("FAIL: HOLD fell %0.1f ns after DONE", $realtime - 1.0 - done_time);
      failures++;
    end
    repeat (2) @(posedge clk);
  endtask

  initial begin
    // Assert reset from the unknown power-up state, before any clock edge has passed
    tc_cmp = 1'bx;
    #10 rst_n = 1'b0;
    #1;
    if ((^{hold, done, tc_charge, tc_reset, trim}) === 1'bx) begin
      $display("FAIL: unknown output in reset: %b", {hold, done, tc_charge, tc_reset, trim});
      unknown_outputs++;
    end
    if (!hold || done || tc_charge || !tc_reset) begin
      $display("FAIL: outputs in reset are not hold, reset and idle");
      failures++;
    end

    // Sweep the replica from 0.72 to 1.37 of nominal, off the rounding boundaries
    for (int index = 0; index < Cases; index++) begin
      real tau_nominal;
      tau_nominal = ClockPeriod * (0.72 + 0.0232 * index + 0.0011);
      $display("case %0d: tau %0.4f of nominal", index, tau_nominal / ClockPeriod);
      search(tau_nominal);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
