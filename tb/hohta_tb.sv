`timescale 1ns/1ps

module hohta_tb;

  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] TRIM   = 4'h4;
  localparam logic [3:0] STATUS = 4'h8;
  localparam logic [3:0] SETTLE = 4'hC;

  localparam logic [31:0] RANGE_BIT = 32'h1;
  localparam logic [31:0] IE_BIT    = 32'h2;
  localparam logic [31:0] START_BIT = 32'h4;
  localparam logic [31:0] TEST_BIT  = 32'h8;

  localparam logic [31:0] ALARM_BIT = 32'h01;
  localparam logic [31:0] FLAG_BIT  = 32'h02;
  localparam logic [31:0] BUSY_BIT  = 32'h04;
  localparam logic [31:0] DONE_BIT  = 32'h08;
  localparam logic [31:0] FAIL_BIT  = 32'h10;
  localparam logic [31:0] TEST_DONE_BIT    = 32'h20;
  localparam logic [31:0] TEST_FAIL_BIT    = 32'h40;
  localparam logic [31:0] TEST_NOT_RUN_BIT = 32'h80;
  localparam logic [31:0] TEST_BITS = TEST_DONE_BIT | TEST_FAIL_BIT | TEST_NOT_RUN_BIT;

  localparam real CLOCK_NS = 20.0;
  localparam real DWELL_NS = 32 * 64 * CLOCK_NS;
  localparam real STEP_C   = 0.91;
  localparam real SETTLED_US = 20.0;

  logic        clk = 1'b0;
  logic        por_n = 1'b0;
  logic        rst_n = 1'b0;
  logic        bus_sel = 1'b0;
  logic        bus_write = 1'b0;
  logic [3:0]  bus_addr = '0;
  logic [31:0] bus_wdata = '0;
  logic [31:0] bus_rdata;
  logic        irq;
  logic        alarm;
  logic [4:0]  trim;
  logic        range_sel;
  logic        test;
  logic        alarm_wake;
  logic        clk_req;

  real vdd = 0.0;
  real vref = 0.0;
  real die = 85.0;
  real shift = 0.0;
  logic diode_open = 1'b0;
  bit  clock_running = 1'b1;
  real request_rise = 0.0;
  real request_length = -1.0;

  int  failures = 0;
  bit  watching = 1'b0;
  bit  unknown_seen = 1'b0;
  bit  hold_selects = 1'b0;
  bit  hold_alarm = 1'b0;
  real written_at;

  always #(CLOCK_NS / 2) clk = clock_running ? ~clk : clk;

  hohta_ctrl ctrl (
    .clk       (clk),
    .por_n     (por_n),
    .rst_n     (rst_n),
    .bus_sel   (bus_sel),
    .bus_write (bus_write),
    .bus_addr  (bus_addr),
    .bus_wdata (bus_wdata),
    .bus_rdata (bus_rdata),
    .irq       (irq),
    .alarm     (alarm),
    .trim      (trim),
    .range_sel (range_sel),
    .test      (test),
    .alarm_wake(alarm_wake),
    .clk_req   (clk_req)
  );

  hohta macro (
    .VDD         (vdd),
    .VSS         (0.0),
    .VREF        (vref),
    .TRIM        (trim),
    .RANGE       (range_sel),
    .TEST        (test),
    .ALARM       (alarm),
    .temperature (die),
    .trip_shift  (shift),
    .diode_open  (diode_open)
  );

  task automatic check(input bit ok, input string why);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f us: %s", $realtime / 1000.0, why);
    end
  endtask

  // unknown outputs, one failure for each stretch of cycles. the xor
  // reduction stands in for $isunknown, which Icarus 13 gets wrong on
  // some concatenations
  always @(negedge clk) begin
    if (watching) begin
      if ((^{bus_rdata, irq, trim, range_sel, test, alarm_wake, clk_req, alarm}) === 1'bx) begin
        if (!unknown_seen)
          check(1'b0, $sformatf("unknown output: rdata %h irq %b trim %b range %b test %b wake %b clk_req %b alarm %b",
                                bus_rdata, irq, trim, range_sel, test, alarm_wake, clk_req, alarm));
        unknown_seen = 1'b1;
      end else begin
        unknown_seen = 1'b0;
      end
    end
  end

  // the macro output is known from time 0, before any supply
  initial begin
    #0.001;
    check((^alarm) !== 1'bx, "macro alarm unknown at time 0");
  end

  always @(alarm)
    if ((^alarm) === 1'bx)
      check(1'b0, "macro alarm unknown");

  always @(trim or range_sel)
    if (hold_selects)
      check(1'b0, $sformatf("trim or range moved under system reset (trim %0d range %b)", trim, range_sel));

  always @(negedge alarm)
    if (hold_alarm)
      check(1'b0, "alarm dropped across a system reset");

  // the wake-up is the alarm, masked exactly while a sequence keeps the clock
  always @(alarm or clk_req or alarm_wake) begin
    #0.001;
    if (watching)
      check(alarm_wake === (alarm & ~clk_req),
            $sformatf("alarm_wake %b with alarm %b and clk_req %b", alarm_wake, alarm, clk_req));
  end

  always @(posedge clk_req)
    request_rise = $realtime;

  always @(negedge clk_req)
    if (watching)
      request_length = $realtime - request_rise;

  task automatic expect_request(input real dwells, input string what);
    check(request_length > dwells * DWELL_NS - 1.0 && request_length < dwells * DWELL_NS + 1.0,
          $sformatf("%s: clk_req high for %0.3f us, expected %0.3f us",
                    what, request_length / 1000.0, dwells * DWELL_NS / 1000.0));
    request_length = -1.0;
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [31:0] data);
    @(negedge clk);
    bus_sel = 1'b1;
    bus_write = 1'b1;
    bus_addr = addr;
    bus_wdata = data;
    @(posedge clk);
    written_at = $realtime;
    @(negedge clk);
    bus_sel = 1'b0;
    bus_write = 1'b0;
    bus_wdata = '0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [31:0] data);
    @(negedge clk);
    bus_sel = 1'b1;
    bus_write = 1'b0;
    bus_addr = addr;
    @(negedge clk);
    bus_sel = 1'b0;
    data = bus_rdata;
  endtask

  task automatic expect_reg(input logic [3:0] addr, input logic [31:0] mask,
                            input logic [31:0] value, input string what);
    logic [31:0] data;
    read_reg(addr, data);
    check((data & mask) === value,
          $sformatf("%s: register %h reads %h under mask %h, expected %h", what, addr, data & mask, mask, value));
  endtask

  task automatic wait_us(input real us);
    #(us * 1000.0);
  endtask

  task automatic ramp_vdd(input real from, input real to, input real us);
    int steps;
    steps = int'(us * 10.0);
    for (int i = 1; i <= steps; i++) begin
      #100;
      vdd = from + (to - from) * i / steps;
      vref = vdd < 1.2 ? vdd : 1.2;
    end
  endtask

  function automatic real set_point(input int code, input real part_shift);
    return 85.0 - (code - 16) * STEP_C + part_shift;
  endfunction

  // first code whose set point is at or below the die, 32 if none
  function automatic int expected_code(input real part_shift);
    for (int code = 0; code < 32; code++)
      if (set_point(code, part_shift) <= die)
        return code;
    return 32;
  endfunction

  // search from code 16 on a part shifted by part_shift, sampled mid-dwell
  task automatic search(input real part_shift, input bit keep_range, input bit write_trim_during);
    logic [31:0] status, data;
    int          code, dwells, final_code;
    real         start;
    string       part;

    part = $sformatf("part shifted %0.1f C", part_shift);
    shift = part_shift;
    code = expected_code(part_shift);
    dwells = code == 0 ? 2 : code == 32 ? 33 : code + 2;
    final_code = code == 32 ? 31 : code;

    write_reg(CTRL, 32'h0);
    write_reg(TRIM, 32'd16);
    wait_us(SETTLED_US);
    check(alarm == (set_point(16, part_shift) <= die), {part, ": alarm at code 16 before the search"});

    write_reg(CTRL, START_BIT | (keep_range ? RANGE_BIT : 32'h0));
    start = written_at;
    check(clk_req && request_rise == start, {part, ": clk_req not raised with the search"});

    for (int k = 0; k < dwells; k++) begin
      #(start + (k + 0.5) * DWELL_NS - $realtime);
      check(trim == (k < 2 ? 0 : k - 1) && range_sel == (k == 0),
            $sformatf("%s: dwell %0d applies code %0d range %b", part, k, trim, range_sel));
      read_reg(STATUS, status);
      check(status[2] === 1'b1, $sformatf("%s: not busy in dwell %0d", part, k));
      if (write_trim_during && k == 3) begin
        write_reg(TRIM, 32'd27);
        expect_reg(TRIM, 32'h1F, k - 1, {part, ": trim register during the search"});
      end
    end

    #(start + (dwells + 0.5) * DWELL_NS - $realtime);
    read_reg(STATUS, status);
    check((status & (BUSY_BIT | DONE_BIT | FAIL_BIT)) === (code == 0 || code == 32 ? FAIL_BIT : DONE_BIT),
          $sformatf("%s: status %h after %0d dwells", part, status, dwells));
    check(trim == final_code, $sformatf("%s: search left code %0d, expected %0d", part, trim, final_code));
    expect_reg(TRIM, 32'h1F, final_code, {part, ": trim register after the search"});
    check(range_sel == keep_range, $sformatf("%s: range %b after the search", part, range_sel));
    expect_request(dwells, part);
    expect_reg(CTRL, RANGE_BIT, keep_range ? RANGE_BIT : 32'h0, {part, ": control range after the search"});
    if (code != 32 && !keep_range)
      check(alarm, {part, ": alarm low at the code found"});
  endtask

  // one self-test from a settled part: TEST for one dwell, then two dwells
  // of re-decision; refused parts must not raise TEST at all
  task automatic self_test(input string part, input logic [31:0] expected);
    logic [31:0] status;
    real         start;
    bit          runs;

    runs = expected != TEST_NOT_RUN_BIT;
    write_reg(CTRL, TEST_BIT | IE_BIT);
    start = written_at;
    if (!runs) begin
      repeat (4) @(negedge clk);
      check(!test && !clk_req, {part, ": a refused self-test raised TEST or clk_req"});
      read_reg(STATUS, status);
      check((status & (TEST_BITS | BUSY_BIT)) === TEST_NOT_RUN_BIT,
            $sformatf("%s: status %h after a refused self-test", part, status));
      return;
    end

    check(clk_req && request_rise == start, {part, ": clk_req not raised with the self-test"});
    #(start + 0.5 * DWELL_NS - $realtime);
    check(test, {part, ": TEST low in the first dwell"});
    check(alarm == !diode_open, $sformatf("%s: alarm %b during the self-test", part, alarm));
    check(!alarm_wake, {part, ": alarm_wake during the self-test"});
    read_reg(STATUS, status);
    check((status & (BUSY_BIT | FLAG_BIT)) === BUSY_BIT,
          $sformatf("%s: status %h during the self-test", part, status));
    check(!irq, {part, ": interrupt during the self-test"});
    #(start + 1.5 * DWELL_NS - $realtime);
    check(!test, {part, ": TEST high in the second dwell"});
    #(start + 3.5 * DWELL_NS - $realtime);
    read_reg(STATUS, status);
    check((status & (TEST_BITS | BUSY_BIT | FLAG_BIT)) === expected,
          $sformatf("%s: status %h after the self-test, expected %h", part, status, expected));
    check(!irq, {part, ": interrupt after the self-test"});
    expect_request(3.0, part);
  endtask

  initial begin
    logic [31:0] data;

    // power-up at code 16, die inside the band of code 4
    die = 85.0;
    shift = -10.0;
    ramp_vdd(0.0, 1.8, 10.0);
    wait_us(1.0);
    rst_n = 1'b1;
    por_n = 1'b1;
    watching = 1'b1;

    check(!alarm, "alarm high before rdy");
    check(trim == 16 && range_sel == 0, "trim or range not at reset values");
    expect_reg(CTRL, 32'hFFFF_FFFF, 32'h0, "control reset value");
    expect_reg(TRIM, 32'hFFFF_FFFF, 32'd16, "trim reset value");
    expect_reg(SETTLE, 32'hFFFF_FFFF, 32'd32, "settle reset value");
    expect_reg(STATUS, 32'hFFFF_FFFE, 32'h0, "status reset value");
    check(!irq, "interrupt after power-on reset");
    wait_us(10.0);
    check(!alarm, "alarm high before rdy");
    wait_us(SETTLED_US);
    check(alarm, "alarm low at code 16 on a part tripping at 75 C");

    check(set_point(4, shift) > die && set_point(4, shift) - 6.35 < die, "code 4 does not hold the die inside its band");
    write_reg(TRIM, 32'd4);
    wait_us(SETTLED_US);
    check(!alarm, "alarm stays high after loading a code whose band holds the die");
    wait_us(100.0);
    check(!alarm, "alarm returns after loading a code whose band holds the die");
    expect_reg(STATUS, ALARM_BIT, 32'h0, "synchronised alarm after loading code 4");

    // system reset keeps trim and range, and the alarm with them
    write_reg(TRIM, 32'd9);
    write_reg(SETTLE, 32'd20);
    write_reg(CTRL, IE_BIT);
    wait_us(SETTLED_US);
    check(alarm, "alarm low at code 9 on a part tripping at 81.3 C");
    check(irq, "interrupt missing before the system reset");
    hold_selects = 1'b1;
    hold_alarm = 1'b1;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (5) @(negedge clk);
    check(!irq, "interrupt under system reset");
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    expect_reg(TRIM, 32'hFFFF_FFFF, 32'd9, "trim after system reset");
    expect_reg(CTRL, 32'hFFFF_FFFF, 32'h0, "control after system reset");
    expect_reg(SETTLE, 32'hFFFF_FFFF, 32'd32, "settle after system reset");
    wait_us(SETTLED_US);
    hold_selects = 1'b0;
    hold_alarm = 1'b0;
    check(trim == 9 && range_sel == 0, "trim or range lost in system reset");

    write_reg(CTRL, RANGE_BIT);
    hold_selects = 1'b1;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    hold_selects = 1'b0;
    expect_reg(CTRL, RANGE_BIT, RANGE_BIT, "range after system reset");

    @(negedge clk);
    por_n = 1'b0;
    repeat (3) @(negedge clk);
    check(trim == 16 && range_sel == 0, "power-on reset leaves trim or range");
    por_n = 1'b1;
    expect_reg(TRIM, 32'hFFFF_FFFF, 32'd16, "trim after power-on reset");
    expect_reg(CTRL, 32'hFFFF_FFFF, 32'h0, "control after power-on reset");

    // supply dip below the check
    wait_us(SETTLED_US);
    check(alarm, "alarm low at code 16 before the dip");
    ramp_vdd(1.8, 1.2, 1.0);
    wait_us(0.2);
    check(!alarm, "alarm high with the supply below its check");
    wait_us(20.0);
    ramp_vdd(1.2, 1.8, 1.0);
    wait_us(10.0);
    check(!alarm, "alarm high before rdy after the dip");
    wait_us(SETTLED_US);
    check(alarm, "alarm missing after the dip");

    // range change on a hot die
    shift = 0.0;
    die = 121.0;
    wait_us(SETTLED_US);
    check(alarm, "alarm low at 121 C on the 85 C range");
    write_reg(CTRL, RANGE_BIT);
    wait_us(SETTLED_US);
    check(!alarm, "alarm stays high at 121 C after selecting 125 C");
    die = 100.0;
    wait_us(SETTLED_US);
    check(!alarm, "alarm high at 100 C on the 125 C range");
    write_reg(CTRL, 32'h0);
    wait_us(SETTLED_US);
    check(alarm, "alarm missing at 100 C after selecting 85 C");

    // sticky flag and interrupt
    expect_reg(STATUS, ALARM_BIT | FLAG_BIT, ALARM_BIT | FLAG_BIT, "flag with the alarm high");
    check(!irq, "interrupt with the enable clear");
    write_reg(CTRL, IE_BIT);
    @(negedge clk);
    check(irq, "interrupt missing with flag and enable set");
    write_reg(STATUS, FLAG_BIT);
    expect_reg(STATUS, FLAG_BIT, FLAG_BIT, "flag cleared while the alarm is high");
    die = 80.0;
    wait_us(SETTLED_US);
    check(alarm, "alarm released at 80 C, inside the band of the 85 C range");
    die = 70.0;
    wait_us(SETTLED_US);
    check(!alarm, "alarm high at 70 C");
    expect_reg(STATUS, ALARM_BIT | FLAG_BIT, FLAG_BIT, "flag after the alarm released");
    check(irq, "interrupt dropped with the flag still set");
    write_reg(STATUS, ~FLAG_BIT);
    expect_reg(STATUS, FLAG_BIT, FLAG_BIT, "flag cleared by a zero");
    write_reg(STATUS, FLAG_BIT);
    expect_reg(STATUS, FLAG_BIT, 32'h0, "flag not cleared by a one");
    @(negedge clk);
    check(!irq, "interrupt with the flag cleared");
    die = 90.0;
    wait_us(SETTLED_US);
    expect_reg(STATUS, ALARM_BIT | FLAG_BIT, ALARM_BIT | FLAG_BIT, "flag after a second alarm");
    check(irq, "interrupt missing after a second alarm");
    write_reg(CTRL, 32'h0);
    @(negedge clk);
    check(!irq, "interrupt with the enable cleared");
    die = 70.0;
    wait_us(SETTLED_US);
    write_reg(STATUS, FLAG_BIT);

    // self-test of a good part, of a part with an open diode, and refused
    // with the alarm high, outside and inside its band
    die = 70.0;
    write_reg(TRIM, 32'd16);
    write_reg(CTRL, 32'h0);
    wait_us(SETTLED_US);
    check(!alarm, "alarm high at 70 C before the self-test");
    self_test("good part at 70 C", TEST_DONE_BIT);
    check(!alarm, "alarm high after the self-test at 70 C");
    diode_open = 1'b1;
    self_test("part with an open diode", TEST_DONE_BIT | TEST_FAIL_BIT);
    diode_open = 1'b0;
    die = 90.0;
    wait_us(SETTLED_US);
    check(alarm, "alarm low at 90 C");
    write_reg(STATUS, FLAG_BIT);
    self_test("part in alarm at 90 C", TEST_NOT_RUN_BIT);
    die = 82.0;
    wait_us(SETTLED_US);
    check(alarm, "alarm released at 82 C, inside its band");
    self_test("part in alarm at 82 C, inside its band", TEST_NOT_RUN_BIT);
    wait_us(100.0);
    check(alarm, "alarm released inside its band after a refused self-test");
    self_test("a second refused request", TEST_NOT_RUN_BIT);

    // the same part tested anyway, TEST forced at the pin: the re-decision
    // against the set tap releases the alarm inside its band, which is why
    // the controller refuses the test
    force test = 1'b1;
    wait_us(DWELL_NS / 1000.0);
    check(alarm, "alarm low while TEST is forced high");
    release test;
    wait_us(2.0 * DWELL_NS / 1000.0);
    check(!alarm, "the pin-level model keeps an alarm inside its band through a forced self-test");
    die = 90.0;
    wait_us(SETTLED_US);
    write_reg(CTRL, 32'h0);
    write_reg(STATUS, FLAG_BIT);

    // the wake-up follows the alarm with the bus clock stopped
    die = 70.0;
    wait_us(SETTLED_US);
    @(negedge clk);
    clock_running = 1'b0;
    check(!alarm_wake, "alarm_wake high at 70 C");
    die = 90.0;
    wait_us(SETTLED_US);
    check(alarm && alarm_wake, "alarm_wake missing at 90 C with the clock stopped");
    die = 70.0;
    wait_us(SETTLED_US);
    check(!alarm && !alarm_wake, "alarm_wake high at 70 C with the clock stopped");
    clock_running = 1'b1;
    write_reg(STATUS, FLAG_BIT);

    // searches at 85 C
    die = 85.0;
    search(-15.0, 1'b0, 1'b0);
    search(-14.0, 1'b0, 1'b0);
    search(-13.0, 1'b0, 1'b0);
    search(-10.0, 1'b0, 1'b0);
    search(-4.3, 1'b1, 1'b0);
    search(2.5, 1'b0, 1'b1);
    search(7.7, 1'b0, 1'b0);
    search(13.0, 1'b0, 1'b0);
    search(14.0, 1'b1, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
