`timescale 1ns / 1ps

// camdcc_seq through reset from unknown inputs, twice
module seq_reset;

  localparam time Period = 100ns;
  localparam time Sample = 5ns;

  logic clk, rst_n, pd;
  logic en, clamp, ready;
  logic [2:0] outputs;
  logic running = 1'b0;
  logic judging = 1'b0;
  int unknowns = 0;
  int samples = 0;

  camdcc_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd),
      .en(en),
      .clamp(clamp),
      .ready(ready)
  );

  // Icarus 13 takes $isunknown of a concatenation as 1, so the outputs are gathered in a vector first
  assign outputs = {en, clamp, ready};

  always begin
    wait (running);
    #(Period / 2) clk = ~clk;
  end

  // sampled, and on every change of an output
  always #(Sample) begin
    if (judging) begin
      samples++;
      if ($isunknown(outputs)) unknowns++;
    end
  end

  always @(outputs) begin
    if (judging && $isunknown(outputs)) begin
      unknowns++;
      $display("seq_reset: unknown output at %0.1f ns: en %b clamp %b ready %b", $realtime, en, clamp, ready);
    end
  end

  task automatic unknown_inputs();
    judging = 1'b0;
    running = 1'b0;
    clk = 1'bx;
    rst_n = 1'bx;
    pd = 1'bx;
  endtask

  // reset lands while the clock and pd are still unknown, and outputs are judged 1 ns later
  task automatic reset_from_unknown(input logic pd_at_release);
    #200ns rst_n = 1'b0;
    #1ns judging = 1'b1;
    #99ns clk = 1'b0;
    running = 1'b1;
    #400ns pd = pd_at_release;
    #320ns rst_n = 1'b1;
  endtask

  task automatic until_ready();
    fork
      wait (ready === 1'b1);
      begin
        #(40 * Period);
        $fatal(1, "seq_reset: ready did not rise by %0.1f ns", $realtime);
      end
    join_any
    disable fork;
    #(5 * Period);
  endtask

  initial begin
    // power-on: reset released in power-down, pd released later off the clock's grid
    unknown_inputs();
    reset_from_unknown(1'b1);
    #(5 * Period + 37ns) pd = 1'b0;
    until_ready();

    // every input unknown again while running, then reset released with pd low
    unknown_inputs();
    reset_from_unknown(1'b0);
    until_ready();

    if (samples < 800) $fatal(1, "seq_reset: only %0d samples judged", samples);
    $display("seq_reset: %0d samples judged", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
