`timescale 1ns / 1ps

module search_tb;

  localparam realtime Period = 50ns;
  localparam real LsbUa = 0.28;
  localparam int DoneLimit = 123;
  localparam int SettleClocks = 16;
  localparam int BitClocks = 16;
  localparam int HoldClocks = 8;

  // Node A answers a code change only after this delay, two clocks short of
  // the 16 that a bit gets, so a search that decides early reads a stale cmp.
  localparam realtime NodeDelay = 640ns;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [5:0] ofs = 6'd0;
  logic [5:0] code;
  logic       pre, cal, done, err;

  real balance_ua = 0.0;
  int  failures = 0;
  int  checks = 0;
  int  cases = 0;

  search dut (.*);

  always #(Period / 2) clk = ~clk;

  // node A with the half-LSB source of calibration
  always @(code or balance_ua)
    cmp <= #NodeDelay (balance_ua + 0.5 * LsbUa > code * LsbUa);

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("fail: %s", what);
    end
  endtask

  task automatic check_reset_values(input string where);
    check(pre === 1'b1 && cal === 1'b0 && code === 6'd0 && done === 1'b0 && err === 1'b0,
          $sformatf("%s: outputs pre %b cal %b code %0d done %b err %b, not the reset values",
                    where, pre, cal, code, done, err));
  endtask

  // one calibration from reset to the idle state after done
  task automatic calibrate(input real balance_lsb, input int offset, input int expected_balance,
                           input realtime release_phase);
    int expected_code, edge_count, cal_edge, msb_edge, done_edge, last_change, pre_edge;
    bit expected_err, order_ok, spacing_ok, idle_ok;
    logic [5:0] previous_code, final_code;
    logic final_err;
    string label;

    label = $sformatf("balance %.2f LSB ofs %0d", balance_lsb, offset);
    expected_code = expected_balance >= offset ? expected_balance - offset : 0;
    expected_err = expected_balance < offset || expected_balance == 63;

    @(negedge clk);
    rst_n = 1'b0;
    balance_ua = balance_lsb * LsbUa;
    ofs = offset[5:0];
    #1 check_reset_values({label, ", reset asserted"});
    repeat (3) @(posedge clk);
    #1 check_reset_values({label, ", in reset"});

    @(negedge clk);
    #(release_phase) rst_n = 1'b1;

    cal_edge = 0;
    msb_edge = 0;
    done_edge = 0;
    pre_edge = 0;
    last_change = 0;
    order_ok = 1'b1;
    spacing_ok = 1'b1;
    previous_code = code;
    for (edge_count = 1; edge_count <= 128 && done_edge == 0; edge_count++) begin
      @(posedge clk);
      #1;
      if (cal_edge == 0 && cal === 1'b1) cal_edge = edge_count;
      if (done === 1'b1) done_edge = edge_count;
      if (pre_edge == 0 && pre === 1'b0) pre_edge = edge_count;
      if (code !== previous_code && done !== 1'b1) begin
        if (msb_edge == 0) msb_edge = edge_count;
        else if (edge_count - last_change != BitClocks) spacing_ok = 1'b0;
        last_change = edge_count;
      end
      previous_code = code;
      if (pre_edge == 0 && pre !== 1'b1) order_ok = 1'b0;
      if (pre_edge != 0 && pre !== 1'b0) order_ok = 1'b0;
      if (pre_edge != 0 && edge_count > pre_edge && code !== previous_code) order_ok = 1'b0;
      if (cal_edge != 0 && done !== 1'b1 && cal !== 1'b1) order_ok = 1'b0;
      if (done === 1'b1 && (cal !== 1'b0 || pre !== 1'b0)) order_ok = 1'b0;
    end

    check(cal_edge >= 1 && cal_edge <= 2, $sformatf("%s: cal rose at clock %0d", label, cal_edge));
    check(order_ok, $sformatf("%s: pre and cal out of sequence", label));
    check(msb_edge - cal_edge == SettleClocks,
          $sformatf("%s: msb set %0d clocks after cal", label, msb_edge - cal_edge));
    check(spacing_ok && pre_edge - msb_edge == 6 * BitClocks,
          $sformatf("%s: bits not 16 clocks apart, final code %0d clocks after the msb", label,
                    pre_edge - msb_edge));
    check(done_edge - pre_edge == HoldClocks,
          $sformatf("%s: done %0d clocks after pre fell, not %0d", label, done_edge - pre_edge,
                    HoldClocks));
    check(done_edge >= 1 && done_edge <= DoneLimit,
          $sformatf("%s: done at clock %0d", label, done_edge));
    check(code === expected_code[5:0],
          $sformatf("%s: code %0d, expected %0d", label, code, expected_code));
    check(err === expected_err, $sformatf("%s: err %b, expected %b", label, err, expected_err));

    final_code = code;
    final_err = err;
    idle_ok = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #1;
      if (code !== final_code || err !== final_err || done !== 1'b1 || cal !== 1'b0 || pre !== 1'b0)
        idle_ok = 1'b0;
    end
    check(idle_ok, $sformatf("%s: outputs moved after done", label));
    cases++;
  endtask

  // reset in the middle of a search
  task automatic interrupt(input int clocks);
    @(negedge clk);
    rst_n = 1'b0;
    balance_ua = 40.0 * LsbUa;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (clocks) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check_reset_values($sformatf("reset %0d clocks into the search", clocks));
  endtask

  int  offsets[4] = '{25, 0, 40, 63};
  real fractions[3] = '{-0.4, 0.0, 0.4};
  int  n = 0;

  initial begin

    foreach (offsets[i])
      for (int balance = 0; balance <= 63; balance++)
        foreach (fractions[j]) begin
          calibrate(balance + fractions[j], offsets[i], balance, 0.5ns + (n * 7 % 45) * 1ns);
          n++;
        end

    interrupt(10);
    interrupt(60);
    interrupt(113);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
