// Wake control, band counter and binary band search of the ocalock LO macro.
`timescale 1ns / 1ps

module ocalock_ctrl (
  input  logic        enable,       // asynchronous, low powers down
  input  logic        rst_n,
  input  logic        clk_ref,      // 32 MHz, may run in power-down
  input  logic        clk_count,    // f_VCO/16 from the divider chain
  input  logic        band_ovr_en,
  input  logic [3:0]  band_ovr,
  input  logic [11:0] lo_mhz,
  output logic        analog_en,
  output logic        analog_en_b,
  output logic [3:0]  band,
  output logic        tune_mid,     // vctl held at the replica level for counting
  output logic        ready
);

  // Reference cycles of each phase
  localparam int WAIT_CYCLES   = 4;    // LO started and locked, CML chain no longer free-running
  localparam int SETTLE_CYCLES = 2;
  localparam int COUNT_CYCLES  = 100;
  localparam int READ_CYCLES   = 3;

  typedef enum logic [2:0] {WAIT, SETTLE, COUNT, READ, DECIDE, DONE} state_t;

  logic        clk_gated;
  logic        areset_n;
  logic [1:0]  wake_sync;
  logic [1:0]  ovr_sync;
  logic        awake;
  logic        searching;

  state_t      state;
  logic [6:0]  timer;
  logic [3:0]  code;           // bits kept so far
  logic [3:0]  step_bit;       // bit under trial, one-hot
  logic        window;
  logic [10:0] count_below;    // count at the highest code kept
  logic [10:0] count_above;    // count at the lowest code rejected

  logic        window_meta;
  logic        window_sync;
  logic        window_last;
  logic [3:0]  count_low;
  logic [6:0]  count_high;
  logic        carry;
  logic        full;
  logic [10:0] count;

  logic [16:0] target;         // 25 x lo_mhz
  logic [11:0] count_sum;
  logic [13:0] code0_count;    // 3 x count_above - count_below, two's complement
  logic        code0_below;
  logic [12:0] code0_value;
  logic [17:0] operand;
  logic        operand_le;
  logic        keep;
  logic [3:0]  final_code;

  // ANALOG ENABLES
  // Enable goes straight to the blocks. A register on clk_ref would cost
  // up to one 31 ns reference cycle of the 50 ns wake budget.
  assign analog_en   = enable;
  assign analog_en_b = ~enable;

  // CLOCK GATE AND RESET
  // clk_ref is gated by the raw enable so that nothing toggles in power-down,
  // and every register is held in reset while enable is low.
  assign clk_gated = clk_ref & enable;
  assign areset_n  = rst_n & enable;

  always_ff @(posedge clk_gated or negedge areset_n) begin
    if (!areset_n) begin
      wake_sync <= 2'b00;
      ovr_sync  <= 2'b00;
    end else begin
      wake_sync <= {wake_sync[0], 1'b1};
      ovr_sync  <= {ovr_sync[0], band_ovr_en};
    end
  end

  assign awake     = wake_sync[1];
  assign searching = awake & ~ovr_sync[1];

  // COMPARISONS
  // The count is 0.390625 x the LO in MHz, so 64 x count is compared with
  // 25 x lo_mhz. One comparator serves the trial, the nearer of the two
  // bracketing codes, and the code-0 rule, each in its own state.
  assign target      = {lo_mhz, 4'b0} + {1'b0, lo_mhz, 3'b0} + {5'b0, lo_mhz};
  assign count_sum   = {1'b0, count_below} + {1'b0, count_above};
  assign code0_count = {2'b0, count_above, 1'b0} + {3'b0, count_above} - {3'b0, count_below};
  assign {code0_below, code0_value} = code0_count;

  always_comb begin
    if (state != DECIDE)  operand = {1'b0, count, 6'b0};
    else if (code == 4'd0) operand = code0_below ? 18'd0 : {code0_value, 5'b0};
    else                   operand = {1'b0, count_sum, 5'b0};
  end

  assign operand_le = operand <= {1'b0, target};
  assign keep       = operand_le;

  // Below every counted code: code 0 was never counted, and is chosen when the
  // target lies below code 1 by more than half of the step from code 1 to 2.
  always_comb begin
    if (code == 4'd15)     final_code = 4'd15;
    else if (code == 4'd0) final_code = operand_le ? 4'd1 : 4'd0;
    else                   final_code = operand_le ? code + 4'd1 : code;
  end

  // SEARCH
  always_ff @(posedge clk_gated or negedge areset_n) begin
    if (!areset_n) begin
      state       <= WAIT;
      timer       <= '0;
      code        <= 4'd0;
      step_bit    <= 4'b1000;
      window      <= 1'b0;
      count_below <= '0;
      count_above <= '0;
    end else if (!searching) begin
      state    <= WAIT;
      timer    <= '0;
      code     <= 4'd0;
      step_bit <= 4'b1000;
      window   <= 1'b0;
    end else begin
      timer <= timer + 7'd1;
      case (state)
        WAIT:
          if (timer == WAIT_CYCLES - 1) begin
            state <= SETTLE;
            timer <= '0;
          end
        SETTLE:
          if (timer == SETTLE_CYCLES - 1) begin
            state  <= COUNT;
            timer  <= '0;
            window <= 1'b1;
          end
        COUNT:
          if (timer == COUNT_CYCLES - 1) begin
            state  <= READ;
            timer  <= '0;
            window <= 1'b0;
          end
        READ:
          if (timer == READ_CYCLES - 1) begin
            timer <= '0;
            if (keep) begin
              code        <= code | step_bit;
              count_below <= count;
            end else begin
              count_above <= count;
              // With no code kept yet, the previous rejected count is kept
              // here for the code-0 rule.
              if (code == 4'd0) count_below <= count_above;
            end
            step_bit <= step_bit >> 1;
            if (step_bit == 4'b0001) state <= DECIDE;
            else                     state <= SETTLE;
          end
        DECIDE: begin
          code  <= final_code;
          state <= DONE;
        end
        default: timer <= timer;
      endcase
    end
  end

  // COUNTER
  // The window crosses into the clk_count domain through two flops. The carry
  // out of the low bits is registered one cycle early, and the counter stops
  // at 2047.
  always_ff @(posedge clk_count or negedge areset_n) begin
    if (!areset_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
      count_low   <= '0;
      count_high  <= '0;
      carry       <= 1'b0;
      full        <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_last <= window_sync;
      if (window_sync && !window_last) begin
        count_low  <= 4'd1;
        count_high <= '0;
        carry      <= 1'b0;
        full       <= 1'b0;
      end else if (window_sync && !full) begin
        count_low <= count_low + 4'd1;
        carry     <= count_low == 4'd14;
        full      <= (count_high == 7'h7f) && (count_low == 4'd14);
        if (carry) count_high <= count_high + 7'd1;
      end
    end
  end

  assign count = {count_high, count_low};

  // OUTPUTS
  // The override reaches both banks without a clock.
  assign band     = band_ovr_en ? band_ovr : (code | step_bit);
  assign ready    = enable & (band_ovr_en | (state == DONE & searching));
  assign tune_mid = searching & (state != DONE);

endmodule
