module tx_seq #(
  parameter int HCLK_MIN_MHZ            = 25,
  parameter int HCLK_MAX_MHZ            = 100,
  parameter int INDICATOR_BIT           = 4,     // ck300 / 32 seen from hclk
  parameter int CLOCK_SEEN_EDGES        = 4,
  parameter int WATCHDOG_TIMEOUT_CYCLES = 256,   // hclk: 2.56 us at 100 MHz, 10.24 us at 25 MHz
  parameter int SEQUENCE_TIMEOUT_CYCLES = 2400,  // ck300: 8 us from the pull-down search to run
  // dcc settles within 200 ns: twice that, and the two cycles of its rail flag's synchroniser
  parameter int DCC_SETTLE_CYCLES       = 128,   // ck300: 427 ns
  parameter int COUNT_DEFAULT           = 11
) (
  input  logic       ck300,
  input  logic       rstn_ck300,
  input  logic       hclk,
  input  logic       rstn_hclk,

  // watchdog, hclk
  input  logic       start,
  output logic       no_clock,

  // sequencer, ck300
  input  logic       config_valid,
  input  logic       config_start,
  input  logic       override_enable,
  input  logic       dcc_enable,
  input  logic       dcc_railed,
  input  logic [4:0] override_up,
  input  logic [4:0] override_down,
  input  logic       down_done,
  input  logic       up_done,
  input  logic       cal_fail,
  input  logic [4:0] cal_count_up,
  input  logic [4:0] cal_count_down,
  input  logic       deemph_applied,
  output logic       cal_on,
  output logic       start_down,
  output logic       start_up,
  output logic       deemph_on,
  output logic       dcc_en,
  output logic [4:0] count_up,
  output logic [4:0] count_down,
  output logic       running,
  output logic       failed,
  output logic [2:0] step
);

  localparam logic [2:0] STEP_NONE     = 3'd0;
  localparam logic [2:0] STEP_CLOCK    = 3'd1;
  localparam logic [2:0] STEP_CAL_DOWN = 3'd2;
  localparam logic [2:0] STEP_CAL_UP   = 3'd3;
  localparam logic [2:0] STEP_DEEMPH   = 3'd4;
  localparam logic [2:0] STEP_DCC      = 3'd5;

  localparam int CK300_MHZ  = 300;
  localparam int WATCH_BITS = $clog2(WATCHDOG_TIMEOUT_CYCLES);
  localparam int EDGE_BITS  = $clog2(CLOCK_SEEN_EDGES + 1);
  localparam int TIMER_BITS = $clog2((SEQUENCE_TIMEOUT_CYCLES > DCC_SETTLE_CYCLES)
                                     ? SEQUENCE_TIMEOUT_CYCLES : DCC_SETTLE_CYCLES);

  typedef enum logic [2:0] {
    S_RESET, S_DCC, S_CAL_DOWN, S_CAL_UP, S_DEEMPH, S_RUN, S_FAIL
  } state_t;

  typedef enum logic [1:0] {
    WATCH_START, WATCH_CLOCK, WATCH_SEEN, WATCH_NO_CLOCK
  } watch_t;

  state_t                   state;
  logic [TIMER_BITS-1:0]    timer;
  logic [INDICATOR_BIT:0]   indicator;
  watch_t                   watch;
  logic [WATCH_BITS-1:0]    watch_cycles;
  logic [EDGE_BITS-1:0]     edges_seen;
  logic                     indicator_sync;
  logic                     indicator_last;
  logic                     clock_seen_sync;
  logic                     no_clock_sync;

  // range of hclk the watchdog is sized for
  if ((2 ** INDICATOR_BIT) * HCLK_MIN_MHZ <= CK300_MHZ) begin : g_slowest_hclk
    $error("the slowest hclk would miss levels of the ck300 indicator");
  end
  if (WATCHDOG_TIMEOUT_CYCLES * CK300_MHZ
      < 2 * HCLK_MAX_MHZ * (CLOCK_SEEN_EDGES + 1) * (2 ** INDICATOR_BIT)) begin : g_fastest_hclk
    $error("at the fastest hclk the watchdog would expire before a running ck300 is seen");
  end

  // ck300 seen from hclk as a slow square wave: its half period, 53 ns, outlasts the slowest
  // hclk period, 40 ns, so hclk samples every level whatever the ratio
  tx_sync_bit u_indicator_sync (
    .clock (hclk),
    .rstn  (rstn_hclk),
    .d     (indicator[INDICATOR_BIT]),
    .q     (indicator_sync)
  );

  // watchdog
  always_ff @(posedge hclk or negedge rstn_hclk) begin
    if (!rstn_hclk) begin
      watch          <= WATCH_START;
      watch_cycles   <= '0;
      edges_seen     <= '0;
      indicator_last <= 1'b0;
    end else begin
      indicator_last <= indicator_sync;
      case (watch)
        WATCH_START: if (start) watch <= WATCH_CLOCK;
        WATCH_CLOCK: begin
          watch_cycles <= watch_cycles + 1'b1;
          if (indicator_sync != indicator_last) edges_seen <= edges_seen + 1'b1;
          if (edges_seen == EDGE_BITS'(CLOCK_SEEN_EDGES)) watch <= WATCH_SEEN;
          else if (watch_cycles == WATCH_BITS'(WATCHDOG_TIMEOUT_CYCLES - 1)) watch <= WATCH_NO_CLOCK;
        end
        default: ;
      endcase
    end
  end

  assign no_clock = (watch == WATCH_NO_CLOCK);

  tx_sync_bit u_clock_seen_sync (
    .clock (ck300),
    .rstn  (rstn_ck300),
    .d     (watch == WATCH_SEEN),
    .q     (clock_seen_sync)
  );

  tx_sync_bit u_no_clock_sync (
    .clock (ck300),
    .rstn  (rstn_ck300),
    .d     (no_clock),
    .q     (no_clock_sync)
  );

  // sequencer
  always_ff @(posedge ck300 or negedge rstn_ck300) begin
    if (!rstn_ck300) begin
      state      <= S_RESET;
      timer      <= '0;
      indicator  <= '0;
      step       <= STEP_NONE;
      cal_on     <= 1'b0;
      start_down <= 1'b0;
      start_up   <= 1'b0;
      deemph_on  <= 1'b0;
      dcc_en     <= 1'b0;
    end else begin
      start_down <= 1'b0;
      start_up   <= 1'b0;
      if (state == S_DCC || state == S_CAL_DOWN || state == S_CAL_UP || state == S_DEEMPH)
        timer <= timer + 1'b1;

      case (state)
        S_RESET: begin
          if (config_valid && config_start) indicator <= indicator + 1'b1;
          if (no_clock_sync) begin
            state <= S_FAIL;
            step  <= STEP_CLOCK;
          end else if (clock_seen_sync && config_valid && config_start) begin
            // the control's dcc bit counts here only; dcc_en then holds until reset, in FAIL too
            if (dcc_enable) begin
              state  <= S_DCC;
              dcc_en <= 1'b1;
            end else if (override_enable) begin
              state     <= S_RUN;
              deemph_on <= 1'b1;
            end else begin
              state      <= S_CAL_DOWN;
              cal_on     <= 1'b1;
              start_down <= 1'b1;
            end
          end
        end

        // a fixed wait for the loop, then its rail flag
        S_DCC: begin
          if (timer == TIMER_BITS'(DCC_SETTLE_CYCLES - 1)) begin
            timer <= '0;
            if (dcc_railed) begin
              state <= S_FAIL;
              step  <= STEP_DCC;
            end else if (override_enable) begin
              state     <= S_RUN;
              deemph_on <= 1'b1;
            end else begin
              state      <= S_CAL_DOWN;
              cal_on     <= 1'b1;
              start_down <= 1'b1;
            end
          end
        end

        S_CAL_DOWN: begin
          if (down_done) begin
            state    <= S_CAL_UP;
            start_up <= 1'b1;
          end else if (timer == TIMER_BITS'(SEQUENCE_TIMEOUT_CYCLES - 1)) begin
            state  <= S_FAIL;
            step   <= STEP_CAL_DOWN;
            cal_on <= 1'b0;
          end
        end

        S_CAL_UP: begin
          if (up_done) begin
            state     <= S_DEEMPH;
            cal_on    <= 1'b0;
            deemph_on <= 1'b1;
          end else if (timer == TIMER_BITS'(SEQUENCE_TIMEOUT_CYCLES - 1)) begin
            state  <= S_FAIL;
            step   <= STEP_CAL_UP;
            cal_on <= 1'b0;
          end
        end

        // a failed search keeps the default counts, with the requested de-emphasis clamped
        S_DEEMPH: begin
          if (deemph_applied && cal_fail) begin
            state <= S_FAIL;
          end else if (deemph_applied) begin
            state <= S_RUN;
          end else if (timer == TIMER_BITS'(SEQUENCE_TIMEOUT_CYCLES - 1)) begin
            state <= S_FAIL;
            step  <= STEP_DEEMPH;
          end
        end

        default: ;
      endcase
    end
  end

  // the driver keeps the default count until the searches have passed, and in FAIL
  logic calibrated;

  assign calibrated = (state == S_DEEMPH || state == S_RUN) && !cal_fail;
  assign count_up   = override_enable ? override_up
                    : calibrated      ? cal_count_up : 5'(COUNT_DEFAULT);
  assign count_down = override_enable ? override_down
                    : calibrated      ? cal_count_down : 5'(COUNT_DEFAULT);
  assign running    = (state == S_RUN);
  assign failed     = (state == S_FAIL);

endmodule
