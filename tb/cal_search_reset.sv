`timescale 1ns / 1ps

module cal_search_reset;
  logic clk = 1'bx;         // unknown until it starts: reset alone must make outputs known
  logic rst_n = 1'bx;       // unknown at power-up, asserted at 1 ns
  logic cmp = 1'b0, tpulse = 1'b0, force_en = 1'b0;
  logic [4:0] force_code = 5'd0;
  logic [4:0] trim;
  logic inj, az, prst, done;

  cal_search dut (
      .clk, .rst_n, .cmp, .tpulse, .force_en, .force_code,
      .trim, .inj, .az, .prst, .done
  );

  // the routed netlist's cell delays must fit in this
  localparam real SETTLE_NS = 20.0;

  int unknown = 0, wrong = 0, checks = 0;

  task automatic check(input string where, input logic expect_reset);
    logic [8:0] outs;
    outs = {trim, inj, az, prst, done};
    checks++;
    if ($isunknown(outs)) begin
      unknown += $countbits(outs, 1'bx, 1'bz);
      $display("FAIL %s: trim %b inj %b az %b prst %b done %b", where, trim, inj, az, prst, done);
    end else if (expect_reset && outs !== {5'd0, 1'b0, 1'b0, 1'b1, 1'b0}) begin
      wrong++;
      $display("FAIL %s: not the reset values: trim %b inj %b az %b prst %b done %b",
               where, trim, inj, az, prst, done);
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #(SETTLE_NS) check("reset, clock unknown", 1);
    clk = 1'b0;
    #10 check("reset, clock stopped", 1);
    fork
      forever #500 clk = ~clk;
    join_none
    repeat (5) begin
      @(negedge clk) #(SETTLE_NS) check("reset, clock running", 1);
    end
    // cmp toggling in reset
    cmp = 1'b1;
    #300 check("reset, cmp high", 1);
    cmp = 1'b0;
    #250 rst_n = 1'b1;
    // a whole search and after, every half cycle
    repeat (2 * 160) begin
      @(clk) #(SETTLE_NS) check("search", 0);
      cmp = ($urandom_range(0, 7) == 0);
    end
    // reset in the middle of a search
    rst_n = 1'b0;
    #(SETTLE_NS) check("reset after the search", 1);
    #1000 rst_n = 1'b1;
    repeat (2 * 70) @(clk) #(SETTLE_NS) check("search", 0);
    #123 rst_n = 1'b0;
    #(SETTLE_NS) check("reset in the middle of a search", 1);
    repeat (4) @(clk) #(SETTLE_NS) check("held in reset", 1);
    $display("unknown = %0d", unknown);
    $display("%0d passed, %0d failed", checks - (unknown != 0) - wrong, (unknown != 0) + wrong);
    // with +figures the counts are the verdict; make test runs without, and fails
    if ((unknown != 0 || wrong != 0) && !$test$plusargs("figures"))
      $fatal(1, "cal_search_reset: outputs unknown or wrong");
    $finish;
  end
endmodule
