`timescale 1ns / 1ps

module ldo_ctrl_tb;

  logic        clk;
  logic        enable;
  logic        gated_clk;
  logic        rst_n = 1'b1;
  logic        below = 1'b0;
  logic        low = 1'b1;
  logic        above = 1'b0;
  logic        starved = 1'b0;
  logic        over = 1'b0;
  logic [7:0]  slew = 8'd0;
  logic        resume = 1'b0;
  logic [7:0]  resume_code = 8'd0;
  logic [7:0]  coarse;
  logic [19:0] fine;
  logic        sink_en;
  logic        park;
  logic        run;

  ldo_ctrl dut (
    .clk         (gated_clk),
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

  // 50 MHz clock through a latch-based gate as in the top level
  initial begin
    clk = 1'b0;
    forever #10 clk = ~clk;
  end

  always_latch
    if (!clk)
      enable = run | below | above | starved | over;

  assign gated_clk = clk & enable;

  int    failures = 0;
  int    checks = 0;
  string context_name = "start";

  function automatic void fail(string message);
    failures++;
    if (failures <= 30)
      $display("FAIL %s at %0t ns: %s", context_name, $time, message);
  endfunction

  function automatic void check(bit condition, string message);
    checks++;
    if (!condition)
      fail(message);
  endfunction

  // output decode
  function automatic int ones(logic [19:0] bits);
    int total = 0;
    for (int i = 0; i < 20; i++)
      total += int'(bits[i]);
    return total;
  endfunction

  function automatic bit thermometer(logic [19:0] bits);
    return ((bits + 20'd1) & bits) == 20'd0;
  endfunction

  function automatic int coarse_units();
    return ones({12'd0, coarse});
  endfunction

  function automatic int fine_units();
    return ones(fine);
  endfunction

  function automatic int code();
    return 16 * coarse_units() + fine_units();
  endfunction

  // reference model, written from the rule table with whole-number codes
  int       model_integral;
  int       model_coarse;
  int       model_applied;
  int       model_applied_coarse;
  int       model_step;
  int       model_stall;
  int       model_run_length;
  int       model_steady;
  int       model_side;
  int       model_exit_code;
  int       model_outside;
  int       model_last_side;
  bit       model_halving;
  int       model_history[$];
  bit       model_grow;
  bit       model_waking;
  int       model_starved;
  int       model_over;
  int       model_park;
  int       model_holdoff;
  bit       model_frozen;
  bit       model_pending;
  int       model_freeze_code;
  bit       model_starved_seen;
  bit       model_over_seen;
  bit       model_above_once;
  bit       model_low_last;
  bit       model_sink_en;
  bit       model_run;
  bit [1:0] model_sync;
  int       model_slew;
  bit [1:0] model_resume_sync;
  bit       model_resume_last;
  bit       model_resumed;

  // the slew pins: the highest set bit wins, zero reads as 16
  function automatic int slew_step(logic [7:0] bits);
    int found = 16;
    for (int j = 0; j < 8; j++)
      if (bits[j])
        found = 1 << j;
    return found;
  endfunction

  function automatic int carry_units(int total, int prefer);
    int units = prefer;
    while (total - 16 * units > 20)
      units++;
    while (total - 16 * units < 0)
      units--;
    return units;
  endfunction

  function automatic int clamp_code(int value);
    return value < 0 ? 0 : (value > 148 ? 148 : value);
  endfunction

  function automatic void model_reset();
    model_integral = 0;
    model_coarse = 0;
    model_applied = 0;
    model_applied_coarse = 0;
    model_step = 16;
    model_stall = 0;
    model_run_length = 0;
    model_steady = 0;
    model_side = 0;
    model_exit_code = 0;
    model_outside = 0;
    model_last_side = 0;
    model_halving = 1'b0;
    model_history.delete();
    model_grow = 1'b0;
    model_waking = 1'b0;
    model_starved = 0;
    model_over = 0;
    model_park = 0;
    model_holdoff = 0;
    model_frozen = 1'b0;
    model_pending = 1'b0;
    model_freeze_code = 0;
    model_starved_seen = 1'b0;
    model_over_seen = 1'b0;
    model_above_once = 1'b0;
    model_low_last = 1'b1;
    model_sink_en = 1'b0;
    model_run = 1'b1;
    model_sync = 2'b00;
    model_slew = 16;
    model_resume_sync = 2'b00;
    model_resume_last = 1'b0;
    model_resumed = 1'b0;
  endfunction

  function automatic void model_leave_fine();
    model_run_length = 0;
    model_steady = 0;
    model_history.delete();
  endfunction

  function automatic void model_clock(bit b, bit l, bit a, bit s, bit o);
    bit seen_s = model_starved_seen;
    bit seen_o = model_over_seen;
    bit zone = !b && !a;
    bit level = b || (l && !a);
    bit crossing = level != model_low_last;
    bit wake = 1'b0;
    bit kick_on = 1'b0;
    int side = b ? 1 : 2;
    int travel;
    int delta = 0;
    int kick = 0;
    int sum = 0;
    bit resume_seen = model_resume_sync[1];

    // RESUME's synchroniser runs from the release of rst_n, the reset step and slew load while the reset
    // synchroniser runs
    model_resumed = 1'b0;
    model_resume_sync = {model_resume_sync[0], resume};
    if (!model_sync[1]) begin
      model_sync = {model_sync[0], 1'b1};
      model_slew = slew_step(slew);
      model_step = model_slew;
      return;
    end
    model_low_last = level;

    // the flags reach the rules through one synchroniser flip-flop
    model_starved_seen = s;
    model_over_seen = o;

    // a rising edge of RESUME enters the frozen state at RESUME_CODE, limited to 148, before every rule
    if (resume_seen && !model_resume_last) begin
      model_resume_last = 1'b1;
      model_resumed = 1'b1;
      model_pending = 1'b0;
      model_integral = clamp_code(int'(resume_code));
      model_coarse = carry_units(model_integral, model_coarse);
      model_applied = model_integral;
      model_applied_coarse = model_coarse;
      model_frozen = 1'b1;
      model_above_once = 1'b0;
      model_waking = 1'b0;
      model_side = 0;
      model_last_side = 0;
      model_sink_en = 1'b1;
      model_starved = 0;
      model_over = 0;
      model_park = 0;
      model_holdoff = 32;
      model_run = 1'b0;
      return;
    end
    model_resume_last = resume_seen;

    // the freeze code is loaded on the clock after the count completes
    if (model_pending) begin
      model_pending = 1'b0;
      model_integral = model_freeze_code;
      model_coarse = carry_units(model_integral, model_coarse);
      model_applied = model_integral;
      model_applied_coarse = model_coarse;
      model_frozen = 1'b1;
      model_last_side = 0;
      model_sink_en = 1'b1;
      model_starved = 0;
      model_over = 0;
      model_park = 0;
      model_holdoff = 32;
      model_run = 1'b0;
      return;
    end

    if (model_frozen) begin
      model_starved = seen_s ? model_starved + 1 : 0;
      model_over = seen_o ? model_over + 1 : 0;
      if (!(b || (a && model_above_once))) begin
        model_above_once = a;
        // window: park for four clocks, hold off for 32, move one lsb on a flag held for two
        if (model_park > 0) begin
          model_park--;
          if (model_park == 0)
            model_holdoff = 32;
        end else if (model_holdoff > 0) begin
          model_holdoff--;
        end else if (model_starved >= 2 || model_over >= 2) begin
          model_integral = clamp_code(model_integral + (model_starved >= 2 ? 1 : -1));
          model_coarse = carry_units(model_integral, model_coarse);
          model_applied = model_integral;
          model_applied_coarse = model_coarse;
          model_park = 4;
        end
        model_sink_en = model_park == 0;
        model_run = a || model_park > 0;
        return;
      end
      // the first step of a wake: half the slew taken now, or 1 when the flag led by three clocks or more
      model_frozen = 1'b0;
      model_sink_en = 1'b0;
      model_park = 0;
      model_holdoff = 0;
      model_slew = slew_step(slew);
      model_step = (b ? model_starved : model_over) >= 3 || model_slew == 1 ? 1 : model_slew / 2;
      model_side = 0;
      model_last_side = 0;
      model_waking = 1'b1;
      wake = 1'b1;
    end else if (zone || crossing) begin
      model_waking = 1'b0;
    end
    model_above_once = 1'b0;
    model_run = 1'b1;

    // back in the zone after an excursion
    if (zone && model_side != 0) begin
      model_side = 0;
      travel = model_integral - model_exit_code;
      if (travel > model_step || -travel > model_step) begin
        delta = travel > 0 ? -(travel / 2) : (-travel) / 2;
        model_step = model_step > 1 ? model_step / 2 : 1;
        model_stall = 0;
        model_leave_fine();
        model_integral = clamp_code(model_integral + delta);
        model_coarse = carry_units(model_integral, model_coarse);
        model_applied = model_integral;
        model_applied_coarse = carry_units(model_applied, model_coarse);
        return;
      end
    end

    if (!wake && crossing && model_step > 1) begin
      model_step = model_step / 2;
      delta = level ? model_step : -model_step;
      model_stall = 0;
    end else if (!zone) begin
      if (model_side != side) begin
        // an excursion opposite the last one bisects the travel between them
        model_halving = model_last_side != 0 && model_last_side != side && model_step > 1;
        model_side = side;
        if (model_last_side != 0 || wake)
          model_last_side = side;
        model_exit_code = model_integral;
        model_grow = model_step == 1;
        model_outside = 0;
      end
      model_outside++;
      if (model_halving) begin
        model_step = model_step / 2;
        if (model_step == 1) begin
          model_halving = 1'b0;
          model_grow = 1'b1;
          model_outside = 1;
        end
      end else if ((model_grow || model_waking) && model_outside > (model_waking ? 1 : 3) && model_step < model_slew)
        model_step = model_step * 2;
      delta = b ? model_step : -model_step;
      model_stall = 0;
      model_leave_fine();
    end else if (model_step > 1) begin
      if (model_stall == 3) begin
        model_step = model_step / 2;
        delta = l ? model_step : -model_step;
        model_stall = 0;
      end else begin
        model_stall++;
      end
    end else begin
      model_run_length = crossing ? 1 : model_run_length + 1;
      model_steady = crossing ? 0 : (model_steady < 16 ? model_steady + 1 : 16);
      if (model_steady == 16) begin
        model_history.delete();
      end else begin
        model_history.push_back(model_applied);
        if (model_history.size() == 64) begin
          // this clock moves no code
          for (int i = 32; i < 64; i++)
            sum += model_history[i];
          model_freeze_code = clamp_code((sum + 31) / 32 + 1);
          model_pending = 1'b1;
          model_leave_fine();
          return;
        end
      end

      // the integral moves after five equal mid decisions, the term rides on every clock
      kick = l ? 1 : -1;
      kick_on = 1'b1;
      if (model_run_length == 5) begin
        delta = kick;
        model_run_length = 0;
      end
    end

    model_integral = clamp_code(model_integral + delta);
    model_coarse = carry_units(model_integral, model_coarse);
    model_applied = clamp_code(model_integral + (kick_on ? kick : 0));
    model_applied_coarse = carry_units(model_applied, model_coarse);
  endfunction

  always @(posedge gated_clk or negedge rst_n)
    if (!rst_n)
      model_reset();
    else
      model_clock(below, low, above, starved, over);

  // codes held before each controller clock, for the freeze check; the last one is the loading clock's
  int observed[$];

  always @(posedge gated_clk) begin
    observed.push_back(code());
    if (observed.size() > 33)
      void'(observed.pop_front());
  end

  int freezes = 0;
  int wakes_below = 0;
  int wakes_above = 0;
  int single_aboves = 0;
  int window_moves = 0;
  int full_scale_clocks = 0;
  int zero_clocks = 0;
  int resumes = 0;

  function automatic void compare(bit sink_before, bit run_before, bit frozen_before);
    int expected;
    int sum = 0;
    int applied_fine = model_applied - 16 * model_applied_coarse;

    check(thermometer({12'd0, coarse}) && thermometer(fine), "outputs are not thermometer codes");
    check(coarse_units() == model_applied_coarse && fine_units() == applied_fine,
          $sformatf("units %0d %0d, model %0d %0d", coarse_units(), fine_units(),
                    model_applied_coarse, applied_fine));
    check(sink_en == model_sink_en && run == model_run,
          $sformatf("sink_en %0b run %0b, model %0b %0b", sink_en, run, model_sink_en, model_run));
    check(park == !sink_en, "park is not the inverse of sink_en");

    if (model_resumed) begin
      resumes++;
      expected = resume_code > 148 ? 148 : int'(resume_code);
      check(code() == expected && sink_en && !run, $sformatf("resumed at %0d, RESUME_CODE %0d", code(), resume_code));
    end

    // freeze code from the observed outputs alone
    if (sink_en && !sink_before && !frozen_before && !model_resumed) begin
      freezes++;
      for (int i = 0; i < observed.size() - 1; i++)
        sum += observed[i];
      expected = (sum + 31) / 32 + 1;
      if (expected > 148)
        expected = 148;
      check(observed.size() == 33 && code() == expected,
            $sformatf("froze at %0d, observed window mean %0d/32 asks %0d", code(), sum, expected));
      check(!run, "run stays high after a freeze");
    end
    if (sink_before && !sink_en && !model_frozen) begin
      if (below)
        wakes_below++;
      else
        wakes_above++;
    end
    if (sink_en && run && !run_before)
      single_aboves++;
    if (frozen_before && model_frozen && sink_before && !sink_en && !model_resumed)
      window_moves++;
    if (code() == 148)
      full_scale_clocks++;
    if (code() == 0)
      zero_clocks++;

    // a gated clock leaves the last resume in place
    model_resumed = 1'b0;
  endfunction

  // one clock with the given decisions, entered while the clock is high; outputs must hold between edges
  task automatic clock(input bit b, input bit l, input bit a, input bit s = 1'b0, input bit o = 1'b0);
    logic [30:0] held;
    bit          sink_before;
    bit          run_before;
    bit          frozen_before;
    below = b;
    low = l;
    above = a;
    starved = s;
    over = o;
    held = {run, park, sink_en, fine, coarse};
    sink_before = sink_en;
    run_before = run;
    frozen_before = model_frozen;
    @(negedge clk);
    #9;
    check({run, park, sink_en, fine, coarse} === held, "outputs moved between clock edges");
    @(posedge clk);
    #1;
    compare(sink_before, run_before, frozen_before);
  endtask

  // reset asserted and released away from the clock edges
  task automatic do_reset();
    #5;
    rst_n = 1'b0;
    #1;
    check(code() == 0 && !sink_en && park && run, "reset did not act at once");
    clock(1'b1, 1'b1, 1'b0);
    clock(1'b1, 1'b1, 1'b0);
    #5;
    rst_n = 1'b1;
    clock(1'b1, 1'b1, 1'b0);
    clock(1'b1, 1'b1, 1'b0);
    check(code() == 0, "controller moved before the reset synchroniser released");
  endtask

  function automatic void expect_units(int want_coarse, int want_fine, string where);
    check(coarse_units() == want_coarse && fine_units() == want_fine,
          $sformatf("%s: units %0d %0d, expected %0d %0d", where, coarse_units(), fine_units(),
                    want_coarse, want_fine));
  endfunction

  function automatic void expect_code(int want, string where);
    check(code() == want, $sformatf("%s: code %0d, expected %0d", where, code(), want));
  endfunction

  // recorded sequences
  task automatic run_case(input string path);
    int    file;
    int    line_number = 0;
    int    fields;
    int    b;
    int    l;
    int    a;
    int    count;
    int    s;
    int    o;
    int    value;
    int    second;
    string line;
    string word;
    string what;
    string where;

    context_name = path;
    slew = 8'd0;
    resume = 1'b0;
    resume_code = 8'd0;
    file = $fopen(path, "r");
    if (file == 0) begin
      fail("cannot open the case file");
      return;
    end
    while ($fgets(line, file) > 0) begin
      line_number++;
      where = $sformatf("line %0d", line_number);
      word = "";
      if ($sscanf(line, "%s", word) != 1 || word.len() == 0 || word.substr(0, 0) == "#")
        continue;
      if (word == "reset") begin
        do_reset();
      end else if (word == "clock") begin
        // the sink's flags are optional and default to clear
        s = 0;
        o = 0;
        fields = $sscanf(line, "%s %d %d %d %d %d %d", word, b, l, a, count, s, o);
        if (fields != 7) begin
          s = 0;
          o = 0;
          fields = $sscanf(line, "%s %d %d %d %d", word, b, l, a, count);
          if (fields == 5)
            fields = 7;
        end
        if (fields != 7 || count < 1)
          fail({where, ": malformed clock line"});
        else
          repeat (count) clock(b != 0, l != 0, a != 0, s != 0, o != 0);
      end else if (word == "slew" || word == "resume" || word == "resume_code") begin
        // configuration pins, held until the next such line
        if ($sscanf(line, "%s %d", word, value) != 2 || value < 0 || value > 255)
          fail({where, ": malformed pin line"});
        else if (word == "slew")
          slew = 8'(value);
        else if (word == "resume")
          resume = value != 0;
        else
          resume_code = 8'(value);
      end else if (word == "expect") begin
        // a line without its last number must not pass, and Verilator returns -1 for it
        what = "";
        fields = $sscanf(line, "%s %s %d", word, what, value);
        if (what == "units")
          fields = $sscanf(line, "%s %s %d %d", word, what, value, second);
        if (what == "units" && fields == 4)
          expect_units(value, second, where);
        else if (what == "code" && fields == 3)
          expect_code(value, where);
        else if (what == "sink_en" && fields == 3)
          check(sink_en == value[0], $sformatf("%s: sink_en %0b", where, sink_en));
        else if (what == "park" && fields == 3)
          check(park == value[0], $sformatf("%s: park %0b", where, park));
        else if (what == "run" && fields == 3)
          check(run == value[0], $sformatf("%s: run %0b", where, run));
        else
          fail({where, ": malformed expect line"});
      end else begin
        fail({where, ": unknown line"});
      end
    end
    $fclose(file);
    if (line_number == 0)
      fail("empty case file");
  endtask

  // fixed-seed generator for the long runs
  int unsigned seed = 32'h2545f491;

  function automatic int unsigned next_random();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  function automatic bit chance(int per_mille);
    return (next_random() % 1000) < per_mille;
  endfunction

  string case_dir = "tests/cases";
  string single_case;

  function automatic void report();
    $display("freezes = %0d", freezes);
    $display("wakes_below = %0d", wakes_below);
    $display("wakes_above = %0d", wakes_above);
    $display("single_aboves = %0d", single_aboves);
    $display("window_moves = %0d", window_moves);
    $display("resumes = %0d", resumes);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
  endfunction

  initial begin
    void'($value$plusargs("case_dir=%s", case_dir));
    model_reset();
    @(posedge clk);
    #1;

    // one recorded sequence alone, for records made elsewhere
    if ($value$plusargs("case=%s", single_case)) begin
      run_case(single_case);
      report();
      if (failures != 0)
        $fatal(1, "%0d failed checks", failures);
      $finish;
    end

    context_name = "saturation and carry";
    do_reset();
    for (int k = 1; k <= 11; k++) begin
      clock(1'b1, 1'b1, 1'b0);
      if (k <= 9)
        expect_units(k - 1, 16, $sformatf("climb %0d", k));
      else
        expect_units(8, 20, $sformatf("climb %0d", k));
    end
    clock(1'b0, 1'b0, 1'b1);
    expect_units(8, 12, "above straight from below halves the step");
    clock(1'b0, 1'b0, 1'b1);
    expect_units(8, 4, "first fall by 8");
    clock(1'b0, 1'b0, 1'b1);
    expect_units(7, 12, "borrow on the way down");
    for (int k = 0; k < 16; k++)
      clock(1'b0, 1'b0, 1'b1);
    expect_units(0, 0, "floor");
    clock(1'b0, 1'b0, 1'b1);
    expect_units(0, 0, "floor held");

    context_name = "halving at crossings";
    do_reset();
    clock(1'b1, 1'b1, 1'b0);
    expect_units(0, 16, "one step up");
    clock(1'b0, 1'b0, 1'b0);
    expect_units(0, 8, "a return after one step is not halved, the rising crossing moves down 8");
    clock(1'b0, 1'b1, 1'b0);
    expect_units(0, 12, "falling crossing moves up 4");
    clock(1'b0, 1'b0, 1'b0);
    expect_units(0, 10, "rising crossing moves down 2");
    clock(1'b0, 1'b1, 1'b0);
    expect_units(0, 11, "falling crossing moves up 1");

    context_name = "proportional term";
    clock(1'b0, 1'b1, 1'b0);
    expect_code(12, "integral holds, the term adds 1");
    clock(1'b0, 1'b1, 1'b0);
    expect_code(12, "integral 11 plus 1");
    clock(1'b0, 1'b0, 1'b1);
    expect_code(10, "outside with step 1 drops the term");
    clock(1'b1, 1'b1, 1'b0);
    expect_code(11, "below straight from above with step 1");
    for (int k = 1; k <= 4; k++)
      clock(1'b0, 1'b1, 1'b0);
    expect_code(12, "a return after one step is not halved, four clocks low keep the integral");
    clock(1'b0, 1'b1, 1'b0);
    expect_code(13, "the fifth clock low moves the integral to 12");
    for (int k = 1; k <= 3; k++)
      clock(1'b0, 1'b1, 1'b0);
    expect_units(0, 13, "integral 12 plus 1");

    context_name = "new disturbance";
    for (int k = 1; k <= 3; k++)
      clock(1'b1, 1'b1, 1'b0);
    expect_code(15, "an exit from fine tracking moves 1 LSB for three clocks");
    clock(1'b1, 1'b1, 1'b0);
    expect_code(17, "then the step doubles to 2");
    clock(1'b1, 1'b1, 1'b0);
    expect_code(21, "4");
    clock(1'b1, 1'b1, 1'b0);
    expect_code(29, "8");
    clock(1'b1, 1'b1, 1'b0);
    expect_units(2, 13, "16");
    clock(1'b1, 1'b1, 1'b0);
    expect_units(3, 13, "and no further");
    clock(1'b0, 1'b1, 1'b0);
    expect_units(2, 5, "the return undoes half of the 49 LSB excursion from 12");

    context_name = "carry by the proportional term";
    do_reset();
    clock(1'b1, 1'b1, 1'b0);
    for (int k = 1; k <= 16; k++)
      clock(1'b0, 1'b1, 1'b0);
    expect_units(1, 15, "four stalls bring the step to 1 at 31");
    for (int k = 1; k <= 30; k++) begin
      clock(1'b0, 1'b1, 1'b0);
      if (k == 20)
        expect_units(1, 20, "integral 35 plus 1");
      if (k == 25)
        expect_units(2, 5, "integral 36 at fine 20 plus 1 carries");
    end
    expect_units(2, 6, "integral 37 carried");
    clock(1'b0, 1'b0, 1'b0);
    expect_units(2, 4, "integral 37 minus 1");
    for (int k = 1; k <= 23; k++)
      clock(1'b0, 1'b0, 1'b0);
    expect_units(2, 0, "integral 33 minus 1");
    clock(1'b0, 1'b0, 1'b0);
    expect_units(1, 15, "integral 32 at 2 0 minus 1 borrows");
    for (int k = 1; k <= 5; k++)
      clock(1'b0, 1'b0, 1'b0);
    expect_units(1, 14, "integral 31 minus 1");

    context_name = "stall rule";
    do_reset();
    clock(1'b1, 1'b1, 1'b0);
    for (int k = 1; k <= 3; k++) begin
      clock(1'b0, 1'b1, 1'b0);
      expect_code(16, $sformatf("hold %0d without a crossing", k));
    end
    clock(1'b0, 1'b1, 1'b0);
    expect_units(1, 8, "fourth clock halves to 8 and moves up");
    for (int k = 1; k <= 3; k++)
      clock(1'b0, 1'b1, 1'b0);
    expect_code(24, "held again");
    clock(1'b0, 1'b1, 1'b0);
    expect_code(28, "halves to 4 and moves up");
    clock(1'b0, 1'b1, 1'b0);
    clock(1'b0, 1'b1, 1'b0);
    clock(1'b0, 1'b0, 1'b0);
    expect_code(26, "crossing after two quiet clocks moves down 2");
    for (int k = 1; k <= 3; k++)
      clock(1'b0, 1'b0, 1'b0);
    expect_code(26, "stall count restarted by the crossing");
    clock(1'b0, 1'b0, 1'b0);
    expect_code(25, "halves to 1 and moves down");
    clock(1'b0, 1'b0, 1'b0);
    expect_code(24, "step 1, integral holds, the term takes 1");
    for (int k = 1; k <= 3; k++)
      clock(1'b0, 1'b0, 1'b0);
    expect_code(24, "four clocks high keep the integral");
    clock(1'b0, 1'b0, 1'b0);
    expect_code(23, "integral 24 minus 1 on the fifth");

    context_name = "crossing through the zone";
    do_reset();
    repeat (3) clock(1'b1, 1'b1, 1'b0);
    clock(1'b0, 1'b0, 1'b1);
    expect_units(2, 8, "above straight from below moves down 8");
    clock(1'b0, 1'b0, 1'b1);
    expect_units(2, 0, "outside moves by the new step");
    clock(1'b1, 1'b1, 1'b0);
    expect_units(2, 4, "below straight from above moves up 4");
    clock(1'b1, 1'b1, 1'b0);
    expect_units(2, 8, "outside moves by the new step");
    clock(1'b0, 1'b1, 1'b0);
    expect_units(2, 8, "no crossing on entering the zone low");

    context_name = "stale mid decision";
    do_reset();
    clock(1'b1, 1'b1, 1'b0);
    clock(1'b0, 1'b1, 1'b0);
    clock(1'b0, 1'b1, 1'b0);
    clock(1'b0, 1'b1, 1'b1);
    expect_code(8, "above with low still set is a rising crossing");
    clock(1'b0, 1'b1, 1'b1);
    expect_code(0, "then the outside rule");

    run_case({case_dir, "/ldo_ctrl_cycle_14_19.txt"});
    run_case({case_dir, "/ldo_ctrl_cycle_fraction.txt"});
    run_case({case_dir, "/ldo_ctrl_ends.txt"});
    run_case({case_dir, "/ldo_ctrl_window.txt"});
    run_case({case_dir, "/ldo_ctrl_slew.txt"});
    run_case({case_dir, "/ldo_ctrl_resume.txt"});
    run_case({case_dir, "/ldo_ctrl_cycle_integer.txt"});

    context_name = "reset while frozen";
    check(sink_en && !run, "the last case should leave the controller frozen");
    #5;
    rst_n = 1'b0;
    #1;
    check(code() == 0 && !sink_en && park && run, "reset did not act at once");
    clock(1'b1, 1'b1, 1'b0);
    #5;
    rst_n = 1'b1;
    clock(1'b1, 1'b1, 1'b0);
    clock(1'b1, 1'b1, 1'b0);
    expect_code(0, "synchroniser");
    clock(1'b1, 1'b1, 1'b0);
    expect_code(16, "first clock after release");

    context_name = "reset mid-run";
    repeat (3) clock(1'b1, 1'b1, 1'b0);
    expect_code(64, "running");
    #7;
    rst_n = 1'b0;
    #1;
    check(code() == 0 && !sink_en && park && run, "reset did not act at once");
    clock(1'b1, 1'b1, 1'b0);
    clock(1'b1, 1'b1, 1'b0);
    expect_code(0, "held in reset");
    #3;
    rst_n = 1'b1;
    clock(1'b1, 1'b1, 1'b0);
    expect_code(0, "first synchroniser clock");
    clock(1'b1, 1'b1, 1'b0);
    expect_code(0, "second synchroniser clock");
    clock(1'b1, 1'b1, 1'b0);
    expect_code(16, "first clock after release");

    // a crude plant: 6 mV per LSB of surplus per clock, the sink takes up to two LSB while frozen
    context_name = "plant";
    begin
      automatic real volts = 0.3;
      automatic real need = 17.0;
      automatic real surplus = 0.0;
      automatic real taken = 1.0;
      do_reset();
      for (int k = 0; k < 60000; k++) begin
        if (k % 700 == 0)
          need = 1.0 + real'(next_random() % 14000) / 100.0;
        // small load changes while frozen, for the window
        if (k % 700 == 350)
          need = need + real'(int'(next_random() % 300) - 150) / 100.0;
        clock(volts < 0.55, volts < 0.6, volts > 0.65, sink_en && taken < 0.5, sink_en && taken > 2.5);
        surplus = real'(code()) - need;
        taken = 0.0;
        if (sink_en) begin
          taken = surplus > 3.0 ? 3.0 : (surplus > 0.0 ? surplus : 0.0);
          surplus = surplus - taken;
        end
        volts += 0.006 * surplus;
        if (volts < 0.0)
          volts = 0.0;
        if (volts > 0.9)
          volts = 0.9;
      end
    end

    context_name = "random";
    do_reset();
    for (int k = 0; k < 200000; k++) begin
      automatic int rate = (k / 5000) % 2 == 0 ? 15 : 2;
      if (k % 50000 == 17)
        do_reset();
      clock(chance(rate), chance(500), chance(rate), chance(rate * 20), chance(rate * 20));
    end

    // the same with the slew changed every 2000 clocks and short RESUME pulses at random codes
    context_name = "random pins";
    do_reset();
    for (int k = 0; k < 100000; k++) begin
      automatic int rate = (k / 5000) % 2 == 0 ? 15 : 2;
      if (k % 2000 == 0)
        case (next_random() % 3)
          0: slew = 8'd0;
          1: slew = 8'(1 << (next_random() % 8));
          default: slew = 8'(next_random());
        endcase
      if (k % 25000 == 9)
        do_reset();
      if (!resume && chance(3)) begin
        resume = 1'b1;
        resume_code = 8'(next_random());
      end else if (resume && chance(100)) begin
        resume = 1'b0;
      end
      clock(chance(rate), chance(500), chance(rate), chance(rate * 20), chance(rate * 20));
    end
    slew = 8'd0;
    resume = 1'b0;

    context_name = "coverage";
    check(freezes >= 20, $sformatf("only %0d freezes", freezes));
    check(wakes_below >= 5, $sformatf("only %0d wakes by below", wakes_below));
    check(wakes_above >= 5, $sformatf("only %0d wakes by above", wakes_above));
    check(single_aboves >= 5, $sformatf("only %0d single samples above while frozen", single_aboves));
    check(window_moves >= 20, $sformatf("only %0d window moves", window_moves));
    check(full_scale_clocks > 0 && zero_clocks > 0, "the long runs never reached both ends");
    check(resumes >= 20, $sformatf("only %0d resumes", resumes));

    report();
    if (failures != 0)
      $fatal(1, "%0d failed checks", failures);
    $finish;
  end

endmodule
