module ldo_ctrl #(
  parameter int STALL_CLOCKS = 4,
  parameter int RUN_CLOCKS = 5,
  parameter int STEADY_CLOCKS = 16,
  parameter int GROW_AFTER = 3,
  parameter int COUNT_DIVIDE = 4,
  parameter int FREEZE_COUNT = 16,
  parameter int WINDOW_COUNTS = 8,
  parameter int FLAG_CLOCKS = 2,
  parameter int PARK_CLOCKS = 4,
  parameter int HOLDOFF_CLOCKS = 32,
  parameter int WAKE_GROW_AFTER = 1,
  parameter int GRADED_LEAD = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        below,
  input  logic        low,
  input  logic        above,
  input  logic        starved,
  input  logic        over,
  input  logic [7:0]  slew,
  input  logic        resume,
  input  logic [7:0]  resume_code,
  output logic [7:0]  coarse,
  output logic [19:0] fine,
  output logic        sink_en,
  output logic        park,
  output logic        run
);

  localparam int WINDOW_CLOCKS = WINDOW_COUNTS * COUNT_DIVIDE;
  localparam int SUM_BITS = $clog2(148 * WINDOW_CLOCKS + 2 * WINDOW_CLOCKS);
  localparam int COUNT_BITS = $clog2(FREEZE_COUNT);
  localparam int DIVIDE_BITS = COUNT_DIVIDE > 2 ? $clog2(COUNT_DIVIDE) : 1;
  localparam int STALL_BITS = STALL_CLOCKS > 2 ? $clog2(STALL_CLOCKS) : 1;
  localparam int RUN_BITS = $clog2(RUN_CLOCKS + 1);
  localparam int STEADY_BITS = $clog2(STEADY_CLOCKS + 1);
  localparam int OUTSIDE_BITS = $clog2(GROW_AFTER + 2);
  localparam int PARK_BITS = $clog2(PARK_CLOCKS + 1);
  localparam int HOLDOFF_BITS = $clog2(HOLDOFF_CLOCKS + 1);

  // the sum starts at this bias, so that the freeze code is the sum shifted right
  localparam logic [SUM_BITS-1:0] SUM_BIAS = SUM_BITS'(2 * WINDOW_CLOCKS - 1);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // resume synchroniser, on the raw reset so that it holds RESUME when the reset synchroniser releases
  logic [1:0] resume_sync;
  logic       resume_last;
  logic       resume_now;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      resume_sync <= 2'b00;
    else
      resume_sync <= {resume_sync[0], resume};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      resume_last <= 1'b0;
    else
      resume_last <= resume_sync[1];

  assign resume_now = resume_sync[1] && !resume_last;

  // slew: the highest set bit wins, zero reads as 16
  logic [7:0] slew_pins;
  logic [7:0] slew_pins_top;
  logic [7:0] slew_top;
  logic [7:0] slew_top_next;

  always_comb begin
    slew_pins = 8'b00010000;
    for (int j = 0; j < 8; j++)
      if (slew[j])
        slew_pins = 8'(1 << j);
  end

  // the steps at or above the slew, which do not grow
  always_comb
    for (int j = 0; j < 8; j++)
      slew_pins_top[j] = |(slew_pins & 8'((1 << (j + 1)) - 1));

  // flag synchronisers
  logic starved_seen;
  logic over_seen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      starved_seen <= 1'b0;
      over_seen <= 1'b0;
    end else begin
      starved_seen <= starved;
      over_seen <= over;
    end

  // state
  logic [7:0]              code_coarse;
  logic [19:0]             code_fine;
  logic [4:0]              code_fine_units;
  logic [7:0]              step;
  logic                    capped;
  logic [7:0]              travel;
  logic                    travel_down;
  logic                    frozen;
  logic                    pending;
  logic                    above_once;
  logic                    low_last;
  logic                    side_valid;
  logic                    side_below;
  logic                    grow;
  logic                    waking;
  logic                    last_valid;
  logic                    last_below;
  logic                    halving;
  logic [OUTSIDE_BITS-1:0] outside_clocks;
  logic [STALL_BITS-1:0]   stall_clocks;
  logic [RUN_BITS-1:0]     run_clocks;
  logic [STEADY_BITS-1:0]  steady_clocks;
  logic [DIVIDE_BITS-1:0]  divide;
  logic [COUNT_BITS-1:0]   count;
  logic [SUM_BITS-1:0]     window_sum;
  logic [2:0]              starved_clocks;
  logic [2:0]              over_clocks;
  logic [PARK_BITS-1:0]    park_clocks;
  logic [HOLDOFF_BITS-1:0] holdoff;

  // the slew is taken from the pins on every clock while frozen, so that a wake sees their present value
  assign slew_top_next = frozen ? slew_pins_top : slew_top;

  // candidates, one for each reading of the decisions: below, above, low inside, high inside
  logic [7:0]              code_coarse_next [4];
  logic [19:0]             code_fine_next [4];
  logic [4:0]              code_fine_units_next [4];
  logic [7:0]              coarse_next [4];
  logic [19:0]             fine_next [4];
  logic [7:0]              step_next [4];
  logic                    capped_next [4];
  logic [7:0]              travel_next [4];
  logic                    travel_down_next [4];
  logic                    frozen_next [4];
  logic                    pending_next [4];
  logic                    above_once_next [4];
  logic                    low_last_next [4];
  logic                    side_valid_next [4];
  logic                    side_below_next [4];
  logic                    grow_next [4];
  logic                    waking_next [4];
  logic                    last_valid_next [4];
  logic                    last_below_next [4];
  logic                    halving_next [4];
  logic [OUTSIDE_BITS-1:0] outside_clocks_next [4];
  logic [STALL_BITS-1:0]   stall_clocks_next [4];
  logic [RUN_BITS-1:0]     run_clocks_next [4];
  logic [STEADY_BITS-1:0]  steady_clocks_next [4];
  logic [DIVIDE_BITS-1:0]  divide_next [4];
  logic [COUNT_BITS-1:0]   count_next [4];
  logic [SUM_BITS-1:0]     window_sum_next [4];
  logic [2:0]              starved_clocks_next [4];
  logic [2:0]              over_clocks_next [4];
  logic [PARK_BITS-1:0]    park_clocks_next [4];
  logic [HOLDOFF_BITS-1:0] holdoff_next [4];
  logic                    sink_en_next [4];
  logic                    run_next [4];

  genvar k;

  for (k = 0; k < 4; k++) begin : reading
    ldo_ctrl_rules #(
      .STALL_CLOCKS    (STALL_CLOCKS),
      .RUN_CLOCKS      (RUN_CLOCKS),
      .STEADY_CLOCKS   (STEADY_CLOCKS),
      .GROW_AFTER      (GROW_AFTER),
      .COUNT_DIVIDE    (COUNT_DIVIDE),
      .FREEZE_COUNT    (FREEZE_COUNT),
      .WINDOW_COUNTS   (WINDOW_COUNTS),
      .FLAG_CLOCKS     (FLAG_CLOCKS),
      .PARK_CLOCKS     (PARK_CLOCKS),
      .HOLDOFF_CLOCKS  (HOLDOFF_CLOCKS),
      .WAKE_GROW_AFTER (WAKE_GROW_AFTER),
      .GRADED_LEAD     (GRADED_LEAD)
    ) rules (
      .below                (k == 0),
      .above                (k == 1),
      .low                  (k == 2),
      .starved_seen         (starved_seen),
      .over_seen            (over_seen),
      .resume_now           (resume_now),
      .resume_code          (resume_code),
      .slew_pins            (slew_pins),
      .slew_top_next        (slew_top_next),
      .code_coarse          (code_coarse),
      .code_fine            (code_fine),
      .code_fine_units      (code_fine_units),
      .coarse               (coarse),
      .fine                 (fine),
      .step                 (step),
      .capped               (capped),
      .travel               (travel),
      .travel_down          (travel_down),
      .frozen               (frozen),
      .pending              (pending),
      .above_once           (above_once),
      .low_last             (low_last),
      .side_valid           (side_valid),
      .side_below           (side_below),
      .grow                 (grow),
      .waking               (waking),
      .last_valid           (last_valid),
      .last_below           (last_below),
      .halving              (halving),
      .outside_clocks       (outside_clocks),
      .stall_clocks         (stall_clocks),
      .run_clocks           (run_clocks),
      .steady_clocks        (steady_clocks),
      .divide               (divide),
      .count                (count),
      .window_sum           (window_sum),
      .starved_clocks       (starved_clocks),
      .over_clocks          (over_clocks),
      .park_clocks          (park_clocks),
      .holdoff              (holdoff),
      .code_coarse_next     (code_coarse_next[k]),
      .code_fine_next       (code_fine_next[k]),
      .code_fine_units_next (code_fine_units_next[k]),
      .coarse_next          (coarse_next[k]),
      .fine_next            (fine_next[k]),
      .step_next            (step_next[k]),
      .capped_next          (capped_next[k]),
      .travel_next          (travel_next[k]),
      .travel_down_next     (travel_down_next[k]),
      .frozen_next          (frozen_next[k]),
      .pending_next         (pending_next[k]),
      .above_once_next      (above_once_next[k]),
      .low_last_next        (low_last_next[k]),
      .side_valid_next      (side_valid_next[k]),
      .side_below_next      (side_below_next[k]),
      .grow_next            (grow_next[k]),
      .waking_next          (waking_next[k]),
      .last_valid_next      (last_valid_next[k]),
      .last_below_next      (last_below_next[k]),
      .halving_next         (halving_next[k]),
      .outside_clocks_next  (outside_clocks_next[k]),
      .stall_clocks_next    (stall_clocks_next[k]),
      .run_clocks_next      (run_clocks_next[k]),
      .steady_clocks_next   (steady_clocks_next[k]),
      .divide_next          (divide_next[k]),
      .count_next           (count_next[k]),
      .window_sum_next      (window_sum_next[k]),
      .starved_clocks_next  (starved_clocks_next[k]),
      .over_clocks_next     (over_clocks_next[k]),
      .park_clocks_next     (park_clocks_next[k]),
      .holdoff_next         (holdoff_next[k]),
      .sink_en_next         (sink_en_next[k]),
      .run_next             (run_next[k])
    );
  end

  // pack the candidates, select by the decisions next to the flip-flops
  localparam int LOW_BITS = 8 + 20 + 5 + 8 + 20 + 8 + 4 + STALL_BITS + RUN_BITS + STEADY_BITS + DIVIDE_BITS + COUNT_BITS +
                            SUM_BITS;
  localparam int SIDE_BITS = 8 + 8 + OUTSIDE_BITS + 6 + PARK_BITS + HOLDOFF_BITS + 3;

  logic [LOW_BITS-1:0]  candidate [4];
  logic [SIDE_BITS-1:0] side_candidate [3];
  logic [LOW_BITS-1:0]  chosen;
  logic [SIDE_BITS-1:0] side_chosen;

  for (k = 0; k < 4; k++) begin : pack
    assign candidate[k] = {code_coarse_next[k], code_fine_next[k], code_fine_units_next[k], coarse_next[k],
                           fine_next[k], step_next[k], capped_next[k], pending_next[k], low_last_next[k], waking_next[k],
                           stall_clocks_next[k], run_clocks_next[k], steady_clocks_next[k], divide_next[k],
                           count_next[k], window_sum_next[k]};
  end

  // inside the zone these bits do not depend on low
  for (k = 0; k < 3; k++) begin : pack_side
    assign side_candidate[k] = {travel_next[k], travel_down_next[k], frozen_next[k], above_once_next[k],
                                side_valid_next[k], side_below_next[k], grow_next[k], sink_en_next[k], run_next[k],
                                outside_clocks_next[k], starved_clocks_next[k], over_clocks_next[k],
                                park_clocks_next[k], holdoff_next[k], last_valid_next[k], last_below_next[k],
                                halving_next[k]};
  end

  ldo_ctrl_select pick [LOW_BITS-1:0] (
    .below      (below),
    .low        (low),
    .above      (above),
    .when_below (candidate[0]),
    .when_above (candidate[1]),
    .when_low   (candidate[2]),
    .when_high  (candidate[3]),
    .chosen     (chosen)
  );

  ldo_ctrl_select_side pick_side [SIDE_BITS-1:0] (
    .below       (below),
    .above       (above),
    .when_below  (side_candidate[0]),
    .when_above  (side_candidate[1]),
    .when_inside (side_candidate[2]),
    .chosen      (side_chosen)
  );

  logic [7:0]              code_coarse_d;
  logic [19:0]             code_fine_d;
  logic [4:0]              code_fine_units_d;
  logic [7:0]              coarse_d;
  logic [19:0]             fine_d;
  logic [7:0]              step_d;
  logic                    capped_d;
  logic [7:0]              travel_d;
  logic                    travel_down_d;
  logic                    frozen_d;
  logic                    pending_d;
  logic                    above_once_d;
  logic                    low_last_d;
  logic                    side_valid_d;
  logic                    side_below_d;
  logic                    grow_d;
  logic                    waking_d;
  logic                    last_valid_d;
  logic                    last_below_d;
  logic                    halving_d;
  logic                    sink_en_d;
  logic                    run_d;
  logic [OUTSIDE_BITS-1:0] outside_clocks_d;
  logic [STALL_BITS-1:0]   stall_clocks_d;
  logic [RUN_BITS-1:0]     run_clocks_d;
  logic [STEADY_BITS-1:0]  steady_clocks_d;
  logic [DIVIDE_BITS-1:0]  divide_d;
  logic [COUNT_BITS-1:0]   count_d;
  logic [SUM_BITS-1:0]     window_sum_d;
  logic [2:0]              starved_clocks_d;
  logic [2:0]              over_clocks_d;
  logic [PARK_BITS-1:0]    park_clocks_d;
  logic [HOLDOFF_BITS-1:0] holdoff_d;

  assign {code_coarse_d, code_fine_d, code_fine_units_d, coarse_d, fine_d, step_d, capped_d, pending_d, low_last_d, waking_d,
          stall_clocks_d, run_clocks_d, steady_clocks_d, divide_d, count_d, window_sum_d} = chosen;
  assign {travel_d, travel_down_d, frozen_d, above_once_d, side_valid_d, side_below_d, grow_d, sink_en_d, run_d,
          outside_clocks_d, starved_clocks_d, over_clocks_d, park_clocks_d, holdoff_d, last_valid_d, last_below_d,
          halving_d} = side_chosen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code_coarse <= 8'd0;
      code_fine <= 20'd0;
      code_fine_units <= 5'd0;
      travel <= 8'd0;
      travel_down <= 1'b0;
      frozen <= 1'b0;
      pending <= 1'b0;
      above_once <= 1'b0;
      low_last <= 1'b1;
      side_valid <= 1'b0;
      side_below <= 1'b0;
      grow <= 1'b0;
      waking <= 1'b0;
      last_valid <= 1'b0;
      last_below <= 1'b0;
      halving <= 1'b0;
      outside_clocks <= '0;
      stall_clocks <= '0;
      run_clocks <= '0;
      steady_clocks <= '0;
      divide <= '0;
      count <= '0;
      window_sum <= SUM_BIAS;
      starved_clocks <= 3'd0;
      over_clocks <= 3'd0;
      park_clocks <= '0;
      holdoff <= '0;
      coarse <= 8'd0;
      fine <= 20'd0;
      run <= 1'b1;
    end else begin
      code_coarse <= code_coarse_d;
      code_fine <= code_fine_d;
      code_fine_units <= code_fine_units_d;
      travel <= travel_d;
      travel_down <= travel_down_d;
      frozen <= frozen_d;
      pending <= pending_d;
      above_once <= above_once_d;
      low_last <= low_last_d;
      side_valid <= side_valid_d;
      side_below <= side_below_d;
      grow <= grow_d;
      waking <= waking_d;
      last_valid <= last_valid_d;
      last_below <= last_below_d;
      halving <= halving_d;
      outside_clocks <= outside_clocks_d;
      stall_clocks <= stall_clocks_d;
      run_clocks <= run_clocks_d;
      steady_clocks <= steady_clocks_d;
      divide <= divide_d;
      count <= count_d;
      window_sum <= window_sum_d;
      starved_clocks <= starved_clocks_d;
      over_clocks <= over_clocks_d;
      park_clocks <= park_clocks_d;
      holdoff <= holdoff_d;
      coarse <= coarse_d;
      fine <= fine_d;
      run <= run_d;
    end

  // The reset step and the slew are loaded from the pins while the reset synchroniser runs, and the slew
  // again on every clock while frozen, so that a wake takes the pins' present value. reset_n is released on
  // a clock edge, so it is an ordinary synchronous load enable here.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= 8'b00010000;
      capped <= 1'b1;
      slew_top <= 8'b11110000;
    end else if (!reset_n) begin
      step <= slew_pins;
      capped <= 1'b1;
      slew_top <= slew_pins_top;
    end else begin
      step <= step_d;
      capped <= capped_d;
      slew_top <= slew_top_next;
    end
  /* verilator lint_on SYNCASYNCNET */

  // the sink is live while frozen, except while a window move parks it
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sink_en <= 1'b0;
      park <= 1'b1;
    end else begin
      sink_en <= sink_en_d;
      park <= !sink_en_d;
    end

