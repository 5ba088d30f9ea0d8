// tx_gearbox: 20:10 gearbox of the sst-tx lane, 150 MHz words in, two 5-bit half-words out at
// 300 MHz for the even and odd 5:1 serialisers.
//
// Ports: ck300 rstn din[19:0] dq_e[4:0] dq_o[4:0] wclk
//
// Clocking. One clock, ck300 (300 MHz, from div5). wclk = ck300 / 2 is a flop that toggles on
// every ck300 rising edge; it leaves the IP as the 150 MHz word clock. din is taken on wclk's
// rising edge, implemented in the ck300 domain: on the ck300 rising edge where wclk goes 0 -> 1
// (wclk_q low before the edge) all 20 bits of din are sampled at once, the low half straight
// into the output flops and the high half into an enabled holding register. Four replicas of
// the wclk flop (sel_*_q) drive the twenty multiplexer selects, five each, so that no net exceeds
// the Liberty's fanout limit of 8 and the load on the wclk pin stays off the internal timing.
//
// Order (bit 0 first). The line carries e0 o0 e1 o1 ... e4 o4 of each half-word, so
//   first ck300 cycle after the capture:  dq_e[i] = din[2i],      dq_o[i] = din[2i+1]
//   second ck300 cycle:                   dq_e[i] = din[10+2i],   dq_o[i] = din[11+2i]
// dq_e and dq_o are flop outputs (no logic after the flops): the serialisers load them on the
// half-rate clock 2.67 ns after ck300 rises, well inside the 3.33 ns they are stable.
//
// Latency. Take a wclk rising edge as the ck300 rising edge that raises wclk (the wclk pin
// itself follows one flop clock-to-q later). That same ck300 edge is the capture edge and loads
// din[9:0] into dq_e/dq_o, so the word first shows on dq_e/dq_o at that edge: latency 0 ck300
// cycles (clock-to-q of the output flops); its high half din[19:10] follows on the next ck300
// edge. The serialisers take the low half 2.67 ns after the capture edge.
//
// Input timing. din is sampled at the ck300 edge that raises wclk and at no other edge (at the
// other edge the multiplexers pass the held half and the holding register keeps its value), so
// it must meet set-up and hold there only. A source that launches din on wclk's rising edge
// meets hold by wclk's own clock-to-q; the lane bench changes din midway between wclk edges.
//
// Reset. rstn low clears every flop asynchronously (wclk = 0, dq_e = dq_o = 0). In the lane rstn
// is also div5's reset, so ck300 is still while rstn is released: the release meets no clock
// edge, and the first ck300 rising edge after it raises wclk and captures the first word.
//
// Not built yet: PRBS mode will later replace din; there is no port for it yet.

module tx_gearbox (
  input  logic        ck300,
  input  logic        rstn,
  input  logic [19:0] din,
  output logic [4:0]  dq_e,
  output logic [4:0]  dq_o,
  output logic        wclk
);

  logic       wclk_q;            // word-clock phase: low in the ck300 cycle before a capture edge
  // Four replicas of wclk_q, one for each group of five multiplexer selects, so that no flop
  // drives more than the Liberty's fanout limit of 8 (a replica drives 5 selects and its own
  // inverter) and the load on the wclk pin stays off the select timing. They toggle with wclk_q
  // from the same reset, so each equals wclk_q on every cycle; keep stops synthesis merging them.
  (* keep *) logic sel_dq_e_q;   // dq_e multiplexers: din's low half or the held high half
  (* keep *) logic sel_dq_o_q;   // dq_o multiplexers
  (* keep *) logic sel_hi_e_q;   // hi_e_q enable: load on the capture edge only
  (* keep *) logic sel_hi_o_q;   // hi_o_q enable
  logic [4:0] hi_e_q, hi_o_q;    // high half of the captured word, held for the second cycle
  logic [4:0] dq_e_q, dq_o_q;    // output flops
  logic [4:0] dq_e_d, dq_o_d;    // next output half-word

  // Next half-word: the low half of din on the capture edge (phase low: this ck300 edge is
  // wclk's rising edge), the held high half on the next edge.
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
      // Enabled holding register: takes din's high half on the capture edge only, so din is
      // sampled once a word, on wclk's rising edge. (Loading it on every edge would look the
      // same at the ports, since the value taken at the other edge is never used, but would
      // sample din there too and widen the window in which din must be settled.)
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
