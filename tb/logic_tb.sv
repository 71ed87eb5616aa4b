// Self-checking testbench of the column sequencer around a behavioural column.

`timescale 1ns / 1ps

module logic_tb;

  // COLUMN MODEL
  // Offsets are in uV at the OTA input. With a step of 420 uV, a gain of 340 and
  // 37.4 mV at the latch, the latch offset referred to the input is exactly 110 uV
  // (0.26 of a step), so every code boundary falls on a whole uV.
  localparam int PERIOD = 200;                  // ns, 5 MHz
  localparam int STEP_UV = 420;
  localparam int GAIN = 340;                    // integration gain over eight clocks
  localparam int LATCH_UV = 37_400;             // latch offset at the latch input
  localparam int CODE_MIN = -32;
  localparam int CODE_MAX = 31;
  localparam int CAL_CLOCKS = 57;
  localparam int DECISIONS = 6;
  localparam int INTEGRATION_NS = 1_500;        // S3 open to the strobe, 7.5 clocks

  logic       clk = 1'b0;
  logic       rst_n, col_rst, read_req, dec;
  logic       s1, s2, s3, lclk, cmsel, half, cal_done;
  logic [5:0] u;

  reeva_ctrl dut (.*);

  int  offset_uv;                               // OTA offset of the current case
  int  latch_uv;                                // latch offset of the current run
  int  latch_uv_of[2] = '{LATCH_UV, 0};          // one run with it, one without
  bit  clock_on;
  int  failures;
  int  checks;

  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  function automatic int code_of(logic [5:0] word);
    return int'(word) - 32;
  endfunction

  function automatic void fail(string message);
    failures++;
    $display("failed at %0.0f ns: %s", $realtime, message);
  endfunction

  function automatic void check(bit ok, string message);
    checks++;
    if (!ok) fail(message);
  endfunction

  // LATCH
  // The half-step unit lowers the trim by half a step during the search, so the
  // latch compares the offset with c - 0.5 steps. Exactly zero reads as a low.
  longint latch_in;

  always @(posedge lclk) begin
    latch_in = longint'(offset_uv - STEP_UV * code_of(u) + (half ? STEP_UV / 2 : 0)) * GAIN
             + latch_uv;
    #1 dec = latch_in > 0;
  end

  // SWITCH WATCH
  // S2 must never be closed with S1 or S3, and a switch closes at least half a clock
  // after a conflicting one opened, on the opposite edge.
  realtime s1_opened = -1e9, s2_opened = -1e9, s3_opened = -1e9;

  always @(s1, s2, s3)
    if (s2 !== 1'b0 && (s1 !== 1'b0 || s3 !== 1'b0))
      fail($sformatf("S2 closed with S1 or S3 (s1 %b, s2 %b, s3 %b)", s1, s2, s3));

  always @(negedge s1) s1_opened = $realtime;
  always @(negedge s2) s2_opened = $realtime;
  always @(negedge s3) s3_opened = $realtime;

  // The gaps are judged 1 ps after the closing edge, once a switch opened at the
  // same time has been seen.
  always @(posedge s2) begin : s2_gap
    realtime closed;
    closed = $realtime;
    #0.001 check(closed - s1_opened >= PERIOD / 2 && closed - s3_opened >= PERIOD / 2,
                 "S2 closed less than half a clock after S1 or S3 opened");
  end

  always @(posedge s1) begin : s1_gap
    realtime closed;
    closed = $realtime;
    #0.001 check(closed - s2_opened >= PERIOD / 2, "S1 closed less than half a clock after S2 opened");
  end

  always @(posedge s3) begin : s3_gap
    realtime closed;
    closed = $realtime;
    #0.001 check(closed - s2_opened >= PERIOD / 2, "S3 closed less than half a clock after S2 opened");
  end

  // INTEGRATION WATCH
  // Every strobe ends 7.5 clocks of integration (S1 closed, S2 and S3 open) with the
  // trial code and the half step held since S3 opened.
  realtime trim_changed, s1_changed;
  int      strobes;

  always @(u, half) trim_changed = $realtime;
  always @(s1) s1_changed = $realtime;

  always @(posedge lclk) begin
    strobes++;
    check(s1 === 1'b1 && s2 === 1'b0 && s3 === 1'b0,
          $sformatf("strobe outside integration (s1 %b, s2 %b, s3 %b)", s1, s2, s3));
    check($realtime - s3_opened == INTEGRATION_NS,
          $sformatf("integration of %0.0f ns, not %0d", $realtime - s3_opened, INTEGRATION_NS));
    check(trim_changed <= s3_opened && s1_changed <= s3_opened,
          "trim code, half step or S1 changed during the integration");
  end

  // STIMULUS
  // Inputs change 50 ns after a rising edge, away from both clock edges.
  task automatic clocks(int count);
    repeat (count) @(posedge clk);
    #50;
  endtask

  task automatic expect_mode(string name, logic e1, logic e2, logic e3, logic ecmsel, int ecode);
    check(s1 === e1 && s2 === e2 && s3 === e3 && cmsel === ecmsel && code_of(u) == ecode
          && half === 1'b0 && lclk === 1'b0,
          $sformatf("%s: s1 %b s2 %b s3 %b cmsel %b code %0d half %b lclk %b, expected %b %b %b %b %0d 0 0",
                    name, s1, s2, s3, cmsel, code_of(u), half, lclk, e1, e2, e3, ecmsel, ecode));
  endtask

  // Reset with a read at code 0, calibration, amplify, and a read at the final code.
  task automatic calibrate(int offset, output int code);
    realtime first_edge, done_at;

    offset_uv = offset;
    rst_n = 1'b0;
    read_req = 1'b1;
    clocks(10);
    expect_mode("read under reset", 1'b0, 1'b1, 1'b0, 1'b1, 0);
    check(cal_done === 1'b0, "cal_done high under reset");

    read_req = 1'b0;
    clocks(6);
    expect_mode("sample under reset", 1'b1, 1'b0, 1'b1, 1'b0, 0);

    strobes = 0;
    rst_n = 1'b1;
    @(posedge clk) first_edge = $realtime;
    fork
      @(posedge cal_done) done_at = $realtime;
      begin
        repeat (CAL_CLOCKS + 10) @(posedge clk);
        done_at = -1;
      end
    join_any
    disable fork;

    if (done_at < 0) begin
      fail($sformatf("offset %0d uV: cal_done never rose", offset));
      code = 999;
      return;
    end
    check(done_at - first_edge == CAL_CLOCKS * PERIOD,
          $sformatf("offset %0d uV: cal_done %0.0f ns after the first edge, not %0d clocks",
                    offset, done_at - first_edge, CAL_CLOCKS));
    check(strobes == DECISIONS, $sformatf("offset %0d uV: %0d strobes", offset, strobes));
    code = code_of(u);

    clocks(3);
    expect_mode("amplify after calibration", 1'b0, 1'b0, 1'b0, 1'b0, code);
    read_req = 1'b1;
    clocks(10);
    expect_mode("read after calibration", 1'b0, 1'b1, 1'b0, 1'b1, code);
    read_req = 1'b0;
    clocks(2);
  endtask

  // Nearest code to the offset plus the latch offset over the gain, clamped to the
  // range. At an exact boundary the lower code is also accepted.
  task automatic calibrate_and_check(int offset);
    longint number, twice, span, nearest;
    int     code, lower, upper;
    bit     tie;

    number = longint'(offset) * GAIN + latch_uv;
    span = longint'(STEP_UV) * GAIN;
    twice = 2 * number + span;
    nearest = twice / (2 * span);
    if (twice % (2 * span) != 0 && twice < 0) nearest--;
    tie = twice % (2 * span) == 0;
    upper = nearest > CODE_MAX ? CODE_MAX : nearest < CODE_MIN ? CODE_MIN : int'(nearest);
    lower = tie ? (nearest - 1 > CODE_MAX ? CODE_MAX : nearest - 1 < CODE_MIN ? CODE_MIN
                   : int'(nearest - 1)) : upper;

    calibrate(offset, code);
    check(code == upper || code == lower,
          $sformatf("latch offset %0d uV, offset %0d uV: code %0d, expected %0d%s",
                    latch_uv / GAIN, offset, code, upper,
                    tie ? $sformatf(" or %0d", lower) : ""));
  endtask

  // RESET AND READ EPISODES
  // Reset entries with the clock running, in every mode and with read_req either way,
  // and read episodes under reset. The switch watches judge them.
  task automatic episodes();
    int code;

    rst_n = 1'b1;
    read_req = 1'b0;
    clocks(20);                                 // mid-search, integrating
    read_req = 1'b1;
    rst_n = 1'b0;
    clocks(4);
    expect_mode("read after reset entry while integrating", 1'b0, 1'b1, 1'b0, 1'b1, 0);
    read_req = 1'b0;
    clocks(4);
    expect_mode("sample after read under reset", 1'b1, 1'b0, 1'b1, 1'b0, 0);
    read_req = 1'b1;
    clocks(4);
    rst_n = 1'b1;
    clocks(80);
    check(cal_done === 1'b1, "no calibration after a release with read_req high");
    clocks(2);
    expect_mode("read after a calibration released in read", 1'b0, 1'b1, 1'b0, 1'b1,
                code_of(u));
    rst_n = 1'b0;
    clocks(4);
    expect_mode("read after reset entry while reading", 1'b0, 1'b1, 1'b0, 1'b1, 0);
    read_req = 1'b0;
    rst_n = 1'b1;
    clocks(80);
    col_rst = 1'b1;
    clocks(2);
    code = code_of(u);
    expect_mode("column reset after calibration", 1'b1, 1'b0, 1'b1, 1'b0, code);
    rst_n = 1'b0;
    clocks(4);
    expect_mode("sample after reset entry from column reset", 1'b1, 1'b0, 1'b1, 1'b0, 0);
    col_rst = 1'b0;
  endtask

  // RUN
  initial begin
    int boundary;

    failures = 0;
    checks = 0;
    rst_n = 1'b1;
    col_rst = 1'b0;
    read_req = 1'b0;
    dec = 1'b0;
    offset_uv = 0;
    latch_uv = 0;
    #1 rst_n = 1'b0;
    #50 clock_on = 1'b1;
    clocks(2);

    foreach (latch_uv_of[run]) begin
      latch_uv = latch_uv_of[run];
      for (int level = CODE_MIN - 1; level <= CODE_MAX + 1; level++) begin
        boundary = STEP_UV * level + STEP_UV / 2 - latch_uv / GAIN;
        calibrate_and_check(STEP_UV * level);
        calibrate_and_check(STEP_UV * level + STEP_UV * 4 / 10);   // design review, finding 13
        calibrate_and_check(STEP_UV * level + STEP_UV * 9 / 10);   // design review, finding 1
        calibrate_and_check(boundary - 1);
        calibrate_and_check(boundary);
        calibrate_and_check(boundary + 1);
      end
    end

    latch_uv = LATCH_UV;
    episodes();

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
