module tx_cal #(
  parameter int PHI1_CYCLES   = 16,
  parameter int GAP1_CYCLES   = 1,
  parameter int PHI2_CYCLES   = 24,
  parameter int STROBE_CYCLES = 1,
  parameter int GAP2_CYCLES   = 1,
  parameter int LEGS          = 16,
  parameter int COUNT_MIN     = 8,
  parameter int COUNT_DEFAULT = 11
) (
  input  logic            ck300,
  input  logic            rstn,
  input  logic            enable,
  input  logic            start_down,
  input  logic            start_up,
  input  logic            cmp,
  output logic [LEGS-1:0] eu,
  output logic [LEGS-1:0] ed,
  output logic            half,
  output logic            mode,
  output logic            phi1,
  output logic            phi2,
  output logic            strobe,
  output logic            down_done,
  output logic            up_done,
  output logic [4:0]      found_down,
  output logic [4:0]      found_up,
  output logic            cal_done,
  output logic            cal_fail,
  output logic [4:0]      count_down,
  output logic [4:0]      count_up
);

  localparam int DECISION_CYCLES = PHI1_CYCLES + GAP1_CYCLES + PHI2_CYCLES + STROBE_CYCLES
                                   + GAP2_CYCLES;
  localparam int PHI2_FIRST      = PHI1_CYCLES + GAP1_CYCLES;
  localparam int STROBE_FIRST    = PHI2_FIRST + PHI2_CYCLES;
  localparam int LAST_CYCLE      = DECISION_CYCLES - 1;
  localparam int COUNT_MAX       = LEGS;
  localparam int COUNT_NONE      = LEGS + 1;
  localparam int FIRST_TRIAL     = COUNT_NONE / 2;

  function automatic logic [LEGS-1:0] thermometer(input logic [4:0] count);
    logic [LEGS-1:0] legs;
    for (int i = 0; i < LEGS; i++) legs[i] = (i < count);
    return legs;
  endfunction

  function automatic logic count_valid(input logic [4:0] count);
    return count >= COUNT_MIN && count <= COUNT_MAX;
  endfunction

  logic       searching;
  logic [5:0] cycle;
  logic [4:0] low;
  logic [4:0] high;
  logic [4:0] trial;
  logic       cmp_q;

  // first of the two flops on cmp; the second is the search's own registers, which take it
  // through one select only, so the next count is on eu/ed from the decision's first cycle
  always_ff @(posedge ck300 or negedge rstn) begin
    if (!rstn) cmp_q <= 1'b0;
    else       cmp_q <= cmp;
  end

  // both outcomes of the pending decision, ready before cmp arrives
  logic [5:0]      cycle_next;
  logic [4:0]      low_raised;
  logic [4:0]      trial_raised;
  logic [4:0]      trial_lowered;
  logic [LEGS-1:0] legs_raised;
  logic [LEGS-1:0] legs_lowered;
  logic            raise;
  logic [4:0]      low_next;
  logic [4:0]      high_next;
  logic [4:0]      trial_next;
  logic [LEGS-1:0] legs_next;
  logic            finished;

  // cmp = 1: the replica's drop still exceeds V(rcal), so the count is too small
  assign raise = cmp_q;

  always_comb begin
    cycle_next    = (cycle == 6'(LAST_CYCLE)) ? 6'd0 : cycle + 6'd1;
    low_raised    = trial + 5'd1;
    trial_raised  = 5'(({1'b0, low_raised} + {1'b0, high}) >> 1);
    trial_lowered = 5'(({1'b0, low} + {1'b0, trial}) >> 1);
    legs_raised   = thermometer(trial_raised);
    legs_lowered  = thermometer(trial_lowered);
    low_next      = raise ? low_raised : low;
    high_next     = raise ? high : trial;
    trial_next    = raise ? trial_raised : trial_lowered;
    legs_next     = raise ? legs_raised : legs_lowered;
    finished      = raise ? (low_raised == high) : (low == trial);
  end

  always_ff @(posedge ck300 or negedge rstn) begin
    if (!rstn) begin
      searching  <= 1'b0;
      cycle      <= '0;
      low        <= '0;
      high       <= '0;
      trial      <= '0;
      mode       <= 1'b0;
      half       <= 1'b0;
      eu         <= '0;
      ed         <= '0;
      phi1       <= 1'b0;
      phi2       <= 1'b0;
      strobe     <= 1'b0;
      down_done  <= 1'b0;
      up_done    <= 1'b0;
      found_down <= '0;
      found_up   <= '0;
      cal_fail   <= 1'b0;
    end else if (!enable) begin
      searching <= 1'b0;
      cycle     <= '0;
      mode      <= 1'b0;
      half      <= 1'b0;
      eu        <= '0;
      ed        <= '0;
      phi1      <= 1'b0;
      phi2      <= 1'b0;
      strobe    <= 1'b0;
    end else if (!searching) begin
      if (start_down || start_up) begin
        searching <= 1'b1;
        cycle     <= '0;
        low       <= '0;
        high      <= 5'(COUNT_NONE);
        trial     <= 5'(FIRST_TRIAL);
        mode      <= start_up;
        half      <= 1'b1;
        phi1      <= 1'b1;
        eu        <= start_up ? thermometer(5'(FIRST_TRIAL)) : '0;
        ed        <= start_up ? '0 : thermometer(5'(FIRST_TRIAL));
      end
    end else begin
      cycle  <= cycle_next;
      phi1   <= cycle_next < 6'(PHI1_CYCLES);
      phi2   <= cycle_next >= 6'(PHI2_FIRST) && cycle_next < 6'(STROBE_FIRST);
      strobe <= cycle_next >= 6'(STROBE_FIRST) && cycle_next < 6'(STROBE_FIRST + STROBE_CYCLES);

      // end of a decision
      if (cycle == 6'(LAST_CYCLE)) begin
        low   <= low_next;
        high  <= high_next;
        trial <= trial_next;
        if (finished) begin
          searching <= 1'b0;
          mode      <= 1'b0;
          half      <= 1'b0;
          eu        <= '0;
          ed        <= '0;
          phi1      <= 1'b0;
          if (!mode) begin
            down_done  <= 1'b1;
            found_down <= low_next;
          end else begin
            up_done    <= 1'b1;
            found_up   <= low_next;
            cal_fail   <= !(count_valid(found_down) && count_valid(low_next));
          end
        end else begin
          eu <= mode ? legs_next : '0;
          ed <= mode ? '0 : legs_next;
        end
      end
    end
  end

  // a failed search leaves both counts at the default
  assign cal_done   = up_done;
  assign count_down = (cal_done && !cal_fail) ? found_down : 5'(COUNT_DEFAULT);
  assign count_up   = (cal_done && !cal_fail) ? found_up : 5'(COUNT_DEFAULT);

endmodule