endmodule


/* verilator lint_off DECLFILENAME */

// one state bit chosen by the decisions, kept whole so that synthesis leaves it next to the flip-flop
(* keep_hierarchy *)
module ldo_ctrl_select (
  input  logic below,
  input  logic low,
  input  logic above,
  input  logic when_below,
  input  logic when_above,
  input  logic when_low,
  input  logic when_high,
  output logic chosen
);

  assign chosen = below ? when_below : (above ? when_above : (low ? when_low : when_high));

endmodule


// the same for a bit that low does not move
(* keep_hierarchy *)
module ldo_ctrl_select_side (
  input  logic below,
  input  logic above,
  input  logic when_below,
  input  logic when_above,
  input  logic when_inside,
  output logic chosen
);

  assign chosen = below ? when_below : (above ? when_above : when_inside);

endmodule


module ldo_ctrl_rules #(
  parameter int STALL_CLOCKS = 4,
  parameter int RUN_CLOCKS = 5,
  parameter int STEADY_CLOCKS = 16,
  parameter int GROW_AFTER = 3,
  parameter int COUNT_DIVIDE = 4,
  parameter int FREEZE_COUNT = 16,
  parameter int WINDOW_COUNTS = 8,
  parameter int FLAG_CLOCKS = 2,
  parameter int PARK_CLOCKS = 4,
  parameter int HOLDOFF_CLOCKS = 32,
  parameter int WAKE_GROW_AFTER = 1,
  parameter int GRADED_LEAD = 3,
  localparam int WINDOW_CLOCKS = WINDOW_COUNTS * COUNT_DIVIDE,
  localparam int SUM_BITS = $clog2(148 * WINDOW_CLOCKS + 2 * WINDOW_CLOCKS),
  localparam int COUNT_BITS = $clog2(FREEZE_COUNT),
  localparam int DIVIDE_BITS = COUNT_DIVIDE > 2 ? $clog2(COUNT_DIVIDE) : 1,
  localparam int STALL_BITS = STALL_CLOCKS > 2 ? $clog2(STALL_CLOCKS) : 1,
  localparam int RUN_BITS = $clog2(RUN_CLOCKS + 1),
  localparam int STEADY_BITS = $clog2(STEADY_CLOCKS + 1),
  localparam int OUTSIDE_BITS = $clog2(GROW_AFTER + 2),
  localparam int PARK_BITS = $clog2(PARK_CLOCKS + 1),
  localparam int HOLDOFF_BITS = $clog2(HOLDOFF_CLOCKS + 1)
) (
  input  logic                    below,
  input  logic                    low,
  input  logic                    above,
  input  logic                    starved_seen,
  input  logic                    over_seen,
  input  logic                    resume_now,
  input  logic [7:0]              resume_code,
  input  logic [7:0]              slew_pins,
  input  logic [7:0]              slew_top_next,
  input  logic [7:0]              code_coarse,
  input  logic [19:0]             code_fine,
  input  logic [4:0]              code_fine_units,
  input  logic [7:0]              coarse,
  input  logic [19:0]             fine,
  input  logic [7:0]              step,
  input  logic                    capped,
  input  logic [7:0]              travel,
  input  logic                    travel_down,
  input  logic                    frozen,
  input  logic                    pending,
  input  logic                    above_once,
  input  logic                    low_last,
  input  logic                    side_valid,
  input  logic                    side_below,
  input  logic                    grow,
  input  logic                    waking,
  input  logic                    last_valid,
  input  logic                    last_below,
  input  logic                    halving,
  input  logic [OUTSIDE_BITS-1:0] outside_clocks,
  input  logic [STALL_BITS-1:0]   stall_clocks,
  input  logic [RUN_BITS-1:0]     run_clocks,
  input  logic [STEADY_BITS-1:0]  steady_clocks,
  input  logic [DIVIDE_BITS-1:0]  divide,
  input  logic [COUNT_BITS-1:0]   count,
  input  logic [SUM_BITS-1:0]     window_sum,
  input  logic [2:0]              starved_clocks,
  input  logic [2:0]              over_clocks,
  input  logic [PARK_BITS-1:0]    park_clocks,
  input  logic [HOLDOFF_BITS-1:0] holdoff,
  output logic [7:0]              code_coarse_next,
  output logic [19:0]             code_fine_next,
  output logic [4:0]              code_fine_units_next,
  output logic [7:0]              coarse_next,
  output logic [19:0]             fine_next,
  output logic [7:0]              step_next,
  output logic                    capped_next,
  output logic [7:0]              travel_next,
  output logic                    travel_down_next,
  output logic                    frozen_next,
  output logic                    pending_next,
  output logic                    above_once_next,
  output logic                    low_last_next,
  output logic                    side_valid_next,
  output logic                    side_below_next,
  output logic                    grow_next,
  output logic                    waking_next,
  output logic                    last_valid_next,
  output logic                    last_below_next,
  output logic                    halving_next,
  output logic [OUTSIDE_BITS-1:0] outside_clocks_next,
  output logic [STALL_BITS-1:0]   stall_clocks_next,
  output logic [RUN_BITS-1:0]     run_clocks_next,
  output logic [STEADY_BITS-1:0]  steady_clocks_next,
  output logic [DIVIDE_BITS-1:0]  divide_next,
  output logic [COUNT_BITS-1:0]   count_next,
  output logic [SUM_BITS-1:0]     window_sum_next,
  output logic [2:0]              starved_clocks_next,
  output logic [2:0]              over_clocks_next,
  output logic [PARK_BITS-1:0]    park_clocks_next,
  output logic [HOLDOFF_BITS-1:0] holdoff_next,
  output logic                    sink_en_next,
  output logic                    run_next
);

  localparam logic [COUNT_BITS-1:0] WINDOW_START = COUNT_BITS'(FREEZE_COUNT - WINDOW_COUNTS);
  localparam logic [SUM_BITS-1:0] SUM_BIAS = SUM_BITS'(2 * WINDOW_CLOCKS - 1);
  localparam int SUM_SHIFT = $clog2(WINDOW_CLOCKS);

  // units switched on in a thermometer code, read at its top unit
  function automatic logic [4:0] units(input logic [19:0] bits);
    units = 5'd0;
    for (int i = 0; i < 20; i++)
      if (bits[i] && (i == 19 || !bits[(i + 1) % 20]))
        units = units | 5'(i + 1);
  endfunction

  // a move by m up to 16 with carry or borrow, saturating at 0 and full scale
  function automatic logic [27:0] moved_by(input logic [7:0] c, input logic [19:0] f, input int m, input logic up);
    if (up) begin
      if (!f[20 - m])
        moved_by = {c, (f << m) | 20'((1 << m) - 1)};
      else if (!c[7])
        moved_by = {c[6:0], 1'b1, f >> (16 - m)};
      else
        moved_by = {c, 20'hfffff};
    end else begin
      if (f[m - 1])
        moved_by = {c, f >> m};
      else if (c[0])
        moved_by = {1'b0, c[7:1], (f << (16 - m)) | 20'((1 << (16 - m)) - 1)};
      else
        moved_by = {c, 20'd0};
    end
  endfunction

  // a move by n coarse units (32, 64 or 128 lsb): fine units of 0 to 4 going up, or 16 to 20 going down,
  // stay above 15 and take one coarse unit fewer
  function automatic logic [27:0] moved_far(input logic [7:0] c, input logic [19:0] f, input int n, input logic up);
    if (up) begin
      if (!f[4] && !c[9 - n])
        moved_far = {8'((c << (n - 1)) | 8'((1 << (n - 1)) - 1)), (f << 16) | 20'hffff};
      else if (f[4] && !c[8 - n])
        moved_far = {8'((c << n) | 8'((1 << n) - 1)), f};
      else
        moved_far = {8'hff, 20'hfffff};
    end else begin
      if (f[15] && c[n - 2])
        moved_far = {c >> (n - 1), f >> 16};
      else if (!f[15] && c[n - 1])
        moved_far = {c >> n, f};
      else
        moved_far = 28'd0;
    end
  endfunction

  // whether a move by the one-hot amount meets 0 or full scale
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic saturates(input logic [7:0] c, input logic [19:0] f, input logic [7:0] amount,
                                     input logic up);
    logic [7:0] meets;
    if (up)
      meets = {f[4] ? c[0] : c[1], f[4] ? c[4] : c[5], f[4] ? c[6] : c[7],
               {5{c[7]}} & {f[4], f[12], f[16], f[18], f[19]}};
    else
      meets = {f[15] ? !c[6] : !c[7], f[15] ? !c[2] : !c[3], f[15] ? !c[0] : !c[1],
               {5{!c[0]}} & ~{f[15], f[7], f[3], f[1], f[0]}};
    saturates = |(amount & meets);
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // a move by a one-hot amount, every size worked out before the amount is known
  function automatic logic [27:0] moved(input logic [7:0] c, input logic [19:0] f, input logic [7:0] amount,
                                        input logic up);
    moved = amount == 8'd0 ? {c, f} : 28'd0;
    for (int j = 0; j < 5; j++)
      if (amount[j])
        moved = moved | moved_by(c, f, 1 << j, up);
    for (int j = 5; j < 8; j++)
      if (amount[j])
        moved = moved | moved_far(c, f, 1 << (j - 4), up);
  endfunction

  // the same moves on the fine units in binary
  function automatic logic [4:0] moved_units_by(input logic full, input logic empty, input logic [19:0] f,
                                                input logic [4:0] units_now, input int m, input logic up);
    if (up) begin
      if (!f[20 - m])
        moved_units_by = units_now + 5'(m);
      else if (!full)
        moved_units_by = units_now + 5'(m - 16);
      else
        moved_units_by = 5'd20;
    end else begin
      if (f[m - 1])
        moved_units_by = units_now - 5'(m);
      else if (!empty)
        moved_units_by = units_now + 5'(16 - m);
      else
        moved_units_by = 5'd0;
    end
  endfunction

  function automatic logic [4:0] moved_units(input logic [7:0] c, input logic [19:0] f, input logic [4:0] units_now,
                                             input logic [7:0] amount, input logic up);
    logic [4:0] far;
    moved_units = amount == 8'd0 ? units_now : 5'd0;
    for (int j = 0; j < 5; j++)
      if (amount[j])
        moved_units = moved_units | moved_units_by(c[7], !c[0], f, units_now, 1 << j, up);
    if (up)
      far = f[4] ? units_now : units_now + 5'd16;
    else
      far = f[15] ? units_now - 5'd16 : units_now;
    if (|amount[7:5])
      moved_units = moved_units | (saturates(c, f, amount, up) ? (up ? 5'd20 : 5'd0) : far);
  endfunction

  // the travel, in sign and size, after a move
  function automatic logic [8:0] travel_after(input logic [7:0] size, input logic down, input logic [7:0] amount,
                                              input logic move_down);
    logic [8:0] difference;
    difference = 9'(size) - 9'(amount);
    if (size == 8'd0 || down == move_down)
      travel_after = {size + amount, move_down};
    else if (!difference[8])
      travel_after = {difference[7:0], down};
    else
      travel_after = {8'(-difference), move_down};
  endfunction

  // the code 16 * c + offset placed with the coarse units nearest to c: fine units in 0 to 15, or 16 to 20
  // where fewer coarse units reach
  function automatic logic [12:0] placed(input logic [7:0] c, input logic signed [8:0] offset);
    logic       fewer;
    logic [7:0] c_plain;
    logic [7:0] c_fewer;
    fewer = !offset[8] && offset[7:4] != 4'd0 && offset[3:0] < 4'd5;
    c_plain = c;
    c_fewer = c;
    for (int k = -8; k <= 8; k++)
      if (offset[8:4] == 5'(k)) begin
        c_plain = k < 0 ? c >> -k : (c << k) | 8'((1 << k) - 1);
        c_fewer = k < 1 ? c >> (1 - k) : (c << (k - 1)) | 8'((1 << (k - 1)) - 1);
      end
    placed = {fewer ? c_fewer : c_plain, fewer, offset[3:0]};
  endfunction

  // the freeze code placed the same way; its coarse part is read straight from the code
  function automatic logic [12:0] frozen_at(input logic [7:0] c, input logic [7:0] code);
    logic [15:0] c_wide;
    logic        fewer;
    c_wide = {8'd0, c};
    fewer = code[7:4] != 4'd0 && !c_wide[code[7:4] - 4'd1] && code[3:0] < 4'd5;
    frozen_at = {fewer ? 8'((9'd1 << (code[7:4] - 4'd1)) - 9'd1) : 8'((9'd1 << code[7:4]) - 9'd1), fewer, code[3:0]};
  endfunction

  // the travel after a move by the one-hot amount, worked out for the whole amount and for the distance to 0
  // or full scale before the saturation picks one
  function automatic logic [8:0] travel_by(input logic [7:0] size, input logic down, input logic [7:0] c,
                                           input logic [19:0] f, input logic [7:0] distance, input logic [7:0] amount,
                                           input logic up);
    logic [8:0] whole;
    logic [8:0] cut;
    whole = travel_after(size, down, amount, !up);
    cut = travel_after(size, down, distance, !up);
    travel_by = saturates(c, f, amount, up) ? cut : whole;
  endfunction

  function automatic logic [19:0] thermometer(input logic [4:0] value);
    thermometer = 20'((21'd1 << value) - 21'd1);
  endfunction

  // one-hot step compares
  function automatic logic beyond_step(input logic [7:0] distance, input logic [7:0] s);
    beyond_step = 1'b0;
    for (int j = 0; j < 8; j++)
      if (s[j] && distance > 8'(1 << j))
        beyond_step = 1'b1;
  endfunction

  logic              in_zone;
  logic              level_low;
  logic              crossing;
  logic              wake;
  logic              waking_now;
  logic              outside_move;
  logic              excursion_start;
  logic              returning;
  logic              reversal;
  logic              halve_now;
  logic [2:0]        starved_counted;
  logic [2:0]        over_counted;
  logic [2:0]        flag_clocks;
  logic [7:0]        wake_step;
  logic [7:0]        half;
  logic [7:0]        grown;
  logic [7:0]        lowered;
  logic              grow_now;
  logic [7:0]        excursion_step;
  logic [7:0]        outside_step;
  logic              window_move;
  logic              window_up;
  logic              stall_done;
  logic [RUN_BITS-1:0] run_counted;
  logic              run_done;
  logic              count_done;
  logic              rule_window;
  logic              rule_return;
  logic              rule_cross;
  logic              rule_outside;
  logic              rule_stall;
  logic              rule_done;
  logic              rule_track;
  logic [3:0]        coarse_count;
  logic [7:0]        applied;
  logic [7:0]        freeze_code;
  logic [7:0]        load_code;
  logic [7:0]        code_now;
  logic [7:0]        distance;
  logic              busy;
  logic signed [8:0] return_offset;
  logic [7:0]        amount;
  logic              rule_main;
  logic [12:0]       code_returned;
  logic [12:0]       code_frozen;
  logic [27:0]       code_main;
  logic [27:0]       code_window;
  logic [27:0]       code_kicked;
  logic [4:0]        units_main;
  logic [4:0]        units_window;
  logic [8:0]        travel_half;
  logic [8:0]        travel_step;
  logic [8:0]        travel_grown;
  logic [8:0]        travel_start;

  always @* begin
    // outside the zone the zone decisions stand in for the mid one
    in_zone = !below && !above;
    level_low = below || (low && !above);
    crossing = level_low != low_last;
    wake = frozen && (below || (above && above_once));
    waking_now = waking && !in_zone && !crossing;
    outside_move = wake || (!frozen && !in_zone);
    excursion_start = wake || !side_valid || side_below != below;
    returning = !frozen && in_zone && side_valid;

    // an excursion opposite the last one bisects the travel between them
    reversal = !wake && last_valid && last_below != below;
    halve_now = (excursion_start ? reversal : halving) && !step[0];

    // the sink's flags, counted while frozen and saturating at seven
    starved_counted = frozen && starved_seen ? starved_clocks + {2'b00, starved_clocks != 3'd7} : 3'd0;
    over_counted = frozen && over_seen ? over_clocks + {2'b00, over_clocks != 3'd7} : 3'd0;
    window_up = starved_counted >= 3'(FLAG_CLOCKS);
    window_move = park_clocks == '0 && holdoff == '0 && (window_up || over_counted >= 3'(FLAG_CLOCKS));

    // a wake starts at one lsb when the sink's flag led the zone decision by GRADED_LEAD clocks
    flag_clocks = below ? starved_counted : over_counted;
    wake_step = flag_clocks >= 3'(GRADED_LEAD) || slew_pins[0] ? 8'b00000001 : slew_pins >> 1;

    // steps
    half = step >> 1;
    grown = capped ? step : step << 1;
    lowered = step[0] ? step : half;
    grow_now = (grow || waking_now) && outside_clocks >= OUTSIDE_BITS'(waking_now ? WAKE_GROW_AFTER : GROW_AFTER);
    excursion_step = wake ? wake_step : (halve_now ? half : step);
    if (excursion_start)
      outside_step = excursion_step;
    else if (halve_now)
      outside_step = half;
    else
      outside_step = grow_now ? grown : step;
    stall_done = stall_clocks == STALL_BITS'(STALL_CLOCKS - 1);
    run_counted = crossing ? RUN_BITS'(1) : run_clocks + 1'b1;
    run_done = run_counted == RUN_BITS'(RUN_CLOCKS);

    // rules, first match wins; a resume and the freeze code's load come before them all
    busy = resume_now || pending;
    rule_window = !busy && frozen && !wake;
    rule_return = !busy && returning && beyond_step(travel, step);
    rule_cross = !busy && !rule_window && !rule_return && !wake && crossing && !step[0];
    rule_outside = !busy && !rule_window && !rule_return && !rule_cross && outside_move;
    rule_stall = !busy && !frozen && in_zone && !rule_return && !rule_cross && !step[0];

    // fine tracking: no count while the output drifts on one side of 0.6 V
    if (crossing)
      steady_clocks_next = '0;
    else if (steady_clocks == STEADY_BITS'(STEADY_CLOCKS))
      steady_clocks_next = steady_clocks;
    else
      steady_clocks_next = steady_clocks + 1'b1;
    count_done = steady_clocks_next != STEADY_BITS'(STEADY_CLOCKS) && divide == DIVIDE_BITS'(COUNT_DIVIDE - 1) &&
                 count == COUNT_BITS'(FREEZE_COUNT - 1);
    rule_done = !busy && !frozen && in_zone && !rule_return && step[0] && count_done;
    rule_track = !busy && !frozen && in_zone && !rule_return && step[0] && !count_done;

    // codes in lsb for the window sum and the loads
    coarse_count = 4'(units({12'd0, coarse}));
    applied = {coarse_count, 4'b0000} + {3'b000, units(fine)};
    freeze_code = window_sum[SUM_SHIFT +: 8] > 8'd148 ? 8'd148 : window_sum[SUM_SHIFT +: 8];
    if (resume_now)
      load_code = resume_code > 8'd148 ? 8'd148 : resume_code;
    else
      load_code = freeze_code;
    code_now = {4'(units({12'd0, code_coarse})), 4'b0000} + {3'b000, code_fine_units};
    return_offset = travel_down ? 9'(code_fine_units) + 9'(travel[7:1]) : 9'(code_fine_units) - 9'(travel[7:1]);

    // one move for each reading of the decisions, toward level_low; the rules select the loads and holds below
    if (!wake && crossing && !step[0])
      amount = half;
    else if (outside_move)
      amount = outside_step;
    else if (!step[0])
      amount = stall_done ? half : 8'd0;
    else
      amount = {7'd0, run_done};
    code_main = moved(code_coarse, code_fine, amount, level_low);
    units_main = moved_units(code_coarse, code_fine, code_fine_units, amount, level_low);
    code_window = moved(code_coarse, code_fine, {7'd0, window_move}, window_up);
    units_window = moved_units(code_coarse, code_fine, code_fine_units, {7'd0, window_move}, window_up);
    code_kicked = moved(code_coarse, code_fine, run_done ? 8'b00000010 : 8'b00000001, low);
    code_returned = placed(code_coarse, return_offset);
    code_frozen = frozen_at(code_coarse, load_code);
    rule_main = rule_cross || rule_outside || rule_stall || rule_track;

    {code_coarse_next, code_fine_next, code_fine_units_next} =
      ({33{busy}} & {code_frozen[12:5], thermometer(code_frozen[4:0]), code_frozen[4:0]}) |
      ({33{rule_window}} & {code_window, units_window}) |
      ({33{rule_return}} & {code_returned[12:5], thermometer(code_returned[4:0]), code_returned[4:0]}) |
      ({33{rule_done}} & {code_coarse, code_fine, code_fine_units}) |
      ({33{rule_main}} & {code_main, units_main});

    // the proportional term rides on the applied code for this clock only
    {coarse_next, fine_next} =
      ({28{busy}} & {code_frozen[12:5], thermometer(code_frozen[4:0])}) |
      ({28{rule_window}} & code_window) |
      ({28{rule_return}} & {code_returned[12:5], thermometer(code_returned[4:0])}) |
      ({28{rule_done}} & {coarse, fine}) |
      ({28{rule_track}} & code_kicked) |
      ({28{rule_main && !rule_track}} & code_main);

    // the travel counts every move of an excursion; it is read only while the excursion lasts
    distance = level_low ? 8'd148 - code_now : code_now;
    travel_half = travel_by(travel, travel_down, code_coarse, code_fine, distance, half, level_low);
    travel_step = travel_by(travel, travel_down, code_coarse, code_fine, distance, step, level_low);
    travel_grown = travel_by(travel, travel_down, code_coarse, code_fine, distance, grown, level_low);
    travel_start = travel_by(8'd0, 1'b0, code_coarse, code_fine, distance, excursion_step, level_low);
    if (in_zone)
      {travel_next, travel_down_next} = {travel, travel_down};
    else if (!wake && crossing && !step[0])
      {travel_next, travel_down_next} = travel_half;
    else if (excursion_start)
      {travel_next, travel_down_next} = travel_start;
    else if (halve_now)
      {travel_next, travel_down_next} = travel_half;
    else if (grow_now)
      {travel_next, travel_down_next} = travel_grown;
    else
      {travel_next, travel_down_next} = travel_step;

    // the rest of the state, by the same rules
    step_next = step;
    frozen_next = frozen && !wake;
    pending_next = 1'b0;
    above_once_next = 1'b0;
    side_valid_next = side_valid && !in_zone && !wake;
    side_below_next = side_below;
    grow_next = grow;
    last_valid_next = last_valid && !wake;
    last_below_next = last_below;
    halving_next = halving;
    outside_clocks_next = outside_clocks;
    stall_clocks_next = '0;
    run_clocks_next = '0;
    divide_next = '0;
    count_next = '0;
    window_sum_next = SUM_BIAS;
    starved_clocks_next = starved_counted;
    over_clocks_next = over_counted;
    park_clocks_next = '0;
    holdoff_next = '0;
    waking_next = wake || waking_now;

    if (busy) begin
      frozen_next = 1'b1;
      side_valid_next = 1'b0;
      last_valid_next = 1'b0;
      waking_next = 1'b0;
      holdoff_next = HOLDOFF_BITS'(HOLDOFF_CLOCKS);
      starved_clocks_next = 3'd0;
      over_clocks_next = 3'd0;
      steady_clocks_next = '0;
    end else if (rule_window) begin
      above_once_next = above;
      waking_next = waking;
      steady_clocks_next = '0;

      // window: park, hold off, then a one-lsb move on a flag that has held for FLAG_CLOCKS
      if (park_clocks != '0) begin
        park_clocks_next = park_clocks - 1'b1;
        holdoff_next = park_clocks == PARK_BITS'(1) ? HOLDOFF_BITS'(HOLDOFF_CLOCKS) : holdoff;
      end else if (holdoff != '0) begin
        holdoff_next = holdoff - 1'b1;
      end else if (window_move) begin
        park_clocks_next = PARK_BITS'(PARK_CLOCKS);
      end
    end else if (rule_return) begin
      step_next = lowered;
      steady_clocks_next = '0;
    end else if (rule_cross) begin
      step_next = half;
      steady_clocks_next = '0;
    end else if (rule_outside) begin
      // an excursion that starts from fine tracking doubles its step after GROW_AFTER clocks
      step_next = outside_step;
      steady_clocks_next = '0;
      if (excursion_start) begin
        side_valid_next = 1'b1;
        side_below_next = below;
        grow_next = wake ? wake_step[0] : excursion_step[0];
        // only the excursions that follow a wake are remembered
        last_valid_next = last_valid || wake;
        last_below_next = below;
        halving_next = halve_now && !half[0];
        outside_clocks_next = OUTSIDE_BITS'(1);
      end else if (halve_now) begin
        // from one lsb the excursion grows again as one from fine tracking
        halving_next = !half[0];
        grow_next = grow || half[0];
        outside_clocks_next = half[0] ? OUTSIDE_BITS'(1) : outside_clocks;
      end else if (outside_clocks <= OUTSIDE_BITS'(GROW_AFTER)) begin
        outside_clocks_next = outside_clocks + 1'b1;
      end
    end else if (rule_stall) begin
      steady_clocks_next = '0;
      if (stall_done)
        step_next = half;
      else
        stall_clocks_next = stall_clocks + 1'b1;
    end else begin
      run_clocks_next = run_done ? '0 : run_counted;
      if (steady_clocks_next != STEADY_BITS'(STEADY_CLOCKS)) begin
        divide_next = divide + 1'b1;
        count_next = count;
        window_sum_next = window_sum;
        if (divide == DIVIDE_BITS'(COUNT_DIVIDE - 1)) begin
          divide_next = '0;
          count_next = count + 1'b1;
        end
        if (count >= WINDOW_START)
          window_sum_next = window_sum + SUM_BITS'(applied);
      end

      // the clock that completes the count moves no code and loads the freeze code on the next
      if (count_done) begin
        pending_next = 1'b1;
        divide_next = '0;
        count_next = '0;
        run_clocks_next = '0;
        steady_clocks_next = '0;
      end
    end

    low_last_next = level_low;
    capped_next = |(step_next & slew_top_next);
    sink_en_next = frozen_next && park_clocks_next == '0;
    run_next = !frozen_next || above_once_next || park_clocks_next != '0;
  end

endmodule
