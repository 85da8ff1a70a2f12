`timescale 1ns / 1ps

module trim_search_tb;

  localparam real PERIOD = 31.25;
  localparam int SYNC_CYCLES = 2;
  localparam int WAIT_CYCLES = 64;
  localparam int START_EDGE = SYNC_CYCLES + WAIT_CYCLES;
  localparam int DONE_EDGE = START_EDGE + 1 + 2 * 4;
  localparam int MAX_CYCLES = 128;
  localparam int HOLD_CYCLES = 8;
  localparam int EDGE_LIMIT = 40000;
  localparam logic [3:0] FIRST_CODE = 4'b1000;
  int offsets[4] = '{-3, -1, 2, 5};
  int reset_cuts[7] = '{1, 2, 30, START_EDGE, START_EDGE + 2, START_EDGE + 7, DONE_EDGE + 3};
  int mode_cuts[4] = '{1, 40, START_EDGE + 4, START_EDGE + 8};

  // the latch's decision follows its strobe by this much
  localparam real DEC_DELAY = 2.0;
  localparam real SETTLE = 0.01;
  localparam real GUARD = 1.0;

  localparam int SEARCH = 0;
  localparam int RESET = 1;
  localparam int PINS = 2;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       mode;
  logic [3:0] tpin;
  logic       dec = 1'b0;
  wire  [3:0] t;
  wire        done, en, chop, eqb, strobe;

  trim_search dut (
      .CLK(clk),
      .RST_N(rst_n),
      .MODE(mode),
      .TPIN(tpin),
      .DEC(dec),
      .T(t),
      .DONE(done),
      .EN(en),
      .CHOP(chop),
      .EQB(eqb),
      .STROBE(strobe)
  );

  int    failures = 0;
  int    x_outputs = 0;
  int    checks = 0;
  int    searches = 0;
  int    cycles = -1;
  bit    armed = 1'b0;
  string scene = "";

  // clock, duty taken at each rising edge
  bit  clock_running = 1'b0;
  real duty = 0.5;
  real high_time = PERIOD / 2;
  real low_time = PERIOD / 2;
  int  edges = 0;

  always begin
    wait (clock_running);
    high_time = duty * PERIOD;
    low_time  = PERIOD - high_time;
    edges++;
    if (edges > EDGE_LIMIT) begin
      $display("FAIL: the bench ran past %0d CLK cycles and was stopped", EDGE_LIMIT);
      $fatal(1);
    end
    clk = 1'b1;
    #(high_time);
    clk = 1'b0;
    #(low_time);
  end

  // detector: DEC high while the code under test lies below the balance
  int  balance = 0;
  int  offset = 0;
  int  strobes = 0;
  real strobe_rise = 0.0;

  always @(posedge strobe) begin
    strobes++;
    strobe_rise = $realtime;
    dec <= #(DEC_DELAY) (int'(t) + offset < balance);
  end

  // a pulse cut by RST_N or MODE is not judged here
  always @(negedge strobe) begin
    real width;
    width = $realtime - strobe_rise;
    if (rst_n === 1'b1 && mode === 1'b1 && (width > low_time + 0.001 || width < low_time - 0.001))
      fail($sformatf("%s: STROBE pulse of %.3f ns in a CLK low phase of %.3f ns", scene, width, low_time));
  end

  // Icarus 13 reports $isunknown of a concatenation of nets as 1 at the instant one of them changes, so the
  // reduction is used here
  always @(t or done or en or chop or eqb or strobe) begin
    if (armed && (^{t, done, en, chop, eqb, strobe}) === 1'bx) begin
      x_outputs++;
      $display("FAIL %0.3f ns, %s: an output went to X or Z (%s)", $realtime, scene, show({t, done, en, chop, eqb, strobe}));
    end
  end

  // reference search
  logic [3:0] under_test[4];
  logic [3:0] final_code;

  function automatic int answer(int balance_code, int offset_code);
    int code = balance_code - offset_code - 1;
    if (code < 0) return 0;
    if (code > 15) return 15;
    return code;
  endfunction

  task automatic plan();
    logic [3:0] code = 4'b0000;
    for (int position = 3; position >= 0; position--) begin
      code[position] = 1'b1;
      under_test[position] = code;
      if (!(int'(code) + offset < balance)) code[position] = 1'b0;
    end
    final_code = code;
  endtask

  // outputs as {T, DONE, EN, CHOP, EQB, STROBE}
  function automatic logic [8:0] want(int kind, int n, bit low_phase);
    int step, position;
    bit half_b;
    if (kind == RESET) return {FIRST_CODE, 5'b00000};
    if (kind == PINS) return {tpin, 5'b10000};
    if (n >= DONE_EDGE) return {final_code, 5'b10000};
    if (n < START_EDGE) return {FIRST_CODE, 5'b00000};
    if (n == START_EDGE) return {FIRST_CODE, 5'b01000};
    step = n - START_EDGE - 1;
    position = 3 - step / 2;
    half_b = step % 2;
    return {under_test[position], 1'b0, 1'b1, half_b, half_b, half_b & low_phase};
  endfunction

  function automatic string show(logic [8:0] outputs);
    return $sformatf("T=%b DONE=%b EN=%b CHOP=%b EQB=%b STROBE=%b", outputs[8:5], outputs[4], outputs[3], outputs[2],
                     outputs[1], outputs[0]);
  endfunction

  function automatic string point(int n, string what);
    return $sformatf("%s, cycle %0d, %s", scene, n, what);
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL %0.3f ns, %s", $realtime, what);
  endtask

  task automatic unknown(string name, string where);
    x_outputs++;
    $display("FAIL %0.3f ns, %s: %s is X or Z", $realtime, where, name);
  endtask

  task automatic compare(logic [8:0] expected, string where);
    logic [8:0] outputs = {t, done, en, chop, eqb, strobe};
    checks++;
    if ($isunknown(t)) unknown("T", where);
    if ($isunknown(done)) unknown("DONE", where);
    if ($isunknown(en)) unknown("EN", where);
    if ($isunknown(chop)) unknown("CHOP", where);
    if ($isunknown(eqb)) unknown("EQB", where);
    if ($isunknown(strobe)) unknown("STROBE", where);
    if (outputs !== expected) fail($sformatf("%s: expected %s, got %s", where, show(expected), show(outputs)));
  endtask

  // one CLK cycle from its rising edge, four looks at the outputs
  task automatic cycle(int kind, int n, bit change_pins, bit stop_in_low_phase);
    @(posedge clk);
    #(GUARD) compare(want(kind, n, 1'b0), point(n, "after the rising edge"));
    if (change_pins) begin
      #(high_time / 2 - GUARD) tpin = tpin + 4'd5;
      #(SETTLE) compare(want(kind, n, 1'b0), point(n, "at once after a TPIN change"));
      #(high_time / 2 - GUARD - SETTLE) compare(want(kind, n, 1'b0), point(n, "before the falling edge"));
    end else begin
      #(high_time - 2 * GUARD) compare(want(kind, n, 1'b0), point(n, "before the falling edge"));
    end
    @(negedge clk);
    #(GUARD) compare(want(kind, n, 1'b1), point(n, "after the falling edge"));
    if (!stop_in_low_phase) #(low_time - 2 * GUARD) compare(want(kind, n, 1'b1), point(n, "before the rising edge"));
  endtask

  // reset asserted where the bench stands, with the duty of the next search
  task automatic reset_now(string name, int count, real new_duty);
    scene = name;
    rst_n = 1'b0;
    #(SETTLE) compare(want(RESET, 0, 1'b0), point(0, "at once after RST_N fell"));
    duty = new_duty;
    for (int n = 1; n <= count; n++) cycle(RESET, n, 1'b0, 1'b0);
  endtask

  task automatic mode_low_now(string name, int count);
    scene = name;
    mode = 1'b0;
    #(SETTLE) compare(want(PINS, 0, 1'b0), point(0, "at once after MODE fell"));
    for (int n = 1; n <= count; n++) cycle(PINS, n, 1'b1, 1'b0);
  endtask

  // release by RST_N or MODE in the low phase, then every cycle against the reference; abort_at >= 0 leaves
  // the search in the low phase of that cycle
  task automatic search(string name, int new_balance, int new_offset, bit by_mode, int abort_at, bit measure);
    int first_done = -1;
    int strobes_before;
    int last = abort_at >= 0 ? abort_at : MAX_CYCLES + HOLD_CYCLES;
    balance = new_balance;
    offset  = new_offset;
    plan();
    scene = $sformatf("%s (balance %0d, offset %0d, duty %0.2f)", name, balance, offset, duty);
    searches++;

    // start the latch at the wrong first decision
    dec = !(int'(FIRST_CODE) + offset < balance);
    strobes_before = strobes;

    @(negedge clk);
    #(low_time / 2);
    if (by_mode) mode = 1'b1;
    else rst_n = 1'b1;
    #(SETTLE) compare(want(SEARCH, 0, 1'b1), point(0, "at once after the release"));

    for (int n = 1; n <= last; n++) begin
      cycle(SEARCH, n, 1'b0, n == abort_at);
      if (first_done < 0 && done === 1'b1) first_done = n;
      // a settled code must ignore the detector
      if (first_done >= 0 && n > first_done) dec = !dec;
    end
    if (abort_at >= 0) return;

    if (first_done < 0) fail($sformatf("%s: DONE did not rise within %0d cycles of the release", scene, last));
    else if (first_done > MAX_CYCLES)
      fail($sformatf("%s: DONE rose %0d cycles after the release, more than %0d", scene, first_done, MAX_CYCLES));
    if (t !== 4'(answer(balance, offset)))
      fail($sformatf("%s: settled at T=%0d, the answer is %0d", scene, t, answer(balance, offset)));
    if (strobes - strobes_before != 4)
      fail($sformatf("%s: %0d STROBE pulses in the search, 4 expected", scene, strobes - strobes_before));
    if (measure) cycles = first_done;
  endtask

  initial begin
    // driven after time zero so that the falling edge of RST_N is not lost to the start-up race
    #1;

    // reset before any CLK edge
    scene = "reset before the first CLK edge";
    mode  = 1'b1;
    tpin  = 4'b0110;
    rst_n = 1'b0;
    #(SETTLE) armed = 1'b1;
    compare(want(RESET, 0, 1'b0), point(0, "RST_N low"));
    #5 mode = 1'b0;
    #(SETTLE) compare(want(PINS, 0, 1'b0), point(0, "MODE low"));
    #5 tpin = 4'b1011;
    #(SETTLE) compare(want(PINS, 0, 1'b0), point(0, "TPIN changed"));
    #5 mode = 1'b1;
    #(SETTLE) compare(want(RESET, 0, 1'b0), point(0, "MODE high again"));
    #5 clock_running = 1'b1;

    // reset with CLK running, MODE high then low
    scene = "reset with CLK running";
    for (int n = 1; n <= 8; n++) cycle(RESET, n, 1'b0, 1'b0);
    mode = 1'b0;
    scene = "reset with CLK running, MODE low";
    for (int n = 1; n <= 4; n++) cycle(PINS, n, 1'b1, 1'b0);
    mode = 1'b1;
    scene = "reset with CLK running, MODE high again";
    for (int n = 1; n <= 3; n++) cycle(RESET, n, 1'b0, 1'b0);
    search("first search from power-up", 9, 0, 1'b0, -1, 1'b1);

    // every balance
    for (int k = 0; k <= 16; k++) begin
      reset_now("reset between searches", 3, 0.5);
      search("balance sweep", k, 0, 1'b0, -1, 1'b0);
    end

    // detector offsets
    foreach (offsets[i]) begin
      for (int k = 0; k <= 16; k++) begin
        reset_now("reset between searches", 3, 0.5);
        search("offset sweep", k, offsets[i], 1'b0, -1, 1'b0);
      end
    end

    // duty at both ends of its range
    for (int k = 0; k <= 16; k++) begin
      reset_now("reset into 45 % duty", 3, 0.45);
      search("45 % duty", k, k % 3 - 1, 1'b0, -1, 1'b0);
    end
    for (int k = 0; k <= 16; k++) begin
      reset_now("reset into 55 % duty", 3, 0.55);
      search("55 % duty", k, k % 3 - 1, 1'b0, -1, 1'b0);
    end

    // reset within a search, then a whole search
    foreach (reset_cuts[i]) begin
      reset_now("reset between searches", 3, i % 2 ? 0.45 : 0.55);
      search($sformatf("search cut by reset at cycle %0d", reset_cuts[i]), 11, 0, 1'b0, reset_cuts[i], 1'b0);
      reset_now($sformatf("reset at cycle %0d of a search", reset_cuts[i]), 2, 0.5);
      search("search after a reset cut", 3 + 2 * i, i - 3, 1'b0, -1, 1'b0);
    end

    // MODE low through the reset release, then the search by MODE
    reset_now("reset before MODE low", 2, 0.5);
    mode_low_now("MODE low in reset", 3);
    @(negedge clk);
    #(low_time / 2) rst_n = 1'b1;
    scene = "MODE low out of reset";
    for (int n = 1; n <= 20; n++) cycle(PINS, n, 1'b1, 1'b0);
    search("search started by MODE", 6, 0, 1'b1, -1, 1'b0);

    // MODE falling within a search or after it, then rising again
    foreach (mode_cuts[i]) begin
      reset_now("reset between searches", 3, 0.5);
      search($sformatf("search cut by MODE at cycle %0d", mode_cuts[i]), 13, 0, 1'b0, mode_cuts[i], 1'b0);
      mode_low_now($sformatf("MODE low from cycle %0d of a search", mode_cuts[i]), 6);
      search("search by MODE after a cut", 2 + 4 * i, 1 - i, 1'b1, -1, 1'b0);
    end
    mode_low_now("MODE low after DONE", 6);
    search("search by MODE after DONE", 16, 0, 1'b1, -1, 1'b0);

    $display("searches = %0d", searches);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    if (cycles >= 0) $display("cycles = %0d", cycles);
    else fail("the first search never settled, so its cycles were not counted");
    $finish;
  end

endmodule
