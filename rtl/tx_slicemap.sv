module tx_slicemap #(
  parameter int LEGS          = 16,
  parameter int COUNT_DEFAULT = 11
) (
  input  logic            ck300,
  input  logic            rstn,
  input  logic [4:0]      count_up,
  input  logic [4:0]      count_down,
  input  logic [2:0]      n_post,
  input  logic            deemph_on,
  output logic [LEGS-1:0] en_up,
  output logic [LEGS-1:0] en_dn,
  output logic [LEGS-1:0] sel,
  output logic            n_clamped,
  output logic            deemph_applied
);

  logic [4:0]      count_up_q;
  logic [4:0]      count_down_q;
  logic [2:0]      n_post_q;
  logic            deemph_on_q;
  logic [4:0]      legs_up;
  logic [4:0]      legs_down;
  logic [4:0]      legs_both;
  logic [4:0]      n_limit;
  logic [4:0]      n_request;
  logic [4:0]      n_applied;
  logic            clamp;
  logic [4:0]      legs_up_q;
  logic [4:0]      legs_down_q;
  logic [4:0]      legs_both_q;
  logic [4:0]      n_applied_q;
  logic            clamp_q;
  logic            deemph_q;
  logic [LEGS-1:0] en_up_next;
  logic [LEGS-1:0] en_dn_next;
  logic [LEGS-1:0] sel_next;

  // inputs, counts and n registered in turn: selection, clamp and codes each get a ck300 period
  always_ff @(posedge ck300 or negedge rstn) begin
    if (!rstn) begin
      count_up_q   <= 5'(COUNT_DEFAULT);
      count_down_q <= 5'(COUNT_DEFAULT);
      n_post_q     <= 3'd0;
      deemph_on_q  <= 1'b0;
    end else begin
      count_up_q   <= count_up;
      count_down_q <= count_down;
      n_post_q     <= n_post;
      deemph_on_q  <= deemph_on;
    end
  end

  // the post legs are the top n of those enabled both ways, n at most (k - 1) / 2
  always_comb begin
    legs_up    = (count_up_q > 5'(LEGS)) ? 5'(LEGS) : count_up_q;
    legs_down  = (count_down_q > 5'(LEGS)) ? 5'(LEGS) : count_down_q;
    legs_both  = (legs_up < legs_down) ? legs_up : legs_down;
    n_limit    = (legs_both == 5'd0) ? 5'd0 : (legs_both - 5'd1) >> 1;
    n_request  = deemph_on_q ? {2'b00, n_post_q} : 5'd0;
    clamp      = n_request > n_limit;
    n_applied  = clamp ? n_limit : n_request;
  end

  always_ff @(posedge ck300 or negedge rstn) begin
    if (!rstn) begin
      legs_up_q   <= 5'(COUNT_DEFAULT);
      legs_down_q <= 5'(COUNT_DEFAULT);
      legs_both_q <= 5'(COUNT_DEFAULT);
      n_applied_q <= 5'd0;
      clamp_q     <= 1'b0;
      deemph_q    <= 1'b0;
    end else begin
      legs_up_q   <= legs_up;
      legs_down_q <= legs_down;
      legs_both_q <= legs_both;
      n_applied_q <= n_applied;
      clamp_q     <= clamp;
      deemph_q    <= deemph_on_q;
    end
  end

  always_comb begin
    for (int i = 0; i < LEGS; i++) begin
      en_up_next[i] = i < legs_up_q;
      en_dn_next[i] = i < legs_down_q;
      sel_next[i]   = i < legs_both_q && i + n_applied_q >= legs_both_q;
    end
  end

  // recomputed every cycle, so a later override or N is clamped too
  always_ff @(posedge ck300 or negedge rstn) begin
    if (!rstn) begin
      for (int i = 0; i < LEGS; i++) begin
        en_up[i] <= i < COUNT_DEFAULT;
        en_dn[i] <= i < COUNT_DEFAULT;
      end
      sel            <= '0;
      n_clamped      <= 1'b0;
      deemph_applied <= 1'b0;
    end else begin
      en_up          <= en_up_next;
      en_dn          <= en_dn_next;
      sel            <= sel_next;
      n_clamped      <= clamp_q;
      deemph_applied <= deemph_q;
    end
  end

endmodule
