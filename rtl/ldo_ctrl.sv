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
  parameter int GRADED_LEAD = 3,
  parameter int WAKE_SHIFT = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        below,
  input  logic        low,
  input  logic        above,
  input  logic        starved,
  input  logic        over,
  output logic [7:0]  coarse,
  output logic [19:0] fine,
  output logic        sink_en,
  output logic        park,
  output logic        run
);

  localparam int FULL_SCALE = 148;
  localparam int WINDOW_CLOCKS = WINDOW_COUNTS * COUNT_DIVIDE;
  localparam int SUM_BITS = $clog2(FULL_SCALE * WINDOW_CLOCKS + WINDOW_CLOCKS);
  localparam int COUNT_BITS = $clog2(FREEZE_COUNT);
  localparam int DIVIDE_BITS = COUNT_DIVIDE > 2 ? $clog2(COUNT_DIVIDE) : 1;
  localparam int STALL_BITS = STALL_CLOCKS > 2 ? $clog2(STALL_CLOCKS) : 1;
  localparam int RUN_BITS = $clog2(RUN_CLOCKS + 1);
  localparam int STEADY_BITS = $clog2(STEADY_CLOCKS + 1);
  localparam int OUTSIDE_BITS = $clog2(GROW_AFTER + 2);
  localparam int PARK_BITS = $clog2(PARK_CLOCKS + 1);
  localparam int HOLDOFF_BITS = $clog2(HOLDOFF_CLOCKS + 1);
  localparam logic [COUNT_BITS-1:0] WINDOW_START = COUNT_BITS'(FREEZE_COUNT - WINDOW_COUNTS);

  // coarse units for a total code: the one nearest to prefer that leaves fine in 0 to 20
  function automatic logic [3:0] place(input logic [7:0] total, input logic [3:0] prefer);
    logic [3:0] lowest;
    logic [3:0] highest;
    highest = total >= 8'd128 ? 4'd8 : 4'(total >> 4);
    lowest = total > 8'd20 ? 4'((total - 8'd5) >> 4) : 4'd0;
    if (prefer < lowest)
      place = lowest;
    else if (prefer > highest)
      place = highest;
    else
      place = prefer;
  endfunction

  function automatic logic [7:0] saturate(input logic signed [9:0] value);
    if (value < 10'sd0)
      saturate = 8'd0;
    else if (value > 10'sd148)
      saturate = 8'd148;
    else
      saturate = 8'(value);
  endfunction

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // state
  logic [3:0]              coarse_count;
  logic [4:0]              fine_count;
  logic [2:0]              step_shift;
  logic                    kick_on;
  logic                    kick_up;
  logic                    frozen;
  logic                    above_once;
  logic                    low_last;
  logic                    side_valid;
  logic                    side_below;
  logic                    grow;
  logic [7:0]              exit_code;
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
  logic                    waking;
  logic                    pending;
  logic                    starved_seen;
  logic                    over_seen;

  // next state
  logic                    in_zone;
  logic                    level_low;
  logic                    crossing;
  logic                    wake;
  logic                    outside_move;
  logic                    excursion_start;
  logic                    returning;
  logic                    freeze;
  logic [7:0]              integral;
  logic [7:0]              applied;
  logic [4:0]              step;
  logic [4:0]              half;
  logic signed [8:0]       travel;
  logic [7:0]              distance;
  logic [7:0]              move;
  logic                    move_up;
  logic [SUM_BITS-1:0]     window_total;
  logic [7:0]              freeze_code;
  logic [7:0]              integral_next;
  logic [7:0]              applied_next;
  logic [3:0]              coarse_next;
  logic [3:0]              applied_coarse;
  logic [4:0]              applied_fine;
  logic [2:0]              step_shift_next;
  logic                    kick_on_next;
  logic                    frozen_next;
  logic                    above_once_next;
  logic                    side_valid_next;
  logic                    side_below_next;
  logic                    grow_next;
  logic [7:0]              exit_code_next;
  logic [OUTSIDE_BITS-1:0] outside_clocks_next;
  logic [STALL_BITS-1:0]   stall_clocks_next;
  logic [RUN_BITS-1:0]     run_clocks_next;
  logic [STEADY_BITS-1:0]  steady_clocks_next;
  logic [DIVIDE_BITS-1:0]  divide_next;
  logic [COUNT_BITS-1:0]   count_next;
  logic [SUM_BITS-1:0]     window_sum_next;
  logic [2:0]              starved_clocks_next;
  logic [2:0]              over_clocks_next;
  logic [2:0]              flag_clocks;
  logic [2:0]              wake_shift;
  logic [PARK_BITS-1:0]    park_clocks_next;
  logic [HOLDOFF_BITS-1:0] holdoff_next;
  logic                    waking_next;
  logic                    waking_now;
  logic                    pending_next;

  always_comb begin
    // outside the zone the zone decisions stand in for the mid one
    in_zone = !below && !above;
    level_low = below || (low && !above);
    crossing = level_low != low_last;
    integral = {coarse_count, 4'b0000} + {3'b000, fine_count};
    applied = saturate(10'(integral) + (kick_on ? (kick_up ? 10'sd1 : -10'sd1) : 10'sd0));
    step = 5'd1 << step_shift;
    half = step >> 1;

    wake = frozen && (below || (above && above_once));

    // the sink's flags, counted while frozen and saturating at seven
    starved_clocks_next = frozen && starved_seen ? starved_clocks + {2'b00, starved_clocks != 3'd7} : 3'd0;
    over_clocks_next = frozen && over_seen ? over_clocks + {2'b00, over_clocks != 3'd7} : 3'd0;

    // a wake starts at one lsb when the sink's flag led the zone decision by GRADED_LEAD clocks
    flag_clocks = below ? starved_clocks_next : over_clocks_next;
    wake_shift = flag_clocks >= 3'(GRADED_LEAD) ? 3'd0 : 3'(WAKE_SHIFT);
    waking_now = waking && !in_zone && !crossing;
    outside_move = wake || (!frozen && !in_zone);
    excursion_start = wake || !side_valid || side_below != below;
    returning = !frozen && in_zone && side_valid;
    travel = 9'(integral) - 9'(exit_code);
    distance = travel < 0 ? 8'(-travel) : 8'(travel);

    window_total = window_sum + SUM_BITS'(applied);
    freeze_code = 8'((window_sum + SUM_BITS'(WINDOW_CLOCKS - 1)) / SUM_BITS'(WINDOW_CLOCKS)) + 8'd1;
    if (freeze_code > 8'd148)
      freeze_code = 8'd148;

    // hold unless a rule below moves the code
    move = 8'd0;
    move_up = 1'b0;
    freeze = 1'b0;
    kick_on_next = 1'b0;
    step_shift_next = step_shift;
    frozen_next = frozen && !wake;
    above_once_next = 1'b0;
    side_valid_next = side_valid && !in_zone && !wake;
    side_below_next = side_below;
    grow_next = grow;
    exit_code_next = exit_code;
    outside_clocks_next = outside_clocks;
    stall_clocks_next = '0;
    run_clocks_next = '0;
    steady_clocks_next = '0;
    divide_next = '0;
    count_next = '0;
    window_sum_next = '0;
    park_clocks_next = '0;
    holdoff_next = '0;
    waking_next = wake || waking_now;
    pending_next = 1'b0;

    if (pending) begin
      freeze = 1'b1;
      frozen_next = 1'b1;
      waking_next = 1'b0;
      side_valid_next = 1'b0;
      holdoff_next = HOLDOFF_BITS'(HOLDOFF_CLOCKS);
      starved_clocks_next = 3'd0;
      over_clocks_next = 3'd0;
    end else if (frozen && !wake) begin
      above_once_next = above;
      waking_next = waking;

      // window: park, hold off, then a one-lsb move on a flag that has held for FLAG_CLOCKS
      if (park_clocks != '0) begin
        park_clocks_next = park_clocks - 1'b1;
        holdoff_next = park_clocks == PARK_BITS'(1) ? HOLDOFF_BITS'(HOLDOFF_CLOCKS) : holdoff;
      end else if (holdoff != '0) begin
        holdoff_next = holdoff - 1'b1;
      end else if (starved_clocks_next >= 3'(FLAG_CLOCKS) || over_clocks_next >= 3'(FLAG_CLOCKS)) begin
        move = 8'd1;
        move_up = starved_clocks_next >= 3'(FLAG_CLOCKS);
        park_clocks_next = PARK_BITS'(PARK_CLOCKS);
      end
    end else if (returning && distance > 8'(step)) begin
      // back in the zone: undo half of the excursion, where the need lies
      move = distance >> 1;
      move_up = travel < 0;
      step_shift_next = step_shift == 3'd0 ? 3'd0 : step_shift - 3'd1;
    end else if (!wake && crossing && step_shift != 3'd0) begin
      move = 8'(half);
      move_up = level_low;
      step_shift_next = step_shift - 3'd1;
    end else if (outside_move) begin
      // an excursion that starts from fine tracking doubles its step after GROW_AFTER clocks
      if (excursion_start) begin
        side_valid_next = 1'b1;
        side_below_next = below;
        exit_code_next = integral;
        grow_next = wake ? wake_shift == 3'd0 : step_shift == 3'd0;
        outside_clocks_next = OUTSIDE_BITS'(1);
        if (wake)
          step_shift_next = wake_shift;
      end else begin
        if (outside_clocks <= OUTSIDE_BITS'(GROW_AFTER))
          outside_clocks_next = outside_clocks + 1'b1;
        if ((grow || waking_now) && step_shift != 3'd4 &&
            outside_clocks >= OUTSIDE_BITS'(waking_now ? WAKE_GROW_AFTER : GROW_AFTER))
          step_shift_next = step_shift + 3'd1;
      end
      move = 8'(5'd1 << step_shift_next);
      move_up = below;
    end else if (step_shift != 3'd0) begin
      if (stall_clocks == STALL_BITS'(STALL_CLOCKS - 1)) begin
        move = 8'(half);
        move_up = low;
        step_shift_next = step_shift - 3'd1;
      end else begin
        stall_clocks_next = stall_clocks + 1'b1;
      end
    end else begin
      run_clocks_next = crossing ? RUN_BITS'(1) : run_clocks + 1'b1;
      if (crossing)
        steady_clocks_next = '0;
      else if (steady_clocks == STEADY_BITS'(STEADY_CLOCKS))
        steady_clocks_next = steady_clocks;
      else
        steady_clocks_next = steady_clocks + 1'b1;

      // no count while the output drifts on one side of 0.6 V
      if (steady_clocks_next != STEADY_BITS'(STEADY_CLOCKS)) begin
        divide_next = divide + 1'b1;
        count_next = count;
        window_sum_next = window_sum;
        if (divide == DIVIDE_BITS'(COUNT_DIVIDE - 1)) begin
          divide_next = '0;
          count_next = count + 1'b1;
        end
        if (count >= WINDOW_START)
          window_sum_next = window_total;
        if (divide == DIVIDE_BITS'(COUNT_DIVIDE - 1) && count == COUNT_BITS'(FREEZE_COUNT - 1))
          pending_next = 1'b1;
      end

      if (pending_next) begin
        count_next = '0;
        divide_next = '0;
        run_clocks_next = '0;
        steady_clocks_next = '0;
        move = 8'd0;
        move_up = kick_up;
        kick_on_next = kick_on;
      end else begin
        // the integral follows only a mid decision that has held for RUN_CLOCKS clocks
        if (run_clocks_next == RUN_BITS'(RUN_CLOCKS)) begin
          move = 8'd1;
          run_clocks_next = '0;
        end
        move_up = low;
        kick_on_next = 1'b1;
      end
    end

    if (freeze)
      integral_next = freeze_code;
    else
      integral_next = saturate(10'(integral) + (move_up ? 10'(move) : -10'(move)));
    coarse_next = place(integral_next, coarse_count);

    // the proportional term rides on the applied code for this clock only
    applied_next = saturate(10'(integral_next) + (kick_on_next ? (move_up ? 10'sd1 : -10'sd1) : 10'sd0));
    applied_coarse = place(applied_next, coarse_next);
    applied_fine = 5'(applied_next - {applied_coarse, 4'b0000});
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      coarse_count <= 4'd0;
      fine_count <= 5'd0;
      step_shift <= 3'd4;
      kick_on <= 1'b0;
      kick_up <= 1'b0;
      frozen <= 1'b0;
      above_once <= 1'b0;
      low_last <= 1'b1;
      side_valid <= 1'b0;
      side_below <= 1'b0;
      grow <= 1'b0;
      exit_code <= 8'd0;
      outside_clocks <= '0;
      stall_clocks <= '0;
      run_clocks <= '0;
      steady_clocks <= '0;
      divide <= '0;
      count <= '0;
      window_sum <= '0;
      starved_clocks <= 3'd0;
      over_clocks <= 3'd0;
      park_clocks <= '0;
      holdoff <= '0;
      waking <= 1'b0;
      pending <= 1'b0;
      starved_seen <= 1'b0;
      over_seen <= 1'b0;
      coarse <= 8'd0;
      fine <= 20'd0;
      run <= 1'b1;
    end else begin
      coarse_count <= coarse_next;
      fine_count <= 5'(integral_next - {coarse_next, 4'b0000});
      step_shift <= step_shift_next;
      kick_on <= kick_on_next;
      kick_up <= move_up;
      frozen <= frozen_next;
      above_once <= above_once_next;
      low_last <= level_low;
      side_valid <= side_valid_next;
      side_below <= side_below_next;
      grow <= grow_next;
      exit_code <= exit_code_next;
      outside_clocks <= outside_clocks_next;
      stall_clocks <= stall_clocks_next;
      run_clocks <= run_clocks_next;
      steady_clocks <= steady_clocks_next;
      divide <= divide_next;
      count <= count_next;
      window_sum <= window_sum_next;
      starved_clocks <= starved_clocks_next;
      over_clocks <= over_clocks_next;
      park_clocks <= park_clocks_next;
      holdoff <= holdoff_next;
      waking <= waking_next;
      pending <= pending_next;
      starved_seen <= starved;
      over_seen <= over;
      coarse <= 8'((9'd1 << applied_coarse) - 9'd1);
      fine <= 20'((21'd1 << applied_fine) - 21'd1);
      run <= !frozen_next || above_once_next || park_clocks_next != '0;
    end

  // the sink is live while frozen, except while a window move parks it
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sink_en <= 1'b0;
      park <= 1'b1;
    end else begin
      sink_en <= frozen_next && park_clocks_next == '0;
      park <= !(frozen_next && park_clocks_next == '0);
    end

endmodule
