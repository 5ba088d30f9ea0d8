`timescale 1ns / 1ps

module tb_tx_gearbox;

  localparam real T_CK300_NS  = 10.0 / 3.0;   // 300 MHz
  localparam real T_SAMPLE_NS = 8.0 / 3.0;    // serialiser load: 4 ck (1.5 GHz) periods after ck300 rises
  localparam int  N_WALK      = 20;           // walking-one words
  localparam int  N_PRBS      = 127;          // PRBS7 words (2540 bits, the sequence 20 times)
  localparam int  N_WORDS     = N_WALK + N_PRBS;

  logic        ck300 = 1'b0;
  logic        rstn;                          // unknown until the bench pulls it low
  logic [19:0] din   = '0;
  logic [4:0]  dq_e, dq_o;
  logic        wclk;

  tx_gearbox dut (
    .ck300 (ck300),
    .rstn  (rstn),
    .din   (din),
    .dq_e  (dq_e),
    .dq_o  (dq_o),
    .wclk  (wclk)
  );

  int failures        = 0;
  int bits_checked    = 0;
  int words_checked   = 0;
  int unknown_checks  = 0;
  int wclk_checks     = 0;
  int prbs7_bits_checked = 0;
  int pos_ones [20];                          // walking one: a 1 seen in each bit position

  logic [19:0] words [N_WORDS];
  logic [19:0] captured;                      // word on din at the latest capture edge
  int          n_captured = 0;
  bit          capture_edge;                  // this ck300 cycle began with a capture
  logic        wclk_mid;                      // wclk mid-way through the latest cycle
  logic [9:0]  line;                          // one ck300 cycle of line bits, bit 0 sent first
  logic [6:0]  prbs_hist;                     // last 7 received PRBS7 line bits
  int          prbs_seen = 0;

  // words: walking one, then PRBS7 from all ones, bit 0 first
  initial begin : make_words
    logic [6:0] s;
    s = 7'h7f;
    for (int w = 0; w < N_WALK; w++) words[w] = 20'd1 << w;
    for (int w = N_WALK; w < N_WORDS; w++) begin
      for (int b = 0; b < 20; b++) begin
        s = {s[5:0], s[6] ^ s[5]};
        words[w][b] = s[0];
      end
    end
  end

  // an x or z output bit makes the reduction x; icarus 13's $isunknown is wrong on a
  // concatenation
  function automatic bit outputs_unknown();
    return (^{dq_e, dq_o, wclk}) === 1'bx;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
  endtask

  // reset with ck300 still, as div5 holds it, then the clock
  initial begin : run
    #1 rstn = 1'b0;                            // power-up: x -> 0 is the reset's falling edge
    #9;
    unknown_checks++;
    if (outputs_unknown() || {dq_e, dq_o, wclk} !== 11'b0)
      fail($sformatf("outputs not cleared in reset: dq_e=%b dq_o=%b wclk=%b", dq_e, dq_o, wclk));
    #10 rstn = 1'b1;                           // ck300 is still while rstn is released
    #5;
    unknown_checks++;
    if (outputs_unknown() || {dq_e, dq_o, wclk} !== 11'b0)
      fail("outputs changed or unknown at reset release");
    din = words[0];
    wclk_mid = wclk;
    #(T_CK300_NS / 2);
    forever #(T_CK300_NS / 2) ck300 = ~ck300;
  end

  // one process a cycle, so that nothing races the edge: wclk low mid-way through the cycle
  // before (wclk_mid) means this edge raises wclk and captures din
  int   next_word = 1;
  always @(posedge ck300) begin : cycle
    logic [9:0] want;
    int         base;
    capture_edge = (wclk_mid === 1'b0);
    if (capture_edge) begin
      captured = din;
      n_captured++;
    end
    #0.2;                                      // after the flops' clock-to-q (gate models: 0)
    wclk_checks++;
    if (wclk !== ~wclk_mid) fail($sformatf("wclk %b -> %b: not toggling", wclk_mid, wclk));
    #(T_CK300_NS / 2 - 0.2);                   // mid-cycle, midway between wclk edges
    wclk_mid = wclk;
    if (capture_edge) begin
      din = 'x;                                // x where the gearbox must not sample it
    end else if (next_word < N_WORDS) begin
      din = words[next_word];                  // valid half a period before its capture edge
      next_word++;
    end
    #(T_SAMPLE_NS - T_CK300_NS / 2);           // serialiser sampling point
    unknown_checks++;
    if (outputs_unknown())
      fail($sformatf("unknown output: dq_e=%b dq_o=%b wclk=%b", dq_e, dq_o, wclk));
    for (int i = 0; i < 5; i++) begin
      line[2*i]   = dq_e[i];
      line[2*i+1] = dq_o[i];
    end
    base = capture_edge ? 0 : 10;
    for (int k = 0; k < 10; k++) want[k] = captured[base + k];
    if (line !== want)
      fail($sformatf("word %0d bits %0d..%0d: line %b, want %b (bit 0 rightmost)",
                     n_captured - 1, base, base + 9, line, want));
    for (int k = 0; k < 10; k++) begin
      bits_checked++;
      if (n_captured <= N_WALK && line[k] === 1'b1) pos_ones[base + k]++;
    end
    if (!capture_edge) words_checked++;
    // PRBS7 recurrence on the line
    if (n_captured > N_WALK) begin
      for (int k = 0; k < 10; k++) begin
        if (prbs_seen >= 7) begin
          prbs7_bits_checked++;
          if (line[k] !== (prbs_hist[6] ^ prbs_hist[5]))
            fail($sformatf("PRBS7 recurrence broken at line bit %0d", prbs_seen));
        end
        prbs_hist = {prbs_hist[5:0], line[k]};
        prbs_seen++;
      end
    end
    if (n_captured == N_WORDS && !capture_edge) begin
      for (int p = 0; p < 20; p++)
        if (pos_ones[p] != 1) fail($sformatf("walking one: position %0d saw %0d ones", p, pos_ones[p]));
      $display("words_checked = %0d", words_checked);
      $display("bits_checked = %0d", bits_checked);
      $display("prbs7_bits_checked = %0d", prbs7_bits_checked);
      $display("wclk_checks = %0d", wclk_checks);
      $display("unknown_checks = %0d", unknown_checks);
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // cycle limit
  initial begin
    #(T_CK300_NS * (2 * N_WORDS + 50));
    fail("cycle limit reached before all words were checked");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
