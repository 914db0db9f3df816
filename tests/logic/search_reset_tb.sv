`timescale 1ns / 1ps

module search_reset_tb;

  localparam realtime Period = 50ns;
  localparam real LsbUa = 0.28;
  localparam realtime NodeDelay = 640ns;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [5:0] ofs;
  logic [5:0] code;
  logic       pre, cal, done, err;

  real balance_ua = 37.2 * LsbUa;
  bit  model_on = 1'b0;
  logic [4:0] unknown = 5'b0;
  int  samples = 0;
  int  done_edge = 0;

  search dut (.*);

  // node A, live once the inputs are driven
  always @(code or model_on)
    if (model_on) cmp <= #NodeDelay (balance_ua + 0.5 * LsbUa > code * LsbUa);

  task automatic sample(input string where);
    samples++;
    if ($isunknown(code)) unknown[4] = 1'b1;
    if ($isunknown(pre)) unknown[3] = 1'b1;
    if ($isunknown(cal)) unknown[2] = 1'b1;
    if ($isunknown(done)) unknown[1] = 1'b1;
    if ($isunknown(err)) unknown[0] = 1'b1;
    if ($isunknown({code, pre, cal, done, err}))
      $display("unknown output %s: code %b pre %b cal %b done %b err %b", where, code, pre, cal,
               done, err);
  endtask

  initial begin
    // clean reset, every other input unknown
    #1 rst_n = 1'b0;
    #20 sample("in reset, no clock");

    // clock starts from an unknown level while reset holds
    #9 clk = 1'b0;
    repeat (6) #(Period / 2) clk = ~clk;
    sample("in reset, clock running");

    ofs = 6'd25;
    model_on = 1'b1;
    forever #(Period / 2) clk = ~clk;
  end

  initial begin
    #413 rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= 160; edge_count++) begin
      @(posedge clk);
      #1 sample($sformatf("at clock %0d after reset", edge_count));
      if (done === 1'b1 && done_edge == 0) done_edge = edge_count;
    end

    if (done_edge == 0) begin
      $display("done never rose, so the outputs after done were not seen");
      unknown[1] = 1'b1;
    end
    $display("samples = %0d", samples);
    $display("unknown_after_reset = %0d", $countones(unknown));
    $finish;
  end

endmodule
