`timescale 1ns/1ps

module hohta #(
  parameter real THRESHOLD_85  = 85.0,
  parameter real THRESHOLD_125 = 125.0,
  parameter real STEP          = 0.9,     // C per code
  parameter real HYSTERESIS    = 6.3,     // C
  parameter real VREF_NOMINAL  = 1.2,
  parameter real VBE_85        = 0.64,    // diode voltage at 85 C
  parameter real VBE_SLOPE     = 1.85e-3, // V per C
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
  output wire       ALARM,
  input  real       temperature, // die, C
  input  real       trip_shift   // part offset of both trip points, C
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

  // re-arm on every select edge
  always @(TRIM or RANGE)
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

      select_known = (^{TRIM, RANGE}) !== 1'bx;
      armed = $realtime >= armed_at;

      if (!select_known) begin
        target = 1'b0;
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
