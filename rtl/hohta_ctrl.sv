module hohta_ctrl (
  input  logic        clk,        // 50 MHz bus clock
  input  logic        por_n,      // power-on reset, active low
  input  logic        rst_n,      // system reset, active low
  input  logic        bus_sel,
  input  logic        bus_write,
  input  logic [3:0]  bus_addr,   // byte address: 0x0 CTRL, 0x4 TRIM, 0x8 STATUS, 0xC SETTLE
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,
  output logic        irq,
  input  logic        alarm,      // ALARM of the macro, asynchronous
  output logic [4:0]  trim,       // to TRIM[4:0]
  output logic        range_sel,  // to RANGE
  output logic        test,       // to TEST
  output logic        alarm_wake, // to the power manager, asynchronous
  output logic        clk_req     // to the power manager: keep the bus clock
);

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_TRIM   = 4'h4;
  localparam logic [3:0] ADDR_STATUS = 4'h8;
  localparam logic [3:0] ADDR_SETTLE = 4'hC;

  localparam int CTRL_RANGE  = 0;
  localparam int CTRL_IE     = 1;
  localparam int CTRL_START  = 2;
  localparam int CTRL_TEST   = 3;

  localparam int STATUS_ALARM = 0;
  localparam int STATUS_FLAG  = 1;
  localparam int STATUS_BUSY  = 2;
  localparam int STATUS_DONE  = 3;
  localparam int STATUS_FAIL  = 4;
  localparam int STATUS_TEST_DONE    = 5;
  localparam int STATUS_TEST_FAIL    = 6;
  localparam int STATUS_TEST_NOT_RUN = 7;

  typedef enum logic [2:0] {
    IDLE,
    RELEASE,
    CHECK,
    STEP,
    TEST_HIGH,
    TEST_WAIT,
    TEST_DECIDE
  } search_state_t;

  logic          reset_n;
  logic          write_ctrl, write_trim, write_status, write_settle, read;
  logic          start, start_test;
  logic          alarm_meta, alarm_sync;
  logic          flag, irq_enable;
  logic          range_keep;
  logic          done, fail;
  logic          test_done, test_fail, test_not_run;
  logic          testing;
  logic [7:0]    settle;
  logic [13:0]   dwell;
  logic          dwell_end;
  search_state_t state;
  logic          busy;
  logic [31:0]   read_data;

  assign reset_n = por_n & rst_n;

  assign write_ctrl   = bus_sel & bus_write & (bus_addr == ADDR_CTRL);
  assign write_trim   = bus_sel & bus_write & (bus_addr == ADDR_TRIM);
  assign write_status = bus_sel & bus_write & (bus_addr == ADDR_STATUS);
  assign write_settle = bus_sel & bus_write & (bus_addr == ADDR_SETTLE);
  assign read         = bus_sel & ~bus_write;

  assign start      = write_ctrl & bus_wdata[CTRL_START] & ~busy;
  assign start_test = write_ctrl & bus_wdata[CTRL_TEST] & ~bus_wdata[CTRL_START] & ~busy;
  assign dwell_end  = busy & (dwell == '0);
  assign testing    = (state == TEST_HIGH) | (state == TEST_WAIT) | (state == TEST_DECIDE);
  assign clk_req    = busy;

  // the wake-up needs no clock: one gate on the asynchronous alarm, masked
  // by the registered busy flag while a search or self-test trips it on purpose
  assign alarm_wake = alarm & ~busy;

  // alarm synchroniser and sticky flag
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      alarm_meta <= 1'b0;
      alarm_sync <= 1'b0;
    end else begin
      alarm_meta <= alarm;
      alarm_sync <= alarm_meta;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      flag <= 1'b0;
    else if (alarm_sync && !testing)
      flag <= 1'b1;
    else if (write_status && bus_wdata[STATUS_FLAG])
      flag <= 1'b0;
  end

  assign irq = flag & irq_enable;

  // control and settle registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      irq_enable <= 1'b0;
      settle     <= 8'd32;
    end else begin
      if (write_ctrl)
        irq_enable <= bus_wdata[CTRL_IE];
      if (write_settle)
        settle <= bus_wdata[7:0];
    end
  end

  // trim code and range survive a system reset, because an edge on
  // either re-arms the macro and would drop a valid alarm
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      trim       <= 5'd16;
      range_sel  <= 1'b0;
      range_keep <= 1'b0;
    end else if (rst_n) begin
      if (start) begin
        trim       <= 5'd0;
        range_sel  <= 1'b1;
        range_keep <= bus_wdata[CTRL_RANGE];
      end else if (start_test) begin
        range_sel  <= bus_wdata[CTRL_RANGE];
        range_keep <= bus_wdata[CTRL_RANGE];
      end else if (busy) begin
        if (write_ctrl)
          range_keep <= bus_wdata[CTRL_RANGE];
        if (dwell_end) begin
          case (state)
            RELEASE: range_sel <= 1'b0;
            CHECK:   if (!alarm_sync) trim <= 5'd1;
            STEP:    if (!alarm_sync && trim != 5'd31) trim <= trim + 5'd1;
            default: ;
          endcase
          if ((state == CHECK && alarm_sync) || (state == STEP && (alarm_sync || trim == 5'd31))
              || state == TEST_DECIDE)
            range_sel <= range_keep;
        end
      end else begin
        if (write_trim)
          trim <= bus_wdata[4:0];
        if (write_ctrl)
          range_sel <= bus_wdata[CTRL_RANGE];
      end
    end
  end

  // trim search and self-test
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      busy         <= 1'b0;
      dwell        <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
      test         <= 1'b0;
      test_done    <= 1'b0;
      test_fail    <= 1'b0;
      test_not_run <= 1'b0;
    end else if (start) begin
      // a settle of 0 wraps round to 256 units
      state <= RELEASE;
      busy  <= 1'b1;
      dwell <= {settle, 6'd0} - 14'd1;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else if (start_test) begin
      // an alarm already high has shown its path, and the re-decision after
      // the test would release it early inside its band
      test_done    <= 1'b0;
      test_fail    <= 1'b0;
      test_not_run <= alarm_sync;
      if (!alarm_sync) begin
        state <= TEST_HIGH;
        busy  <= 1'b1;
        test  <= 1'b1;
        dwell <= {settle, 6'd0} - 14'd1;
      end
    end else if (busy) begin
      if (!dwell_end) begin
        dwell <= dwell - 14'd1;
      end else begin
        dwell <= {settle, 6'd0} - 14'd1;
        case (state)
          RELEASE:
            state <= CHECK;
          CHECK:
            if (alarm_sync) begin
              state <= IDLE;
              busy  <= 1'b0;
              fail  <= 1'b1;
            end else begin
              state <= STEP;
            end
          STEP:
            if (alarm_sync) begin
              state <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
            end else if (trim == 5'd31) begin
              state <= IDLE;
              busy  <= 1'b0;
              fail  <= 1'b1;
            end
          TEST_HIGH: begin
            state <= TEST_WAIT;
            test  <= 1'b0;
            if (!alarm_sync)
              test_fail <= 1'b1;
          end
          TEST_WAIT:
            state <= TEST_DECIDE;
          TEST_DECIDE: begin
            state     <= IDLE;
            busy      <= 1'b0;
            test_done <= 1'b1;
            if (alarm_sync)
              test_fail <= 1'b1;
          end
          default: begin
            state <= IDLE;
            busy  <= 1'b0;
            test  <= 1'b0;
          end
        endcase
      end
    end
  end

  // register read
  always_comb begin
    read_data = '0;
    case (bus_addr)
      ADDR_CTRL: begin
        read_data[CTRL_RANGE] = busy ? range_keep : range_sel;
        read_data[CTRL_IE]    = irq_enable;
      end
      ADDR_TRIM:
        read_data[4:0] = trim;
      ADDR_STATUS: begin
        read_data[STATUS_ALARM] = alarm_sync;
        read_data[STATUS_FLAG]  = flag;
        read_data[STATUS_BUSY]  = busy;
        read_data[STATUS_DONE]  = done;
        read_data[STATUS_FAIL]  = fail;
        read_data[STATUS_TEST_DONE]    = test_done;
        read_data[STATUS_TEST_FAIL]    = test_fail;
        read_data[STATUS_TEST_NOT_RUN] = test_not_run;
      end
      ADDR_SETTLE:
        read_data[7:0] = settle;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      bus_rdata <= '0;
    else if (read)
      bus_rdata <= read_data;
  end

endmodule
