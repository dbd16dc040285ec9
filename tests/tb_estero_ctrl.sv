// Controller testbench
`timescale 1ns/1ps

module tb_estero_ctrl;

  localparam real PERIOD        = 12.5;
  localparam real COARSE_DELAY  = 1.6;
  localparam real FINE_DELAY    = 4.0;
  localparam real SLEEP_NS      = 100_000.0;
  localparam int  COLD_CLOCKS   = 86;
  localparam int  COLD_LIMIT    = 96;
  localparam int  SEARCH_CLOCKS = 16;
  localparam int  WAKE_CLOCKS   = 6;
  localparam int  WAKE_LIMIT    = 8;
  localparam int  CORE_CLOCKS   = 80;
  localparam int  HOLDOFF       = 100;
  localparam int  HISTORY       = 16384;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        SLEEP = 1'b0;
  logic [15:1] COARSE = '0;
  logic [7:1]  FINE = '0;
  wire  [3:0]  TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, TRIM7;
  wire         CAL, EN, LADEN, HOLD, RUN, VALID;
  wire  [5:0]  DOUT;

  estero_ctrl dut (.*);

  int passed = 0;
  int failed = 0;

  // Converter model state
  real offset [1:7];
  bit  vote_noise = 1'b0;
  int  cal_index = 0;
  int  stim_k = 0;
  int  stim_f = 0;
  bit  scramble = 1'b0;
  int  seed = 7;

  // Bookkeeping by rising edge
  int  rise_count = 0;
  int  release_edge = 0;
  bit  search_done = 1'b0;
  int  laden_edges = 0;
  bit  checking = 1'b0;
  bit  sample_taken [HISTORY];
  bit  sample_good [HISTORY];
  int  sample_k [HISTORY];
  int  sample_f [HISTORY];
  bit  seen_code [128];

  // Output events, as rising edge numbers
  int  en_rise_at, en_fall_at, laden_rise_at, laden_fall_at, run_rise_at;
  int  cal_rise_at, cal_fall_at, valid_rise_at, hold_rise_at, hold_fall_at;
  bit  en_last, laden_last, cal_last, valid_last, hold_last, run_last;
  int  run_errors = 0;

  // Invariant tallies
  int  unknown_errors = 0;
  int  valid_errors = 0;
  int  dout_errors = 0;
  int  dout_checked = 0;

  bit  clock_on = 1'b1;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  function automatic int expected_code(input int k, input int f);
    int sum;
    sum = 4 * k + f - 2;
    if (sum < 0) return 0;
    if (sum > 63) return 63;
    return sum;
  endfunction

  function automatic int expected_trim(input real offset_steps);
    real top;
    top = 7.5 - offset_steps;
    if (top < 0.0) return 0;
    if (top >= 15.0) return 15;
    return $rtoi(top);
  endfunction

  function automatic logic [3:0] trim_of(input int slice);
    case (slice)
      1: return TRIM1;
      2: return TRIM2;
      3: return TRIM3;
      4: return TRIM4;
      5: return TRIM5;
      6: return TRIM6;
      default: return TRIM7;
    endcase
  endfunction

  function automatic logic [27:0] all_trims();
    return {TRIM7, TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1};
  endfunction

  function automatic bit outputs_unknown();
    logic [44:0] outputs;
    outputs = {TRIM7, TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, CAL, EN, LADEN, HOLD, RUN, DOUT, VALID};
    return (^outputs) === 1'bx;
  endfunction

  // Clock that can stop low
  initial begin
    forever begin
      if (clock_on) begin
        #(PERIOD / 2.0) CLK = 1'b1;
        #(PERIOD / 2.0) CLK = 1'b0;
      end else begin
        @(clock_on);
      end
    end
  end

  always @(posedge CLK) rise_count++;

  // Sample on the falling edge as the converter does
  always @(negedge CLK) begin
    int index;
    logic [7:1] decisions;
    logic [15:1] coarse_bits;
    logic [7:1] fine_bits;
    if (RUN && RST_N) begin
      index = rise_count % HISTORY;
      sample_taken[index] = 1'b1;
      if (CAL) begin
        for (int i = 1; i <= 7; i++) begin
          decisions[i] = (offset[i] + real'(trim_of(i)) - 7.5) > 0.0;
          if (vote_noise && ((cal_index % 4) == (i % 3) || (cal_index % 4) == 3))
            decisions[i] = ~decisions[i];
        end
        cal_index++;
        sample_good[index] = 1'b0;
        FINE <= #(FINE_DELAY) decisions;
      end else begin
        coarse_bits = '0;
        fine_bits = '0;
        for (int i = 1; i <= stim_k; i++) coarse_bits[i] = 1'b1;
        for (int i = 1; i <= stim_f; i++) fine_bits[i] = 1'b1;

        // Scatter the ones, since only their count may matter
        if (scramble) begin
          for (int n = 0; n < 20; n++) begin
            int a, b;
            logic bit_a;
            a = 1 + ($unsigned($random(seed)) % 15);
            b = 1 + ($unsigned($random(seed)) % 15);
            bit_a = coarse_bits[a];
            coarse_bits[a] = coarse_bits[b];
            coarse_bits[b] = bit_a;
            a = 1 + ($unsigned($random(seed)) % 7);
            b = 1 + ($unsigned($random(seed)) % 7);
            bit_a = fine_bits[a];
            fine_bits[a] = fine_bits[b];
            fine_bits[b] = bit_a;
          end
        end

        sample_k[index] = stim_k;
        sample_f[index] = stim_f;
        sample_good[index] = LADEN && search_done && laden_edges >= 2;
        COARSE <= #(COARSE_DELAY) coarse_bits;
        FINE <= #(FINE_DELAY) fine_bits;
      end
    end
  end

  // Watch the outputs after each rising edge
  always @(posedge CLK) begin
    int index;
    #0.5;
    if (checking) begin
      if (outputs_unknown()) begin
        unknown_errors++;
        if (unknown_errors < 5) $display("FAIL: unknown output at edge %0d", rise_count);
      end

      if (EN && !en_last) en_rise_at = rise_count;
      if (!EN && en_last) en_fall_at = rise_count;
      if (LADEN && !laden_last) laden_rise_at = rise_count;
      if (!LADEN && laden_last) laden_fall_at = rise_count;
      if (CAL && !cal_last) begin
        cal_rise_at = rise_count;
        cal_index = 0;
      end
      if (!CAL && cal_last) begin
        cal_fall_at = rise_count;
        search_done = 1'b1;
      end
      if (VALID && !valid_last) valid_rise_at = rise_count;
      if (RUN && !run_last) run_rise_at = rise_count;

      // Keep the conversion clock with EN once the search has started
      if ((cal_rise_at >= 0 || search_done) && RUN !== EN) begin
        run_errors++;
        if (run_errors < 5) $display("FAIL: RUN %b differs from EN %b at edge %0d", RUN, EN, rise_count);
      end
      if (HOLD && !hold_last) hold_rise_at = rise_count;
      if (!HOLD && hold_last) hold_fall_at = rise_count;
      laden_edges = LADEN ? laden_edges + 1 : 0;

      // Hold every valid code to its own sample
      if (VALID) begin
        index = (rise_count - 2) % HISTORY;
        if (!EN || !LADEN || CAL || !sample_taken[index] || !sample_good[index]) begin
          valid_errors++;
          if (valid_errors < 5) $display("FAIL: VALID at edge %0d flags a sample that is not good", rise_count);
        end else begin
          dout_checked++;
          seen_code[sample_k[index] * 8 + sample_f[index]] = 1'b1;
          if (DOUT != expected_code(sample_k[index], sample_f[index])) begin
            dout_errors++;
            if (dout_errors < 5)
              $display("FAIL: DOUT %0d for k %0d f %0d at edge %0d", DOUT, sample_k[index], sample_f[index], rise_count);
          end
        end
      end

      en_last = EN;
      laden_last = LADEN;
      cal_last = CAL;
      valid_last = VALID;
      hold_last = HOLD;
      run_last = RUN;
    end
  end

  task automatic edges(input int count);
    repeat (count) @(posedge CLK);
    #1;
  endtask

  task automatic apply_reset();
    clock_on = 1'b1;
    @(negedge CLK);
    RST_N = 1'b0;
    SLEEP = 1'b0;
    #1;
    check(!outputs_unknown(), "outputs known in reset");
    check(!EN && !LADEN && !CAL && !VALID && !HOLD && !RUN && all_trims() == '0, "reset values");
    search_done = 1'b0;
    laden_edges = 0;
    for (int i = 0; i < HISTORY; i++) begin
      sample_taken[i] = 1'b0;
      sample_good[i] = 1'b0;
    end
    en_rise_at = -1;
    en_fall_at = -1;
    laden_rise_at = -1;
    laden_fall_at = -1;
    cal_rise_at = -1;
    cal_fall_at = -1;
    valid_rise_at = -1;
    run_rise_at = -1;
    hold_rise_at = -1;
    hold_fall_at = -1;
    {en_last, laden_last, cal_last, valid_last, hold_last, run_last} = 6'b000000;
    repeat (3) @(negedge CLK);
    #2 RST_N = 1'b1;
    release_edge = rise_count;
    checking = 1'b1;
  endtask

  task automatic wait_valid(input int limit);
    int waited;
    waited = 0;
    while (!VALID && waited < limit) begin
      edges(1);
      waited++;
    end
  endtask

  task automatic check_trims(input string label);
    for (int i = 1; i <= 7; i++) begin
      int want;
      real residual;
      want = expected_trim(offset[i]);
      residual = offset[i] + real'(trim_of(i)) - 7.5;
      check(trim_of(i) == want,
            $sformatf("%s: slice %0d offset %0.2f steps, trim %0d, expected %0d", label, i, offset[i], trim_of(i), want));
      $display("  slice %0d: offset %5.2f steps, trim %2d, residual %5.2f steps", i, offset[i], trim_of(i), residual);
    end
  endtask

  task automatic cold_start(input string label);
    $display("%s", label);
    apply_reset();
    wait_valid(COLD_LIMIT + 20);
    edges(1);
    check(en_rise_at - release_edge == 1, $sformatf("%s: EN rose on edge %0d, expected 1", label, en_rise_at - release_edge));
    check(laden_rise_at - release_edge == 2, $sformatf("%s: LADEN rose on edge %0d, expected 2", label, laden_rise_at - release_edge));
    check(cal_rise_at - run_rise_at == 3,
          $sformatf("%s: RUN rose %0d clocks before CAL, expected 3", label, cal_rise_at - run_rise_at));
    check(cal_fall_at - cal_rise_at == SEARCH_CLOCKS,
          $sformatf("%s: CAL high for %0d clocks, expected %0d", label, cal_fall_at - cal_rise_at, SEARCH_CLOCKS));
    check(valid_rise_at - release_edge == COLD_CLOCKS,
          $sformatf("%s: VALID rose on edge %0d, expected %0d", label, valid_rise_at - release_edge, COLD_CLOCKS));
    check(valid_rise_at > 0 && valid_rise_at - release_edge <= COLD_LIMIT, $sformatf("%s: first valid code within %0d clocks", label, COLD_LIMIT));
    check(hold_rise_at < 0 && !HOLD, $sformatf("%s: HOLD low through the cold start", label));
    check(en_fall_at < 0 && laden_fall_at < 0, $sformatf("%s: EN and LADEN stayed high", label));
    $display("  VALID on edge %0d after reset release", valid_rise_at - release_edge);
    check_trims(label);
  endtask

  // Sweep every (k, f), one per sample
  task automatic code_sweep(input bit scattered);
    int checked_before;
    scramble = scattered;
    checked_before = dout_checked;
    for (int n = 0; n < 128; n++) begin
      @(posedge CLK);
      #1;
      stim_k = n / 8;
      stim_f = n % 8;
    end
    edges(4);
    check(dout_checked - checked_before >= 128, $sformatf("code sweep checked %0d codes", dout_checked - checked_before));
    scramble = 1'b0;
  endtask

  task automatic enter_sleep(input int limit, output int entry_edge);
    int waited;
    @(negedge CLK);
    SLEEP = 1'b1;
    waited = 0;
    while (EN && waited < limit) begin
      edges(1);
      waited++;
    end
    entry_edge = rise_count;
    @(negedge CLK);
    clock_on = 1'b0;
  endtask

  task automatic wake(output int wake_edge);
    #(PERIOD);
    SLEEP = 1'b0;
    #(PERIOD);
    wake_edge = rise_count;
    clock_on = 1'b1;
  endtask

  initial begin
    int sleep_edge, wake_edge, entry_edge;
    logic [27:0] saved_trims;

    $display("tb_estero_ctrl: starting");
    RST_N = 1'b0;
    #1;
    check(!outputs_unknown(), "outputs known at time zero in reset");

    // Cold start with offsets of both signs
    offset = '{0.4, -0.4, 2.7, -3.2, 6.9, -7.3, 0.9};
    vote_noise = 1'b0;
    cold_start("cold start, offsets of both signs");

    $display("code sweep, thermometer and scattered ones");
    code_sweep(1'b0);
    code_sweep(1'b1);
    for (int n = 0; n < 128; n++)
      check(seen_code[n], $sformatf("code for k %0d f %0d seen with VALID", n / 8, n % 8));

    // Mirrored offsets with one wrong vote in three
    offset = '{-0.4, 0.4, -2.7, 3.2, -6.9, 9.0, -9.0};
    vote_noise = 1'b1;
    cold_start("cold start, mirrored offsets and one wrong vote in each three");
    vote_noise = 1'b0;

    // Sleep request during the search
    offset = '{0.4, -0.4, 2.7, -3.2, 6.9, -7.3, 0.9};
    $display("sleep request during calibration, released before the start count");
    apply_reset();
    edges(10);
    SLEEP = 1'b1;
    edges(COLD_CLOCKS - 2 - SEARCH_CLOCKS - 10 + 5);
    check(CAL, "CAL high while SLEEP is requested in the search");
    SLEEP = 1'b0;
    wait_valid(COLD_LIMIT);
    edges(1);
    check(en_fall_at < 0 && laden_fall_at < 0 && hold_rise_at < 0, "sleep request in the search ignored");
    check(valid_rise_at - release_edge == COLD_CLOCKS, $sformatf("VALID on edge %0d after an ignored sleep request", valid_rise_at - release_edge));
    check_trims("search with sleep request");

    $display("sleep request held from the search on");
    apply_reset();
    edges(10);
    SLEEP = 1'b1;
    wait_valid(COLD_LIMIT + 20);
    check(valid_rise_at - release_edge == COLD_CLOCKS, "VALID rises once although SLEEP is held");
    edges(4);
    check(en_fall_at > valid_rise_at && laden_fall_at > valid_rise_at, "sleep entered only after VALID rose");
    check(en_fall_at - laden_fall_at == 1, "LADEN opens one clock before EN falls");
    check_trims("search with held sleep request");
    @(negedge CLK);
    clock_on = 1'b0;
    wake(wake_edge);
    edges(HOLDOFF + 10);
    check(hold_fall_at - wake_edge == CORE_CLOCKS, "HOLD released after the core count");

    // Sleep and wake with the clock stopped
    $display("sleep and wake, clock stopped for 100 us");
    saved_trims = all_trims();
    @(negedge CLK);
    SLEEP = 1'b1;
    sleep_edge = rise_count;
    edges(1);
    check(!VALID && !LADEN && HOLD && EN, "first edge: VALID low, LADEN open, HOLD high, EN still high");
    edges(1);
    check(!EN && !LADEN && !VALID && HOLD, "second edge: EN low, sleep complete");
    @(negedge CLK);
    clock_on = 1'b0;
    #(SLEEP_NS);
    check(!EN && !LADEN && !VALID && HOLD && !CAL, "state held with the clock stopped");
    check(all_trims() == saved_trims, "trim codes kept through sleep");
    wake(wake_edge);
    edges(1);
    check(EN && !LADEN && HOLD && !VALID, "first wake edge: EN high, LADEN still open");
    edges(1);
    check(EN && LADEN && HOLD, "second wake edge: LADEN closed");
    wait_valid(2 * WAKE_LIMIT);
    check(valid_rise_at - wake_edge == WAKE_CLOCKS, $sformatf("VALID on wake edge %0d, expected %0d", valid_rise_at - wake_edge, WAKE_CLOCKS));
    check(valid_rise_at - wake_edge <= WAKE_LIMIT, "first valid code within the wake limit");
    check(HOLD, "HOLD still high once VALID rises");
    edges(CORE_CLOCKS);
    check(hold_fall_at - wake_edge == CORE_CLOCKS, $sformatf("HOLD released on wake edge %0d, expected %0d", hold_fall_at - wake_edge, CORE_CLOCKS));
    check(all_trims() == saved_trims && !CAL, "trim codes kept after the wake");

    // Short wakes must still release HOLD
    $display("repeated short wakes, 40 clocks awake and 100 us asleep");
    enter_sleep(HOLDOFF + 10, entry_edge);
    for (int cycle = 1; cycle <= 5; cycle++) begin
      #(SLEEP_NS);
      wake(wake_edge);
      edges(40);
      enter_sleep(HOLDOFF + 10, entry_edge);
      check(hold_fall_at > wake_edge && hold_fall_at - wake_edge == CORE_CLOCKS,
            $sformatf("short wake %0d: HOLD released on wake edge %0d", cycle, hold_fall_at - wake_edge));
      check(en_fall_at - wake_edge == HOLDOFF + 2,
            $sformatf("short wake %0d: EN fell on wake edge %0d, expected %0d", cycle, en_fall_at - wake_edge, HOLDOFF + 2));
      check(valid_rise_at - wake_edge == WAKE_CLOCKS, $sformatf("short wake %0d: VALID on wake edge %0d", cycle, valid_rise_at - wake_edge));
      check(!EN && !LADEN && HOLD, $sformatf("short wake %0d: asleep again", cycle));
    end

    $display("sleep pulse inside the hold-off");
    #(SLEEP_NS);
    wake(wake_edge);
    edges(30);
    SLEEP = 1'b1;
    edges(20);
    SLEEP = 1'b0;
    edges(HOLDOFF + 20);
    check(en_fall_at < wake_edge && EN && VALID, "a sleep pulse that ends inside the hold-off is dropped");

    // Totals
    check(unknown_errors == 0, $sformatf("%0d edges with an unknown output", unknown_errors));
    check(valid_errors == 0, $sformatf("%0d edges with VALID on a sample that is not good", valid_errors));
    check(run_errors == 0, $sformatf("%0d edges with RUN apart from EN after the search began", run_errors));
    check(dout_errors == 0, $sformatf("%0d wrong codes under VALID", dout_errors));
    check(dout_checked > 600, $sformatf("%0d codes checked under VALID", dout_checked));
    $display("tb_estero_ctrl: %0d codes checked under VALID", dout_checked);

    if (failed != 0) $stop;
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
