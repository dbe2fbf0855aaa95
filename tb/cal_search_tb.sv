`timescale 1ns / 1ps

module cal_search_tb;
  // the timeline, in cycles of 1 us
  localparam real PERIOD_NS = 1000.0;  // bench clock, 1 MHz
  localparam int PRST_END = 24;        // prst high for the first 24 WAIT cycles
  localparam int WAIT_END = 48;        // first SET at edge 48
  localparam int TRIAL = 16;           // SET 3, AZ 2, HOLD 1, INJECT 5, CANCEL 5
  localparam int P_AZ = 3, P_HOLD = 5, P_INJ = 6, P_CANCEL = 11;
  localparam int DONE_EDGE = 128;      // 48 + 5 * 16
  localparam int DONE_LIMIT = 130;     // done within 130 cycles of reset
  // the routed netlist's cell delays must fit in this
  localparam real SETTLE_NS = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tpulse = 1'b0;
  logic force_en = 1'b0;
  logic [4:0] force_code = 5'd0;
  logic cmp;
  logic [4:0] trim;
  logic inj, az, prst, done;

  cal_search dut (
      .clk, .rst_n, .cmp, .tpulse, .force_en, .force_code,
      .trim, .inj, .az, .prst, .done
  );

  channel_model chan (.trim, .inj, .az, .cmp);

  always #(PERIOD_NS / 2.0) clk = ~clk;   // rising edges at 1000 ns * (n + 0.5)

  int failures = 0;       // failed checks, in all
  int case_fail = 0;      // failed checks in the present case
  int cases_passed = 0, cases_failed = 0;
  string case_name = "";

  task automatic fail(input string msg);
    failures++;
    case_fail++;
    if (case_fail <= 10) $display("FAIL [%s] at %0.1f us: %s", case_name, $realtime / 1000.0, msg);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_fail = 0;
  endtask

  task automatic end_case;
    if (case_fail == 0) begin
      cases_passed++;
      $display("pass %s", case_name);
    end else begin
      cases_failed++;
      $display("FAIL %s (%0d checks failed)", case_name, case_fail);
    end
  endtask

  // sequence monitor
  int  edges = 0;           // rising edges since rst_n rose (0 while in reset)
  logic running = 1'b0;     // the search timeline applies (not in force mode)
  logic [4:0] trim_prev;
  realtime last_edge = 0;

  function automatic int phase_of(input int k);   // phase within a trial, -1 outside
    if (k < WAIT_END || k >= DONE_EDGE) return -1;
    return (k - WAIT_END) % TRIAL;
  endfunction
  function automatic int trial_of(input int k);
    return (k - WAIT_END) / TRIAL;
  endfunction

  always @(posedge clk or negedge rst_n)
    if (!rst_n) edges <= 0;
    else        edges <= edges + 1;

  always @(clk) last_edge = $realtime;

  // after rising edge k; az and arm from the falling edge after k - 1
  always @(posedge clk) begin
    int k, p, pp, t, lower, decided;
    #(SETTLE_NS);
    if (running && rst_n) begin
      k = edges;
      p = phase_of(k);
      pp = phase_of(k - 1);
      if (prst !== (k < PRST_END)) fail($sformatf("prst = %b after edge %0d", prst, k));
      if (done !== (k >= DONE_EDGE)) fail($sformatf("done = %b after edge %0d", done, k));
      if (!done && inj !== (p >= P_INJ && p < P_CANCEL))
        fail($sformatf("inj = %b after edge %0d (phase %0d)", inj, k, p));
      if (az !== (pp >= P_AZ && pp < P_HOLD))
        fail($sformatf("az = %b after edge %0d", az, k));
      if (dut.arm !== (pp >= P_INJ && pp < P_CANCEL - 1))
        fail($sformatf("hit armed = %b after edge %0d", dut.arm, k));
      if (az && inj) fail("az and inj high together");
      // hit is held clear through SET, AZ and HOLD whatever cmp does (F2)
      if (p >= 0 && p < P_INJ && dut.hit !== 1'b0)
        fail($sformatf("hit = %b in phase %0d after edge %0d", dut.hit, p, k));
      // the code changes only at set, and at done
      if (p == 0) begin
        t = trial_of(k);
        lower = (1 << (4 - t)) - 1;          // bits still to try: clear
        decided = (31 << (6 - t)) & 31;      // bits decided before the last trial: unchanged
        if (trim[4 - t] !== 1'b1 || (int'(trim) & lower) != 0)
          fail($sformatf("trim = %b at the start of trial %0d", trim, t));
        if ((int'(trim ^ trim_prev) & decided) != 0)
          fail($sformatf("trim = %b changed a decided bit (was %b)", trim, trim_prev));
        if (t > 0 && trim[5 - t] === 1'b1 && trim_prev[5 - t] !== 1'b1)
          fail($sformatf("trim = %b set the bit of the last trial (was %b)", trim, trim_prev));
      end else if (k != DONE_EDGE && trim !== trim_prev) begin
        fail($sformatf("trim changed to %b after edge %0d (phase %0d)", trim, k, p));
      end
    end
    trim_prev = trim;
  end

  // after each falling edge
  always @(negedge clk) begin
    int k, p;
    #(SETTLE_NS);
    if (running && rst_n) begin
      k = edges;
      p = phase_of(k);
      if (az !== (p >= P_AZ && p < P_HOLD))
        fail($sformatf("az = %b after the falling edge in cycle %0d (phase %0d)", az, k, p));
      if (dut.arm !== (p >= P_INJ && p < P_CANCEL - 1))
        fail($sformatf("hit armed = %b after the falling edge in cycle %0d (phase %0d)", dut.arm, k, p));
      if (az && inj) fail("az and inj high together");
    end
  end

  // outputs move only on clock edges, and inj with tpulse once done
  always @(az or prst or done or trim or (inj && !done)) begin
    if (running && rst_n && $realtime > last_edge + SETTLE_NS)
      fail("an output moved between clock edges");
  end

  // stimulus
  function automatic int expected_code(input real gain_err);
    int c, best;
    best = 0;
    for (c = 0; c < 32; c++)
      if ((1.0 + gain_err) * (0.85 + 0.30 * c / 31.0) <= 1.0) best = c;
    return best;
  endfunction

  task automatic reset_channel;
    chan.gain_err = 0.0;
    chan.tp_ns = 1000.0;
    chan.delay_ns = 100.0;
    chan.trip_ns = 0.0;
    chan.stale_ns = 0.0;
    chan.az_level = 1'b0;
    chan.cancel_ns = 400.0;
  endtask

  // reset released between edges, as by a slow line
  task automatic run_search(input int expected);
    int n;
    rst_n = 1'b0;
    #(3 * PERIOD_NS);
    @(negedge clk);
    #(PERIOD_NS / 4.0) rst_n = 1'b1;   // released between edges, as by a slow reset line
    running = 1'b1;
    n = 0;
    while (!done && n < DONE_LIMIT + 10) begin
      @(posedge clk);
      #(SETTLE_NS);
      n++;
    end
    if (!done)
      fail("done never rose");
    else if (n > DONE_LIMIT)
      fail($sformatf("done after %0d cycles", n));
    else if (n != DONE_EDGE)
      fail($sformatf("done on edge %0d, not %0d", n, DONE_EDGE));
    if (trim !== 5'(expected))
      fail($sformatf("code %0d, expected %0d (gain error %+0.1f%%, tp %0.0f ns)",
                     trim, expected, 100.0 * chan.gain_err, chan.tp_ns));
    // done and the code hold
    repeat (20) begin
      @(posedge clk);
      #(SETTLE_NS);
      if (done !== 1'b1 || trim !== 5'(expected)) fail("done or code moved after done");
    end
    running = 1'b0;
  endtask

  real gains[5] = '{-0.14, -0.07, 0.0, 0.06, 0.13};
  real tps[3] = '{750.0, 1000.0, 1240.0};
  real dels[3] = '{40.0, 100.0, 250.0};

  initial begin
    int e, c;
    reset_channel();
    trim_prev = 5'd0;

    // gains across the range at the peaking times of ff_hot, tt and ss_cold
    foreach (gains[i]) begin
      foreach (tps[j]) begin
        reset_channel();
        chan.gain_err = gains[i];
        chan.tp_ns = tps[j];
        chan.delay_ns = dels[j];
        e = expected_code(gains[i]);
        begin_case($sformatf("gain %+0.0f%% tp %0.0f ns: code %0d", 100.0 * gains[i], tps[j], e));
        run_search(e);
        end_case();
      end
    end

    // every code, half a step inside its window
    begin_case("every code from 0 to 31");
    for (c = 0; c < 32; c++) begin
      reset_channel();
      if (c < 31) chan.gain_err = 1.0 / (0.85 + 0.30 * (c + 0.5) / 31.0) - 1.0;
      else        chan.gain_err = 1.0 / 1.15 - 1.0 - 0.01;
      if (expected_code(chan.gain_err) != c) fail($sformatf("bench: gain for code %0d", c));
      run_search(c);
    end
    end_case();

    // F2
    reset_channel();
    chan.az_level = 1'b1;
    chan.stale_ns = 450.0;
    begin_case("F2: cmp high through AZ, released 450 ns into INJECT");
    run_search(expected_code(0.0));
    end_case();
    reset_channel();
    chan.az_level = 1'b1;
    chan.stale_ns = 450.0;
    chan.gain_err = 0.13;
    begin_case("F2: cmp high through AZ, gain +13%");
    run_search(expected_code(0.13));
    end_case();

    // F4
    reset_channel();
    chan.trip_ns = 2500.0;
    chan.gain_err = 0.06;
    begin_case("F4: comparator trips 2.5 us into INJECT");
    run_search(expected_code(0.06));
    end_case();
    // the decision sees hit as it was 3 us into inject
    reset_channel();
    chan.trip_ns = 3500.0;
    chan.gain_err = 0.06;
    begin_case("F4: a trip 3.5 us into INJECT is after the decision's instant");
    run_search(31);
    end_case();

    // a 2 us trip on the cancel step
    reset_channel();
    chan.cancel_ns = 2000.0;
    chan.gain_err = -0.07;
    begin_case("cancel trip of 2 us");
    run_search(expected_code(-0.07));
    end_case();

    // after done
    begin_case("after done, inj follows tpulse");
    chan.cancel_ns = 0.0;
    repeat (3) begin
      #(1234.0) tpulse = 1'b1;
      #(SETTLE_NS) if (inj !== 1'b1) fail("inj did not follow tpulse high");
      #(2345.0) tpulse = 1'b0;
      #(SETTLE_NS) if (inj !== 1'b0) fail("inj did not follow tpulse low");
    end
    end_case();

    // force_en
    begin_case("force_en applies force_code and skips the search");
    reset_channel();
    rst_n = 1'b0;
    force_en = 1'b1;
    force_code = 5'd21;
    #(2 * PERIOD_NS) rst_n = 1'b1;
    repeat (140) begin
      @(negedge clk);
      #(SETTLE_NS);
      if (trim !== 5'd21 || done !== 1'b1 || prst !== 1'b0 || az !== 1'b0 || inj !== tpulse)
        fail($sformatf("force mode: trim %b done %b prst %b az %b inj %b", trim, done, prst, az, inj));
    end
    #(300.0) tpulse = 1'b1;
    #(SETTLE_NS) if (inj !== 1'b1) fail("force mode: inj did not follow tpulse");
    #(700.0) tpulse = 1'b0;
    force_code = 5'd9;
    #(SETTLE_NS) if (trim !== 5'd9) fail("force mode: trim did not follow force_code");
    end_case();
    // force_en released
    begin_case("force_en released: a full search follows");
    force_en = 1'b0;
    #(SETTLE_NS) if (done !== 1'b0 || prst !== 1'b1) fail("force release: done or prst wrong");
    begin : wait_done
      int n;
      n = 0;
      while (!done && n < 200) begin
        @(posedge clk);
        #(SETTLE_NS) n++;
      end
      // 2 edges of synchroniser, then 128
      if (!done || n > DONE_EDGE + 3) fail($sformatf("search after force release took %0d edges", n));
    end
    if (trim !== 5'(expected_code(0.0))) fail($sformatf("code %0d after force release", trim));
    end_case();

    // reset in the middle of a search
    begin_case("reset in the middle of a search");
    reset_channel();
    chan.gain_err = 0.06;
    rst_n = 1'b0;
    #(2 * PERIOD_NS);
    @(negedge clk);
    #(250.0) rst_n = 1'b1;
    repeat (WAIT_END + TRIAL + P_INJ + 1) @(posedge clk);   // INJECT of trial 1
    #(300.0);
    if (inj !== 1'b1) fail("not in INJECT where expected before the mid-search reset");
    rst_n = 1'b0;
    #(SETTLE_NS);
    if (trim !== 5'd0 || inj !== 1'b0 || az !== 1'b0 || prst !== 1'b1 || done !== 1'b0)
      fail($sformatf("after reset: trim %b inj %b az %b prst %b done %b", trim, inj, az, prst, done));
    run_search(expected_code(0.06));
    end_case();

    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", cases_passed, cases_failed);
    if (failures != 0) $fatal(1, "cal_search_tb: %0d checks failed", failures);
    $finish;
  end

  // a stuck bench fails
  initial begin
    #(100_000_000.0);
    $display("FAIL: the bench timed out");
    $display("failures = %0d", failures + 1);
    $display("%0d passed, %0d failed", cases_passed, cases_failed + 1);
    $fatal(1, "cal_search_tb: timed out");
  end

endmodule
