`timescale 1ns / 1ps

module ldo_ctrl_reset_tb;

  logic        clk;
  logic        rst_n;
  logic        below;
  logic        low;
  logic        above;
  logic        starved;
  logic        over;
  logic [7:0]  coarse;
  logic [19:0] fine;
  logic        sink_en;
  logic        park;
  logic        run;

  // the configuration pins are strapped from power-up
  logic [7:0]  slew = 8'b00100000;
  logic        resume = 1'b0;
  logic [7:0]  resume_code = 8'd75;

  ldo_ctrl dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .below       (below),
    .low         (low),
    .above       (above),
    .starved     (starved),
    .over        (over),
    .slew        (slew),
    .resume      (resume),
    .resume_code (resume_code),
    .coarse      (coarse),
    .fine        (fine),
    .sink_en     (sink_en),
    .park        (park),
    .run         (run)
  );

  // power-up: clock, reset and decisions all start unknown
  initial begin
    clk = 1'bx;
    #10;
    clk = 1'b0;
    forever #10 clk = ~clk;
  end

  logic [30:0] outputs;
  logic [30:0] unknown = '0;
  int          samples = 0;
  bit          released = 1'b0;

  assign outputs = {run, park, sink_en, fine, coarse};

  // sampled in both clock phases from the release on
  always @(clk)
    if (released) begin
      samples++;
      for (int i = 0; i < 31; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown[i] = 1'b1;
    end

  task automatic decide(input logic b, input logic l, input logic a, input int clocks);
    below = b;
    low = l;
    above = a;
    repeat (clocks) @(posedge clk);
    #1;
  endtask

  int count = 0;

  initial begin
    rst_n = 1'bx;
    below = 1'bx;
    low = 1'bx;
    above = 1'bx;
    starved = 1'bx;
    over = 1'bx;
    #7;
    rst_n = 1'b0;
    #100;
    below = 1'b1;
    low = 1'b1;
    above = 1'b0;
    starved = 1'b0;
    over = 1'b0;
    #33;
    rst_n = 1'b1;
    released = 1'b1;

    // climb, settle by crossings and stalls, dwell long enough to freeze, then wake both ways
    decide(1'b1, 1'b1, 1'b0, 4);
    decide(1'b0, 1'b0, 1'b0, 1);
    decide(1'b0, 1'b1, 1'b0, 1);
    decide(1'b0, 1'b0, 1'b0, 6);
    decide(1'b0, 1'b0, 1'b1, 3);
    decide(1'b0, 1'b1, 1'b0, 20);
    repeat (12) begin
      decide(1'b0, 1'b1, 1'b0, 3);
      decide(1'b0, 1'b0, 1'b0, 3);
    end
    decide(1'b0, 1'b0, 1'b1, 1);
    decide(1'b0, 1'b0, 1'b0, 2);
    decide(1'b0, 1'b0, 1'b1, 2);
    decide(1'b1, 1'b1, 1'b0, 2);

    foreach (unknown[i])
      count += int'(unknown[i]);
    if (samples < 100)
      $display("error: only %0d samples after release", samples);
    for (int i = 0; i < 31; i++)
      if (unknown[i])
        $display("unknown output bit %0d", i);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", samples < 100 ? 31 : count);
    $finish;
  end

endmodule
