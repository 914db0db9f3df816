`timescale 1ns / 1ps

module search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [5:0] ofs,
    output logic [5:0] code,
    output logic       pre,
    output logic       cal,
    output logic       done,
    output logic       err
);

  logic       armed;
  logic [1:0] cmp_sync;
  logic [3:0] count;
  logic [5:0] trial;
  logic [5:0] kept;
  logic       hold;
  logic [6:0] difference;

  // start after reset
  // Every other flop holds its reset value until armed is set, so only this
  // flop sees the asynchronous release of rst_n.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) armed <= 1'b0;
    else armed <= 1'b1;

  // comparator synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cmp_sync <= 2'b00;
    else cmp_sync <= {cmp_sync[0], cmp};

  // decision on the trial bit
  assign kept = cmp_sync[1] ? code : code & ~trial;
  assign difference = {1'b0, kept} - {1'b0, ofs};

  // settling, successive approximation, offset, then eight clocks with the
  // final code and pre released while cal still masks tot
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= 4'd0;
      trial <= 6'd0;
      code  <= 6'd0;
      pre   <= 1'b1;
      cal   <= 1'b0;
      done  <= 1'b0;
      err   <= 1'b0;
      hold  <= 1'b0;
    end else if (armed && !cal && !done) begin
      cal <= 1'b1;
    end else if (cal) begin
      count <= count + 4'd1;
      if (hold) begin
        if (count == 4'd7) begin
          hold <= 1'b0;
          cal  <= 1'b0;
          done <= 1'b1;
        end
      end else if (count == 4'd15) begin
        if (trial == 6'd0) begin
          trial <= 6'b100000;
          code  <= 6'b100000;
        end else if (trial[0]) begin
          trial <= 6'd0;
          code  <= difference[6] ? 6'd0 : difference[5:0];
          err   <= difference[6] || kept == 6'd63;
          pre   <= 1'b0;
          hold  <= 1'b1;
          count <= 4'd0;
        end else begin
          trial <= trial >> 1;
          code  <= kept | (trial >> 1);
        end
      end
    end

endmodule
