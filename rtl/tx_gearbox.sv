module tx_gearbox (
  input  logic        ck300,
  input  logic        rstn,
  input  logic [19:0] din,
  output logic [4:0]  dq_e,
  output logic [4:0]  dq_o,
  output logic        wclk
);

  logic       wclk_q;            // low in the cycle before a capture edge
  // four copies of wclk_q, one for each group of five selects, hold the liberty's fanout limit
  // of 8 and keep the wclk pin's load off the selects; keep stops synthesis merging them
  (* keep *) logic sel_dq_e_q;   // dq_e selects
  (* keep *) logic sel_dq_o_q;   // dq_o selects
  (* keep *) logic sel_hi_e_q;   // hi_e_q enable
  (* keep *) logic sel_hi_o_q;   // hi_o_q enable
  logic [4:0] hi_e_q, hi_o_q;    // held high half
  logic [4:0] dq_e_q, dq_o_q;    // output flops
  logic [4:0] dq_e_d, dq_o_d;    // next half-word

  // din's low half on the capture edge, the held high half on the next
  always_comb begin
    dq_e_d = '0;
    dq_o_d = '0;
    for (int i = 0; i < 5; i++) begin
      dq_e_d[i] = sel_dq_e_q ? hi_e_q[i] : din[2*i];
      dq_o_d[i] = sel_dq_o_q ? hi_o_q[i] : din[2*i+1];
    end
  end

  always_ff @(posedge ck300 or negedge rstn) begin
    if (!rstn) begin
      wclk_q <= 1'b0;
      sel_dq_e_q <= 1'b0;
      sel_dq_o_q <= 1'b0;
      sel_hi_e_q <= 1'b0;
      sel_hi_o_q <= 1'b0;
      hi_e_q <= '0;
      hi_o_q <= '0;
      dq_e_q <= '0;
      dq_o_q <= '0;
    end else begin
      wclk_q <= ~wclk_q;
      sel_dq_e_q <= ~sel_dq_e_q;
      sel_dq_o_q <= ~sel_dq_o_q;
      sel_hi_e_q <= ~sel_hi_e_q;
      sel_hi_o_q <= ~sel_hi_o_q;
      dq_e_q <= dq_e_d;
      dq_o_q <= dq_o_d;
      // loaded on the capture edge only: loading it every edge would look the same at the
      // ports but would sample din at the other edge too and widen its settling window
      for (int i = 0; i < 5; i++) begin
        if (!sel_hi_e_q) hi_e_q[i] <= din[10+2*i];
        if (!sel_hi_o_q) hi_o_q[i] <= din[11+2*i];
      end
    end
  end

  assign dq_e = dq_e_q;
  assign dq_o = dq_o_q;
  assign wclk = wclk_q;

endmodule
