// Self-checking bench of varve_ctrl around a stand-in of its analog pins
`timescale 1ns / 1ps

module varve_ctrl_tb;

  logic       test_en;
  logic [1:0] probe_sel;
  logic [5:0] trim;
  wire  [2:0] sel;
  wire  [2:0] sel_b;
  wire        en;
  wire        en_b;
  wire        hold_low;
  wire        hold_high;
  wire  [5:0] trim_gate;

  varve_ctrl dut (
      .test_en  (test_en),
      .probe_sel(probe_sel),
      .trim     (trim),
      .sel      (sel),
      .sel_b    (sel_b),
      .en       (en),
      .en_b     (en_b),
      .hold_low (hold_low),
      .hold_high(hold_high),
      .trim_gate(trim_gate)
  );

  wire [2:0] gate_on;
  wire [1:0] keeper_on;
  wire       follower_on;
  wire       contention;
  real       inp;
  real       test_out;
  wire       test_out_driven;
  integer    trim_code;

  varve_pins pins (
      .sel            (sel),
      .sel_b          (sel_b),
      .en             (en),
      .en_b           (en_b),
      .hold_low       (hold_low),
      .hold_high      (hold_high),
      .trim_gate      (trim_gate),
      .gate_on        (gate_on),
      .keeper_on      (keeper_on),
      .follower_on    (follower_on),
      .contention     (contention),
      .inp            (inp),
      .test_out       (test_out),
      .test_out_driven(test_out_driven),
      .trim_code      (trim_code)
  );

  // run settings
  string  sdf_file;
  bit     timed;
  real    settle_ns;
  real    min_margin_ns;
  integer random_steps;
  integer seed;

  integer failures;
  integer reported;
  string  phase;
  bit     armed;  // outputs start unknown, so the watch begins after power-up

  task automatic fail(input string what);
    failures++;
    if (reported < 40) begin
      reported++;
      $display("FAIL at %0.3f ns (%s): %s", $realtime, phase, what);
    end
  endtask

  // expected levels, same values as the stand-in
  function automatic real probe_level(input integer probe);
    case (probe)
      0:       probe_level = 0.72;
      1:       probe_level = 0.40;
      default: probe_level = 0.58;
    endcase
  endfunction

  function automatic real keeper_level(input integer level);
    keeper_level = (level == 0) ? 0.48 : 0.61;
  endfunction

  function automatic bit requested(input integer probe);
    requested = (test_en === 1'b1) && (probe_sel === probe[1:0]);
  endfunction

  // ---------------------------------------------------------------------------
  // Checks that hold at every instant
  //
  // Each overlap counts only if it lasts: signals that change in the same time
  // step of a zero-delay run pass through transient values that no circuit sees.

  logic keeper_with_gate;
  logic gate_pair;
  logic keeper_pair;
  logic gate_without_follower;
  real  keeper_with_gate_since;
  real  gate_pair_since;
  real  keeper_pair_since;
  real  gate_without_follower_since;

  always @* begin
    keeper_with_gate      = (|keeper_on) && (|gate_on);
    gate_pair             = (gate_on[0] + gate_on[1] + gate_on[2]) > 1;
    keeper_pair           = &keeper_on;
    gate_without_follower = (|gate_on) && !follower_on;
  end

  always @(keeper_with_gate)
    if (keeper_with_gate) keeper_with_gate_since = $realtime;
    else if (armed && $realtime > keeper_with_gate_since)
      fail($sformatf("keeper and gate conducted together for %0.3f ns",
                     $realtime - keeper_with_gate_since));

  always @(gate_pair)
    if (gate_pair) gate_pair_since = $realtime;
    else if (armed && $realtime > gate_pair_since)
      fail($sformatf("two gates conducted together for %0.3f ns", $realtime - gate_pair_since));

  always @(keeper_pair)
    if (keeper_pair) keeper_pair_since = $realtime;
    else if (armed && $realtime > keeper_pair_since)
      fail($sformatf("both keeper switches conducted together for %0.3f ns",
                     $realtime - keeper_pair_since));

  always @(gate_without_follower)
    if (gate_without_follower) gate_without_follower_since = $realtime;
    else if (armed && $realtime > gate_without_follower_since)
      fail($sformatf("a gate conducted with the follower off for %0.3f ns",
                     $realtime - gate_without_follower_since));

  // ---------------------------------------------------------------------------
  // Order of the switches, in the timed runs
  //
  // A switch that turns on is held against the last turn-off of every switch
  // that must never conduct with it: the keeper against the gates, a gate
  // against the other gates, one keeper level against the other.

  real    gate_off_at   [3];
  real    keeper_off_at [2];
  real    least_keeper_margin;
  real    least_pair_margin;
  integer last_source;  // 0 to 2 a gate, 3 the low keeper, 4 the high keeper

  task automatic keeper_margin(input real since, input string what);
    real margin;
    margin = $realtime - since;
    if (margin < least_keeper_margin) least_keeper_margin = margin;
    if (timed && margin < min_margin_ns)
      fail($sformatf("%s only %0.3f ns apart", what, margin));
  endtask

  task automatic pair_margin(input real since, input string what);
    real margin;
    margin = $realtime - since;
    if (margin < least_pair_margin) least_pair_margin = margin;
    if (timed && margin < min_margin_ns)
      fail($sformatf("%s only %0.3f ns apart", what, margin));
  endtask

  task automatic gate_closes(input integer probe);
    real keeper_off;
    keeper_off = (keeper_off_at[0] > keeper_off_at[1]) ? keeper_off_at[0] : keeper_off_at[1];
    if (!armed) return;
    keeper_margin(keeper_off, $sformatf("keeper release and gate %0d closing", probe));
    for (int other = 0; other < 3; other++)
      if (other != probe)
        pair_margin(gate_off_at[other], $sformatf("gate %0d opening and gate %0d closing", other, probe));

    // The follower input must meet the probe near that probe's own keeper level.
    if (last_source != probe && last_source != ((probe == 2) ? 4 : 3))
      fail($sformatf("gate %0d closed on the follower input left by source %0d", probe, last_source));
    last_source = probe;
  endtask

  task automatic keeper_connects(input integer level);
    real gate_off;
    gate_off = gate_off_at[0];
    for (int probe = 1; probe < 3; probe++)
      if (gate_off_at[probe] > gate_off) gate_off = gate_off_at[probe];
    if (!armed) return;
    keeper_margin(gate_off, $sformatf("gate opening and keeper level %0d", level));
    pair_margin(keeper_off_at[1-level], "the two keeper levels");
    last_source = 3 + level;
  endtask

  // edge counts of one transition
  integer closes       [3];
  integer opens        [3];
  integer keeper_ons   [2];
  integer keeper_offs  [2];
  integer follower_ons;
  integer follower_offs;
  integer trim_edges   [6];

  task automatic clear_counts;
    for (int index = 0; index < 3; index++) begin
      closes[index] = 0;
      opens[index]  = 0;
    end
    for (int index = 0; index < 2; index++) begin
      keeper_ons[index]  = 0;
      keeper_offs[index] = 0;
    end
    for (int index = 0; index < 6; index++) trim_edges[index] = 0;
    follower_ons  = 0;
    follower_offs = 0;
  endtask

  always @(posedge gate_on[0]) begin closes[0]++; gate_closes(0); end
  always @(posedge gate_on[1]) begin closes[1]++; gate_closes(1); end
  always @(posedge gate_on[2]) begin closes[2]++; gate_closes(2); end
  always @(negedge gate_on[0]) begin opens[0]++; gate_off_at[0] = $realtime; end
  always @(negedge gate_on[1]) begin opens[1]++; gate_off_at[1] = $realtime; end
  always @(negedge gate_on[2]) begin opens[2]++; gate_off_at[2] = $realtime; end
  always @(posedge keeper_on[0]) begin keeper_ons[0]++; keeper_connects(0); end
  always @(posedge keeper_on[1]) begin keeper_ons[1]++; keeper_connects(1); end
  always @(negedge keeper_on[0]) begin keeper_offs[0]++; keeper_off_at[0] = $realtime; end
  always @(negedge keeper_on[1]) begin keeper_offs[1]++; keeper_off_at[1] = $realtime; end
  always @(posedge follower_on) follower_ons++;
  always @(negedge follower_on) follower_offs++;
  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : trim_watch
    always @(trim_gate[bit_index]) trim_edges[bit_index]++;
  end

  // ---------------------------------------------------------------------------
  // Settled state

  task automatic check_settled;
    logic [2:0] want_sel;
    bit         on;
    on       = (test_en === 1'b1) && (probe_sel !== 2'd3);
    want_sel = on ? (3'b001 << probe_sel) : 3'b000;

    if (sel !== want_sel) fail($sformatf("sel is %b, not %b", sel, want_sel));
    if (sel_b !== ~want_sel) fail($sformatf("sel_b is %b, not %b", sel_b, ~want_sel));
    if (en !== on) fail($sformatf("en is %b, not %b", en, on));
    if (en_b !== !on) fail($sformatf("en_b is %b, not %b", en_b, !on));
    if (hold_low !== (!on && probe_sel !== 2'd2))
      fail($sformatf("hold_low is %b with test_en %b and probe_sel %0d", hold_low, test_en, probe_sel));
    if (hold_high !== (!on && probe_sel === 2'd2))
      fail($sformatf("hold_high is %b with test_en %b and probe_sel %0d", hold_high, test_en, probe_sel));
    if (trim_gate !== trim) fail($sformatf("trim_gate is %b, not %b", trim_gate, trim));
    if (trim_code != trim) fail($sformatf("trim switches read code %0d, not %0d", trim_code, trim));
    if (contention) fail("several sources drive the follower input");

    // stand-in pins
    if (on) begin
      if (!test_out_driven) fail("test pin not driven in test mode");
      else if (test_out != probe_level(probe_sel))
        fail($sformatf("test pin at %0.2f V, probe %0d is at %0.2f V", test_out, probe_sel,
                       probe_level(probe_sel)));
    end else begin
      if (test_out_driven) fail("test pin driven with no probe selected");
      if (inp != keeper_level(probe_sel === 2'd2))
        fail($sformatf("follower input at %0.2f V while the keeper holds it", inp));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus

  task automatic drive(input logic [2:0] mode, input logic [5:0] code);
    test_en   = mode[2];
    probe_sel = mode[1:0];
    trim      = code;
  endtask

  task automatic settle;
    #(settle_ns);
  endtask

  task automatic start_from(input logic [2:0] mode, input logic [5:0] code);
    drive(mode, code);
    settle;
    check_settled;
  endtask

  // One transition from a settled state with every pin switching at once: each
  // switch may move once each way, and only the trim bits that change may move.
  // A zero-delay run passes through transient values within one time step, so
  // the switches are counted in the timed runs only.
  task automatic check_counts(input logic [5:0] old_code);
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (trim_edges[bit_index] != (old_code[bit_index] != trim[bit_index]))
        fail($sformatf("trim_gate[%0d] moved %0d times", bit_index, trim_edges[bit_index]));
    if (!timed) return;
    for (int probe = 0; probe < 3; probe++)
      if (closes[probe] > 1 || opens[probe] > 1)
        fail($sformatf("gate %0d closed %0d and opened %0d times", probe, closes[probe], opens[probe]));
    for (int level = 0; level < 2; level++)
      if (keeper_ons[level] > 1 || keeper_offs[level] > 1)
        fail($sformatf("keeper level %0d connected %0d and let go %0d times", level,
                       keeper_ons[level], keeper_offs[level]));
    if (follower_ons > 1 || follower_offs > 1)
      fail($sformatf("follower enabled %0d and disabled %0d times", follower_ons, follower_offs));
  endtask

  // The follower may stop only once the keeper holds its input. In a zero-delay
  // run both move in the same time step, in either order.
  always @(negedge follower_on)
    if (timed && phase == "transitions" && keeper_on == 2'b00)
      fail("follower disabled before the keeper connected");

  task automatic every_transition;
    logic [2:0] from_mode, to_mode;
    logic [5:0] from_code, to_code;
    phase = "transitions";

    // All 64 changes of test_en and probe_sel, each with 64 trim changes, so that
    // every trim change and every one of the 512 input states is reached too.
    for (int step = 0; step < 64; step++)
      for (int index = 0; index < 64; index++) begin
        from_mode = index % 8;
        to_mode   = index / 8;
        from_code = index;
        to_code   = (index + step) % 64;
        start_from(from_mode, from_code);
        clear_counts;
        drive(to_mode, to_code);
        settle;
        check_settled;
        check_counts(from_code);
      end
  endtask

  // Pins that change two or three bits one after another, in every order.
  task automatic skewed_transitions;
    real        skews[3];
    logic [2:0] changed;
    integer     bits[3];
    integer     order[3];
    integer     count;
    integer     orders;
    skews = '{0.2, 1.0, 4.0};
    phase = "skewed";
    for (int from_mode = 0; from_mode < 8; from_mode++)
      for (int to_mode = 0; to_mode < 8; to_mode++) begin
        changed = from_mode ^ to_mode;
        count   = 0;
        for (int bit_index = 0; bit_index < 3; bit_index++)
          if (changed[bit_index]) begin
            bits[count] = bit_index;
            count++;
          end
        if (count < 2) continue;
        orders = (count == 2) ? 2 : 6;
        for (int skew = 0; skew < 3; skew++)
          for (int permutation = 0; permutation < orders; permutation++) begin
            if (count == 2) begin
              order[0] = bits[permutation];
              order[1] = bits[1-permutation];
            end else begin
              order[0] = bits[permutation/2];
              order[1] = bits[(permutation/2 + 1 + permutation%2) % 3];
              order[2] = bits[(permutation/2 + 2 - permutation%2) % 3];
            end
            start_from(from_mode, 6'd21);
            for (int position = 0; position < count; position++) begin
              if (position > 0) #(skews[skew]);
              case (order[position])
                0: probe_sel[0] = ~probe_sel[0];
                1: probe_sel[1] = ~probe_sel[1];
                default: test_en = ~test_en;
              endcase
            end
            settle;
            check_settled;
          end
      end
  endtask

  // Gaps in a request, passes through other probes and short requests.
  task automatic gaps;
    real widths[13];
    real apart[3];
    widths = '{0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 3.0, 5.0, 8.0, 13.0, 21.0, 34.0, 55.0};
    apart  = '{2.0, 5.0, 20.0};
    phase  = "gaps";
    for (int probe = 0; probe < 3; probe++)
      for (int width = 0; width < 13; width++) begin
        // test_en drops once
        start_from({1'b1, probe[1:0]}, 6'd42);
        test_en = 1'b0;
        #(widths[width]) test_en = 1'b1;
        settle;
        check_settled;

        // test_en drops twice
        for (int space = 0; space < 3; space++) begin
          start_from({1'b1, probe[1:0]}, 6'd42);
          test_en = 1'b0;
          #(widths[width]) test_en = 1'b1;
          #(apart[space]) test_en = 1'b0;
          #(widths[width]) test_en = 1'b1;
          settle;
          check_settled;
        end

        // probe_sel leaves and comes back
        for (int other = 0; other < 4; other++) begin
          if (other == probe) continue;
          start_from({1'b1, probe[1:0]}, 6'd42);
          probe_sel = other;
          #(widths[width]) probe_sel = probe;
          settle;
          check_settled;
        end

        // a change to another probe that passes through a third code
        for (int target = 0; target < 3; target++)
          for (int through = 0; through < 4; through++) begin
            if (target == probe || through == probe || through == target) continue;
            start_from({1'b1, probe[1:0]}, 6'd42);
            probe_sel = through;
            #(widths[width]) probe_sel = target;
            settle;
            check_settled;
          end

        // A request shorter than the chain must close no gate. The chain is
        // longer than 1 ns at every corner.
        start_from({1'b0, probe[1:0]}, 6'd42);
        clear_counts;
        test_en = 1'b1;
        #(widths[width]) test_en = 1'b0;
        settle;
        check_settled;
        if (timed && widths[width] <= 1.0 && closes[probe] != 0)
          fail($sformatf("a %0.2f ns request closed gate %0d", widths[width], probe));
      end
  endtask

  // Random pins with fixed seed: short, medium and long holds.
  task automatic random_pins;
    integer draw;
    real    hold_ns;
    phase = "random";
    start_from(3'd0, 6'd0);
    for (int step = 0; step < random_steps; step++) begin
      draw = $random(seed);
      case (draw & 3)
        0:       hold_ns = ((draw >>> 4) & 1023) / 1023.0;
        1:       hold_ns = 1.0 + ((draw >>> 4) & 1023) / 1023.0 * 19.0;
        default: hold_ns = 20.0 + ((draw >>> 4) & 1023) / 1023.0 * 80.0;
      endcase
      draw = $random(seed);
      if (draw[0]) test_en = ~test_en;
      if (draw[1]) probe_sel[0] = ~probe_sel[0];
      if (draw[2]) probe_sel[1] = ~probe_sel[1];
      if (draw[3]) trim = draw[9:4];
      #(hold_ns);
    end
    settle;
    check_settled;
  endtask

  initial begin
    failures            = 0;
    armed               = 1'b0;
    reported            = 0;
    last_source         = 3;
    least_keeper_margin = 1.0e9;
    least_pair_margin   = 1.0e9;
    for (int probe = 0; probe < 3; probe++) gate_off_at[probe] = -1.0e9;
    keeper_off_at[0] = -1.0e9;
    keeper_off_at[1] = -1.0e9;
    keeper_with_gate_since      = 0.0;
    gate_pair_since             = 0.0;
    keeper_pair_since           = 0.0;
    gate_without_follower_since = 0.0;
    clear_counts;
    phase = "start";

    timed = $value$plusargs("sdf=%s", sdf_file);
    if (timed) $sdf_annotate(sdf_file, dut);
    if (!$value$plusargs("settle_ns=%f", settle_ns)) settle_ns = 100.0;
    if (!$value$plusargs("min_margin_ns=%f", min_margin_ns)) min_margin_ns = 0.0;
    if (!$value$plusargs("random_steps=%d", random_steps)) random_steps = 20000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    start_from(3'd0, 6'd0);
    armed = 1'b1;
    every_transition;
    skewed_transitions;
    gaps;
    random_pins;

    if (timed) begin
      $display("least keeper-to-gate margin %0.3f ns", least_keeper_margin);
      $display("least margin between two gates or two keeper levels %0.3f ns", least_pair_margin);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
