`timescale 1ns/1ps

// diode, step and hysteresis from the model bench's fit of hohta_sense on
// hohta_bias at tt and 1.8 V: VBE is 0.5673 V at 85 C and 0.4891 V at 125 C,
// the slope is the chord between them, a code is one 1.765 mV unit of the
// string and the hysteresis seven of them
module hohta #(
  parameter real THRESHOLD_85  = 85.0,
  parameter real THRESHOLD_125 = 125.0,
  parameter real STEP          = 0.91,     // C per code
  parameter real HYSTERESIS    = 6.35,     // C
  parameter real VREF_NOMINAL  = 1.2,
  parameter real VBE_85        = 0.5673,   // diode voltage at 85 C
  parameter real VBE_SLOPE     = 1.955e-3, // V per C
  parameter real SUPPLY_CHECK  = 1.4,     // V
  parameter real READY_DELAY   = 25000.0, // ns
  parameter real REARM_WINDOW  = 10000.0, // ns
  parameter real RESPONSE      = 2000.0,  // ns
  parameter real TICK          = 50.0     // ns
) (
  input  real       VDD,
  input  real       VSS,
  input  real       VREF,
  input  wire [4:0] TRIM,
  input  wire       RANGE,
  input  wire       TEST,
  output wire       ALARM,
  input  real       temperature, // die, C
  input  real       trip_shift,  // part offset of both trip points, C
  input  wire       diode_open   // a part whose sense diode is open: VBE sits above every tap
);

  reg  ready    = 1'b0;
  reg  decision = 1'b0;

  real supply_up_at  = 0.0;
  real armed_at      = 0.0;
  real differs_since = 0.0;
  reg  supply_ok     = 1'b0;

  assign ALARM = ready & decision;

  // set point in die temperature; the taps scale with VREF while the
  // diode does not, so a low VREF moves the trip hotter
  function real set_point(input [4:0] code, input range_bit);
    real nominal, tap;
    begin
      nominal = (range_bit ? THRESHOLD_125 : THRESHOLD_85) - ($itor(code) - 16.0) * STEP;
      tap = (VBE_85 - VBE_SLOPE * (nominal - 85.0)) * VREF / VREF_NOMINAL;
      set_point = 85.0 + (VBE_85 - tap) / VBE_SLOPE + trip_shift;
    end
  endfunction

  // re-arm on every select edge, TEST's included
  always @(TRIM or RANGE or TEST)
    armed_at = $realtime + REARM_WINDOW;

  // comparator, rdy and hysteresis, evaluated every tick
  initial begin : evaluate
    reg  select_known, armed, target;
    real set, clear;
    forever begin
      #(TICK);

      if (VDD - VSS < SUPPLY_CHECK) begin
        supply_ok = 1'b0;
        ready = 1'b0;
      end else if (!supply_ok) begin
        supply_ok = 1'b1;
        supply_up_at = $realtime;
      end else if ($realtime - supply_up_at >= READY_DELAY) begin
        ready = 1'b1;
      end

      select_known = (^{TRIM, RANGE, TEST, diode_open}) !== 1'bx;
      armed = !TEST && $realtime >= armed_at;

      // the test tap lies above VBE at any die temperature, and an open
      // diode lies above every tap
      if (!select_known || diode_open) begin
        target = 1'b0;
      end else if (TEST) begin
        target = 1'b1;
      end else begin
        set = set_point(TRIM, RANGE);
        clear = set - HYSTERESIS;
        if (ready && armed && decision)
          target = temperature > clear;
        else
          target = temperature >= set;
      end

      // the decision before rdy is already settled when rdy rises
      if (!ready || target == decision) begin
        decision = target;
        differs_since = $realtime;
      end else if ($realtime - differs_since >= RESPONSE) begin
        decision = target;
      end
    end
  end

endmodule
