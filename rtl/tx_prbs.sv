module tx_prbs (
  input  logic        ck300,
  input  logic        rstn,
  input  logic [1:0]  prbs_mode,
  output logic [19:0] word
);

  localparam logic [1:0] MODE_OFF    = 2'd0;
  localparam logic [1:0] MODE_PRBS7  = 2'd1;
  localparam logic [1:0] MODE_PRBS15 = 2'd2;
  localparam logic [1:0] MODE_PRBS31 = 2'd3;

  // the last 31 bits sent, newest at the top; a word is the newest 20, oldest (bit 0) first
  function automatic logic [30:0] advance(input logic [30:0] history, input int tap_near,
                                          input int tap_far);
    logic [50:0] bits;
    bits[30:0] = history;
    for (int k = 31; k < 51; k++) bits[k] = bits[k - tap_near] ^ bits[k - tap_far];
    return bits[50:20];
  endfunction

  // x^7 + x^6 + 1, x^15 + x^14 + 1, x^31 + x^28 + 1
  function automatic logic [30:0] next_history(input logic [30:0] history, input logic [1:0] mode);
    case (mode)
      MODE_PRBS7:  return advance(history, 6, 7);
      MODE_PRBS15: return advance(history, 14, 15);
      default:     return advance(history, 28, 31);
    endcase
  endfunction

  logic [30:0] history;
  logic [1:0]  mode_q;
  logic        phase;

  // a new word every second ck300 cycle, only in PRBS mode; a change of mode reseeds from
  // all ones, advanced by one word so that the first word is already in the sequence
  always_ff @(posedge ck300 or negedge rstn) begin
    if (!rstn) begin
      history <= '1;
      mode_q  <= MODE_OFF;
      phase   <= 1'b0;
    end else begin
      mode_q <= prbs_mode;
      if (prbs_mode == MODE_OFF) begin
        phase <= 1'b0;
      end else if (prbs_mode != mode_q) begin
        history <= next_history('1, prbs_mode);
        phase   <= 1'b0;
      end else begin
        phase <= ~phase;
        if (phase) history <= next_history(history, prbs_mode);
      end
    end
  end

  assign word = history[30:11];

endmodule
