`timescale 1ns / 1fs

module tb_tx_logic;

  localparam real T_CK300_NS        = 10.0 / 3.0;
  localparam int  LEGS              = 16;
  localparam int  COUNT_NONE        = 17;
  localparam int  COUNT_MIN         = 8;
  localparam int  COUNT_MAX         = 16;
  localparam int  COUNT_DEFAULT     = 11;
  localparam int  PHI1_CYCLES       = 16;
  localparam int  GAP1_CYCLES       = 1;
  localparam int  PHI2_CYCLES       = 24;
  localparam int  STROBE_CYCLES     = 1;
  localparam int  GAP2_CYCLES       = 1;
  localparam int  DECISION_CYCLES   = PHI1_CYCLES + GAP1_CYCLES + PHI2_CYCLES + STROBE_CYCLES
                                      + GAP2_CYCLES;
  localparam int  MAX_DECISIONS     = 5;
  localparam real CAL_TIME_LIMIT_NS = 2000.0;
  localparam int  SEQUENCE_TIMEOUT_CYCLES = 2400;
  localparam int  WATCHDOG_TIMEOUT_CYCLES = 256;
  localparam int  QUIET_CYCLES      = 16;
  localparam int  DCC_SETTLE_CYCLES = 128;
  localparam int  RAIL_SYNC_CYCLES  = 2;

  // comparator: its latch regenerates for a while after strobe rises, then holds the bit
  localparam real CMP_UNKNOWN_NS    = 0.2;
  localparam real CMP_SETTLE_NS     = 1.5;

  // registers
  localparam logic [2:0] ADDRESS_CONTROL       = 3'd0;
  localparam logic [2:0] ADDRESS_PRBS          = 3'd1;
  localparam logic [2:0] ADDRESS_N_POST        = 3'd2;
  localparam logic [2:0] ADDRESS_OVERRIDE_UP   = 3'd3;
  localparam logic [2:0] ADDRESS_OVERRIDE_DOWN = 3'd4;
  localparam logic [2:0] ADDRESS_STATUS        = 3'd5;
  localparam logic [2:0] ADDRESS_FOUND_UP      = 3'd6;
  localparam logic [2:0] ADDRESS_FOUND_DOWN    = 3'd7;
  localparam logic [7:0] CONTROL_START         = 8'h01;
  localparam logic [7:0] CONTROL_OVERRIDE      = 8'h02;
  localparam logic [7:0] CONTROL_DCC           = 8'h04;
  localparam int         STEP_NONE             = 0;
  localparam int         STEP_CLOCK            = 1;
  localparam int         STEP_CAL_DOWN         = 2;
  localparam int         STEP_CAL_UP           = 3;
  localparam int         STEP_DEEMPH           = 4;
  localparam int         STEP_DCC              = 5;

  logic        ck300 = 1'b0;
  logic        hclk  = 1'b0;
  logic        rstn;
  logic [19:0] din   = '0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = '0;
  logic [7:0]  reg_write_data = '0;
  logic        cmp;
  logic [4:0]  dq_e, dq_o;
  logic        wclk;
  logic [7:0]  reg_read_data;
  logic [15:0] eu, ed, en_up, en_dn, sel;
  logic        half, cal_on, mode, phi1, phi2, strobe;
  logic        dcc_en;
  logic        dcc_rail = 1'b0;

  tx_logic dut (
    .ck300          (ck300),
    .hclk           (hclk),
    .rstn           (rstn),
    .din            (din),
    .dq_e           (dq_e),
    .dq_o           (dq_o),
    .wclk           (wclk),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .cmp            (cmp),
    .eu             (eu),
    .ed             (ed),
    .half           (half),
    .cal_on         (cal_on),
    .mode           (mode),
    .phi1           (phi1),
    .phi2           (phi2),
    .strobe         (strobe),
    .dcc_en         (dcc_en),
    .dcc_rail       (dcc_rail),
    .en_up          (en_up),
    .en_dn          (en_dn),
    .sel            (sel)
  );

  int failures        = 0;
  int checks          = 0;
  int unknown_outputs = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // clocks
  real hclk_ns       = 20.0;
  bit  ck300_running = 1'b0;

  always #(hclk_ns / 2) hclk = ~hclk;

  always begin
    if (ck300_running) begin
      #(T_CK300_NS / 2) ck300 = 1'b1;
      #(T_CK300_NS / 2) ck300 = 1'b0;
    end else begin
      @(ck300_running);
    end
  end

  // register port, as the host drives it
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge hclk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge hclk);
    reg_write      = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge hclk);
    reg_address = address;
    #(hclk_ns / 4);
    data = reg_read_data;
  endtask

  // decisions of the model: line 17 * mode + count holds cmp
  logic decisions [0:33];
  bit   have_decisions = 1'b0;

  function automatic int found_count(input int m);
    for (int k = 0; k < COUNT_NONE; k++)
      if (decisions[COUNT_NONE * m + k] === 1'b0) return k;
    return COUNT_NONE;
  endfunction

  function automatic bit count_valid(input int count);
    return count >= COUNT_MIN && count <= COUNT_MAX;
  endfunction

  function automatic logic [15:0] thermometer(input int count);
    logic [15:0] legs;
    for (int i = 0; i < LEGS; i++) legs[i] = (i < count);
    return legs;
  endfunction

  function automatic int ones(input logic [15:0] legs);
    int n = 0;
    for (int i = 0; i < LEGS; i++) if (legs[i] === 1'b1) n++;
    return n;
  endfunction

  // post legs: the top n of those enabled both ways, n clamped to (k - 1) / 2
  function automatic int n_limit(input int ku, input int kd);
    int k = (ku < kd) ? ku : kd;
    if (k > LEGS) k = LEGS;
    return (k == 0) ? 0 : (k - 1) / 2;
  endfunction

  function automatic logic [15:0] post_legs(input int ku, input int kd, input int n);
    logic [15:0] legs;
    int k = (ku < kd) ? ku : kd;
    int n_applied = (n > n_limit(ku, kd)) ? n_limit(ku, kd) : n;
    if (k > LEGS) k = LEGS;
    for (int i = 0; i < LEGS; i++) legs[i] = (i < k) && (i >= k - n_applied);
    return legs;
  endfunction

  // trace of the calibration interface
  int trace_file = 0;

  function automatic longint time_ps();
    return longint'($realtime * 1000.0 + 0.5);
  endfunction

  // comparator
  int   n_decisions = 0;
  logic cmp_bit;

  always @(posedge strobe) begin : comparator
    int   count;
    logic m;
    logic [15:0] legs, other;
    m     = mode;
    legs  = m ? eu : ed;
    other = m ? ed : eu;
    count = ones(legs);
    n_decisions++;
    check(m === 1'b0 || m === 1'b1, "mode unknown at strobe");
    check(legs === thermometer(count), $sformatf("trial legs %b are no thermometer code", legs));
    check(other === 16'h0, $sformatf("the other array's legs %b are on during a search", other));
    check(half === 1'b1, "half low at strobe");
    check(cal_on === 1'b1, "cal_on low at strobe");
    cmp_bit = 1'bx;
    if (have_decisions && (m === 1'b0 || m === 1'b1)) cmp_bit = decisions[COUNT_NONE * m + count];
    else fail("strobe with no decisions loaded");
    if (trace_file != 0)
      $fdisplay(trace_file, "decision %0d %0d %0d %0d", time_ps(), m, count, cmp_bit);
    #(CMP_UNKNOWN_NS) cmp = 1'bx;
    #(CMP_SETTLE_NS - CMP_UNKNOWN_NS) cmp = cmp_bit;
  end

  // phases, counted mid-cycle
  bit          monitor_on   = 1'b0;
  int          phase_cycle  = -1;
  int          searches     = 0;
  int          search_modes [0:7];
  int          search_decisions [0:7];
  bit          in_search    = 1'b0;
  logic [15:0] decision_eu, decision_ed;
  logic        decision_mode;

  always @(negedge ck300) begin : phases
    bit want_phi1, want_phi2, want_strobe;
    if (monitor_on) begin
      check(^{eu, ed, half, cal_on, mode, phi1, phi2, strobe, dcc_en, en_up, en_dn, sel, dq_e,
              dq_o, wclk} !== 1'bx, "unknown output");
      if (phase_cycle < 0 && phi1 === 1'b1) begin
        phase_cycle   = 0;
        decision_eu   = eu;
        decision_ed   = ed;
        decision_mode = mode;
        if (!in_search) begin
          in_search = 1'b1;
          if (searches < 8) begin
            search_modes[searches]     = mode;
            search_decisions[searches] = 0;
          end
          searches++;
        end
        if (searches <= 8) search_decisions[searches - 1]++;
      end
      if (phase_cycle < 0) begin
        in_search = 1'b0;
        check({phi1, phi2, strobe, half, mode} === 5'b0 && eu === 16'h0 && ed === 16'h0,
              $sformatf("idle outside decisions: phi1 %b phi2 %b strobe %b half %b mode %b eu %h ed %h",
                        phi1, phi2, strobe, half, mode, eu, ed));
      end else begin
        want_phi1   = phase_cycle < PHI1_CYCLES;
        want_phi2   = phase_cycle >= PHI1_CYCLES + GAP1_CYCLES
                      && phase_cycle < PHI1_CYCLES + GAP1_CYCLES + PHI2_CYCLES;
        want_strobe = phase_cycle >= PHI1_CYCLES + GAP1_CYCLES + PHI2_CYCLES
                      && phase_cycle < DECISION_CYCLES - GAP2_CYCLES;
        check({phi1, phi2, strobe} === {want_phi1, want_phi2, want_strobe},
              $sformatf("decision cycle %0d: phi1 %b phi2 %b strobe %b, want %b %b %b",
                        phase_cycle, phi1, phi2, strobe, want_phi1, want_phi2, want_strobe));
        check(eu === decision_eu && ed === decision_ed && mode === decision_mode,
              $sformatf("decision cycle %0d: trial count or mode moved", phase_cycle));
        check(half === 1'b1 && cal_on === 1'b1,
              $sformatf("decision cycle %0d: half %b cal_on %b", phase_cycle, half, cal_on));
        phase_cycle++;
        if (phase_cycle == DECISION_CYCLES) phase_cycle = -1;
      end
    end
  end

  // cal_on
  int  cal_on_rises = 0;
  real cal_on_rise_ns = 0.0;
  real cal_on_fall_ns = 0.0;

  always @(posedge cal_on) begin
    cal_on_rises++;
    cal_on_rise_ns = $realtime;
  end

  always @(negedge cal_on) cal_on_fall_ns = $realtime;

  // dcc_en, and the end of its settle step: the search starts, or the sequencer runs or fails
  int  dcc_en_rises    = 0;
  int  dcc_en_falls    = 0;
  real dcc_en_rise_ns  = 0.0;
  real dcc_step_end_ns = 0.0;
  bit  dcc_step_ended  = 1'b0;

  always @(posedge dcc_en) begin
    dcc_en_rises++;
    dcc_en_rise_ns = $realtime;
    dcc_step_ended = 1'b0;
  end

  always @(negedge dcc_en) if (rstn === 1'b1) dcc_en_falls++;

  always @(posedge cal_on or posedge dut.u_seq.running or posedge dut.u_seq.failed) begin
    if (dcc_en === 1'b1 && !dcc_step_ended) begin
      dcc_step_ended  = 1'b1;
      dcc_step_end_ns = $realtime;
    end
  end

  // the rail flag rises half a ck300 period after the edge rail_lead cycles before the read
  int rail_lead = -1;

  always @(posedge dcc_en) begin
    if (rail_lead > 0) begin
      repeat (DCC_SETTLE_CYCLES - rail_lead) @(posedge ck300);
      @(negedge ck300);
      dcc_rail = 1'b1;
    end
  end

  // interface levels, written at the ck300 edge where they change
  logic [37:0] levels_last = 'x;

  always @(posedge ck300) begin : levels
    logic [37:0] now;
    #0.1;
    now = {phi1, phi2, strobe, mode, half, cal_on, eu, ed};
    if (trace_file != 0 && now !== levels_last)
      $fdisplay(trace_file, "level %0d %b %b %b %b %b %b %h %h", time_ps() - 100, phi1, phi2,
                strobe, mode, half, cal_on, eu, ed);
    levels_last = now;
  end

  // bring-up: reset with ck300 still, as div5 holds it, then the clock
  task automatic power_up(input bit with_ck300);
    #1 rstn = 1'b0;
    repeat (3) @(posedge hclk);
    #1 rstn = 1'b1;
    if (with_ck300) begin
      #7;
      ck300_running = 1'b1;
      @(posedge ck300);
      monitor_on = 1'b1;
    end
    repeat (4) @(posedge hclk);
  endtask

  // poll the status over the port until run or fail
  task automatic wait_for_end(input real limit_ns, output logic [7:0] status);
    real t_end;
    t_end = $realtime + limit_ns;
    status = '0;
    while ($realtime < t_end) begin
      read_register(ADDRESS_STATUS, status);
      if (status[3] === 1'b1 || status[4] === 1'b1) break;
      #100;
    end
    // let the last of the status cross
    repeat (8) @(posedge hclk);
    read_register(ADDRESS_STATUS, status);
  endtask

  task automatic check_status(input logic [7:0] status, input bit cal_done, input bit cal_fail,
                              input bit clamped, input bit running, input bit failed,
                              input int step);
    logic [7:0] want;
    want = {3'(step), failed, running, clamped, cal_fail, cal_done};
    check(status === want, $sformatf("status %b, want %b (step, fail, run, clamp, cal_fail, cal_done)",
                                     status, want));
  endtask

  task automatic check_slices(input int ku, input int kd, input int n, input string what);
    int ku_legs = (ku > LEGS) ? LEGS : ku;
    int kd_legs = (kd > LEGS) ? LEGS : kd;
    check(en_up === thermometer(ku_legs), $sformatf("%s: en_up %b, want %0d legs", what, en_up, ku_legs));
    check(en_dn === thermometer(kd_legs), $sformatf("%s: en_dn %b, want %0d legs", what, en_dn, kd_legs));
    check(sel === post_legs(ku, kd, n), $sformatf("%s: sel %b, want %b", what, sel, post_legs(ku, kd, n)));
  endtask

  // nothing on the outputs moves in run but the word clock (din is held still)
  task automatic check_quiet(input string what);
    logic [113:0] settled;
    int           moved = 0;
    settled = {eu, ed, half, cal_on, mode, phi1, phi2, strobe, dcc_en, en_up, en_dn, sel, dq_e,
               dq_o};
    repeat (QUIET_CYCLES) begin
      @(negedge ck300);
      if ({eu, ed, half, cal_on, mode, phi1, phi2, strobe, dcc_en, en_up, en_dn, sel, dq_e, dq_o}
          !== settled)
        moved++;
    end
    check(moved == 0, $sformatf("%s: outputs moved in %0d of %0d run cycles", what, moved, QUIET_CYCLES));
  endtask

  // settings pass to ck300 through the synchroniser: give them a microsecond
  task automatic settle();
    #1000;
    @(negedge ck300);
  endtask

  task automatic load_decisions(input string path);
    for (int i = 0; i < 34; i++) decisions[i] = 1'bx;
    $readmemb(path, decisions);
    have_decisions = 1'b1;
    for (int i = 0; i < 34; i++)
      if (decisions[i] !== 1'b0 && decisions[i] !== 1'b1) have_decisions = 1'b0;
    if (!have_decisions) begin
      $display("tb_tx_logic: decisions file %s is missing or incomplete", path);
      $display("failures = %0d", failures + 1);
      $finish;
    end
  endtask

  // control bit 7 is the rail flag as ck300's synchroniser passed it to hclk: the flag moved
  // just after a ck300 edge still reads old two edges on, where the status has not crossed yet,
  // and new once it has; the status takes it from the synchroniser's second edge, not before
  task automatic check_rail_read(input string what);
    logic       old_rail;
    logic [7:0] control;
    old_rail = dcc_rail;
    @(negedge hclk);
    reg_address = ADDRESS_CONTROL;
    @(negedge ck300);
    dcc_rail = !old_rail;
    #0.1;
    check(reg_read_data[7] === old_rail,
          $sformatf("%s: control bit 7 follows the rail flag at once", what));
    for (int k = 1; k <= RAIL_SYNC_CYCLES; k++) begin
      @(posedge ck300);
      #0.1;
      check(reg_read_data[7] === old_rail,
            $sformatf("%s: control bit 7 reads the rail flag's new value %0d ck300 edges after it moved",
                      what, k));
      check(dut.u_status_sync.source_data[18] === ((k == RAIL_SYNC_CYCLES) ? !old_rail : old_rail),
            $sformatf("%s: %0d ck300 edges after the rail flag moved to %b the status takes %b", what,
                      k, !old_rail, dut.u_status_sync.source_data[18]));
    end
    repeat (12) @(posedge hclk);
    read_register(ADDRESS_CONTROL, control);
    check(control[7] === !old_rail,
          $sformatf("%s: control bit 7 still %b after the rail flag's move crossed", what, control[7]));
    dcc_rail = old_rail;
    repeat (12) @(posedge hclk);
    read_register(ADDRESS_CONTROL, control);
    check(control[7] === old_rail,
          $sformatf("%s: control bit 7 still %b after the rail flag moved back", what, control[7]));
  endtask

  // one calibration from reset: the dcc step if on, the searches (or the override), the results
  // and the slices
  int         found_down_want, found_up_want, ku_want, kd_want, decisions_before;
  bit         fail_want, dcc_on, rail_high, railed_want;
  real        dcc_settle_ns;
  logic [7:0] status_read, found_up_read, found_down_read, control_read;

  task automatic calibrate(input int n_post, input bit override, input int override_up,
                           input int override_down);
    found_down_want = found_count(0);
    found_up_want   = found_count(1);
    fail_want       = !(count_valid(found_down_want) && count_valid(found_up_want));
    ku_want         = fail_want ? COUNT_DEFAULT : found_up_want;
    kd_want         = fail_want ? COUNT_DEFAULT : found_down_want;
    if (override) begin
      ku_want = override_up;
      kd_want = override_down;
    end
    // the synchroniser's second flop must hold the flag by the edge before the read
    railed_want = dcc_on && (rail_high || rail_lead > RAIL_SYNC_CYCLES);
    if (railed_want) begin
      ku_want = override ? override_up : COUNT_DEFAULT;
      kd_want = override ? override_down : COUNT_DEFAULT;
    end

    searches         = 0;
    cal_on_rises     = 0;
    dcc_en_rises     = 0;
    dcc_en_falls     = 0;
    decisions_before = n_decisions;
    dcc_rail         = rail_high;
    power_up(1'b1);
    check(en_up === thermometer(COUNT_DEFAULT) && en_dn === thermometer(COUNT_DEFAULT)
          && sel === 16'h0, "slices not at the default count before calibration");
    write_register(ADDRESS_N_POST, 8'(n_post));
    if (override) begin
      write_register(ADDRESS_OVERRIDE_UP, 8'(override_up));
      write_register(ADDRESS_OVERRIDE_DOWN, 8'(override_down));
    end
    write_register(ADDRESS_CONTROL, CONTROL_START | (override ? CONTROL_OVERRIDE : 8'h00)
                                    | (dcc_on ? CONTROL_DCC : 8'h00));
    wait_for_end(12000.0, status_read);
    read_register(ADDRESS_FOUND_UP, found_up_read);
    read_register(ADDRESS_FOUND_DOWN, found_down_read);
    read_register(ADDRESS_CONTROL, control_read);
    @(negedge ck300);

    check(control_read === {dcc_rail, 4'b0000, dcc_on, override, 1'b1},
          $sformatf("control reads %b with the rail flag at %b", control_read, dcc_rail));
    check(dcc_en === dcc_on && dcc_en_rises == int'(dcc_on) && dcc_en_falls == 0,
          $sformatf("dcc_en %b after %0d rises and %0d falls, want %0d from the step on",
                    dcc_en, dcc_en_rises, dcc_en_falls, dcc_on));
    if (dcc_on) begin
      dcc_settle_ns = dcc_step_end_ns - dcc_en_rise_ns;
      check(dcc_step_ended && dcc_settle_ns > (DCC_SETTLE_CYCLES - 0.5) * T_CK300_NS
            && dcc_settle_ns < (DCC_SETTLE_CYCLES + 0.5) * T_CK300_NS,
            $sformatf("the dcc step lasted %0.1f ns, want %0d ck300 cycles", dcc_settle_ns,
                      DCC_SETTLE_CYCLES));
      $display("dcc_settle_ns = %0.1f", dcc_settle_ns);
    end

    if (railed_want) begin
      check(n_decisions == decisions_before && cal_on_rises == 0,
            "railed dcc: a search started");
      check_status(status_read, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, STEP_DCC);
      check(found_up_read === 8'd0 && found_down_read === 8'd0,
            "railed dcc: found counts not zero");
      check(cal_on === 1'b0 && eu === 16'h0 && ed === 16'h0 && half === 1'b0,
            "railed dcc: the replica is not off");
      check_slices(ku_want, kd_want, 0, "after the dcc step failed");
      check_quiet("after the dcc step failed");
      check_rail_read("after the dcc step failed");
      return;
    end

    if (override) begin
      check(n_decisions == decisions_before && cal_on_rises == 0, "override: a search ran");
      check_status(status_read, 1'b0, 1'b0, n_post > n_limit(ku_want, kd_want), 1'b1, 1'b0,
                   STEP_NONE);
      check(found_up_read === 8'd0 && found_down_read === 8'd0, "override: found counts not zero");
    end else begin
      check(searches == 2, $sformatf("%0d searches, want 2", searches));
      check(search_modes[0] == 0 && search_modes[1] == 1, "searches not pull-down then pull-up");
      for (int s = 0; s < 2 && s < searches; s++)
        check(search_decisions[s] >= 1 && search_decisions[s] <= MAX_DECISIONS,
              $sformatf("search %0d made %0d decisions", s, search_decisions[s]));
      check(cal_on_rises == 1, $sformatf("cal_on rose %0d times", cal_on_rises));
      check(cal_on === 1'b0, "cal_on still high after calibration");
      check(cal_on_fall_ns - cal_on_rise_ns <= CAL_TIME_LIMIT_NS,
            $sformatf("calibration took %0.1f ns", cal_on_fall_ns - cal_on_rise_ns));
      check(found_up_read === 8'(found_up_want),
            $sformatf("pull-up search found %0d, the model's decisions give %0d", found_up_read,
                      found_up_want));
      check(found_down_read === 8'(found_down_want),
            $sformatf("pull-down search found %0d, the model's decisions give %0d",
                      found_down_read, found_down_want));
      check_status(status_read, 1'b1, fail_want, n_post > n_limit(ku_want, kd_want), !fail_want,
                   fail_want, STEP_NONE);
    end
    check_slices(ku_want, kd_want, n_post, "after calibration");
    check_quiet("after calibration");
    check_rail_read("after calibration");
  endtask

  task automatic write_result(input string path);
    int file;
    file = $fopen(path, "w");
    if (file == 0) begin
      fail($sformatf("cannot write %s", path));
      return;
    end
    $fdisplay(file, "found_up %0d", found_up_read);
    $fdisplay(file, "found_down %0d", found_down_read);
    $fdisplay(file, "status %0d", status_read);
    $fdisplay(file, "en_up %h", en_up);
    $fdisplay(file, "en_dn %h", en_dn);
    $fdisplay(file, "sel %h", sel);
    $fdisplay(file, "decisions %0d", n_decisions);
    $fclose(file);
  endtask

  // PRBS on the line, in the order sent: dq_e[0] dq_o[0] dq_e[1] ... dq_o[4] each cycle
  int prbs_bits_checked = 0;

  task automatic check_prbs(input int length);
    int   tap_near, tap_far, n_check, period, ones_in_period;
    logic [30:0] recent;           // recent[j]: the bit sent j + 1 bits ago
    logic line [10];
    int   seen = 0, ones_seen = 0, mismatches = 0;
    case (length)
      7:       begin tap_near = 6;  tap_far = 7;  n_check = 10 * 127;   end
      15:      begin tap_near = 14; tap_far = 15; n_check = 32767 + 15; end
      default: begin tap_near = 28; tap_far = 31; n_check = 20000;      end
    endcase
    period = (1 << length) - 1;
    din = 20'haaaaa;
    write_register(ADDRESS_PRBS, (length == 7) ? 8'd1 : (length == 15) ? 8'd2 : 8'd3);
    settle();
    while (seen < n_check + length) begin
      @(negedge ck300);
      for (int i = 0; i < 5; i++) begin
        line[2 * i]     = dq_e[i];
        line[2 * i + 1] = dq_o[i];
      end
      for (int k = 0; k < 10; k++) begin
        if (seen >= length) begin
          prbs_bits_checked++;
          if (line[k] !== (recent[tap_near - 1] ^ recent[tap_far - 1]))
            mismatches++;
          if (line[k] === 1'b1 && seen - length < period) ones_seen++;
        end
        recent = {recent[29:0], line[k]};
        seen++;
      end
    end
    check(mismatches == 0, $sformatf("PRBS%0d: %0d of %0d bits break x^%0d + x^%0d + 1", length,
                                     mismatches, n_check, tap_far, tap_near));
    // a stream stuck at zero obeys the recurrence too
    if (length < 31) begin
      ones_in_period = 1 << (length - 1);
      check(ones_seen == ones_in_period,
            $sformatf("PRBS%0d: %0d ones in a period, want %0d", length, ones_seen, ones_in_period));
    end else begin
      check(ones_seen > 0.48 * n_check && ones_seen < 0.52 * n_check,
            $sformatf("PRBS31: %0d ones in %0d bits", ones_seen, n_check));
    end

    // back to din
    write_register(ADDRESS_PRBS, 8'd0);
    settle();
    repeat (4) begin
      @(negedge ck300);
      check({dq_o, dq_e} === 10'b1111100000, $sformatf("PRBS off: line %b %b is not din", dq_o, dq_e));
    end
  endtask

  function automatic int unknown_bits(input logic [255:0] bits, input int width);
    int n = 0;
    for (int i = 0; i < width; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) n++;
    return n;
  endfunction

  // every output bit, counted once however often it is seen unknown
  logic [142:0] ever_unknown = '0;

  task automatic sample_outputs(input string what);
    logic [142:0] now;
    now = {dq_e, dq_o, wclk, reg_read_data, eu, ed, half, cal_on, mode, phi1, phi2, strobe, dcc_en,
           en_up, en_dn, sel};
    checks++;
    for (int i = 0; i < 143; i++)
      if (now[i] !== 1'b0 && now[i] !== 1'b1) ever_unknown[i] = 1'b1;
    if (unknown_bits(256'(now), 143) > 0)
      $display("unknown outputs %s: %0d bits", what, unknown_bits(256'(now), 143));
  endtask

  task automatic check_reset_values(input string what);
    check({eu, ed, half, cal_on, mode, phi1, phi2, strobe} === '0, $sformatf("%s: calibration outputs not cleared", what));
    check(dcc_en === 1'b0, $sformatf("%s: dcc_en not cleared", what));
    check(en_up === thermometer(COUNT_DEFAULT) && en_dn === thermometer(COUNT_DEFAULT) && sel === 16'h0,
          $sformatf("%s: slices not at the default count", what));
    check({dq_e, dq_o, wclk} === 11'b0, $sformatf("%s: data outputs not cleared", what));
  endtask

  // case settings
  string case_name, path;
  int    n_post, override_up, override_down, prbs_length;
  bit    override;
  real   t_start, t_fail;

  task automatic case_calibrate();
    if (!have_decisions && !override) fail("calibrate needs +decisions");
    calibrate(n_post, override, override_up, override_down);
    $display("found_up = %0d", found_up_read);
    $display("found_down = %0d", found_down_read);
    $display("cal_fail = %0d", status_read[1]);
    $display("searches = %0d", searches);
    if (!override && cal_on_rises > 0) begin
      $display("cal_time_ns = %0.1f", cal_on_fall_ns - cal_on_rise_ns);
      $display("cal_start_ns = %0.3f", cal_on_rise_ns);
    end
    if ($value$plusargs("result=%s", path)) write_result(path);
  endtask

  // N first, then overrides that lower the counts under it, then back
  task automatic case_override_after_n();
    int n;
    calibrate(0, 1'b0, 0, 0);
    check(!fail_want, "override_after_n needs a table where calibration succeeds");
    n = n_limit(ku_want, kd_want);
    write_register(ADDRESS_N_POST, 8'(n));
    settle();
    check_slices(ku_want, kd_want, n, "N at its limit");
    read_register(ADDRESS_STATUS, status_read);
    check(status_read[2] === 1'b0, "N at its limit reads clamped");
    write_register(ADDRESS_OVERRIDE_UP, 8'd8);
    write_register(ADDRESS_OVERRIDE_DOWN, 8'd8);
    write_register(ADDRESS_CONTROL, CONTROL_START | CONTROL_OVERRIDE);
    settle();
    check_slices(8, 8, n, "override to 8 after N");
    read_register(ADDRESS_STATUS, status_read);
    check(status_read[2] === (n > 3), "override to 8: clamp bit");
    write_register(ADDRESS_OVERRIDE_UP, 8'd12);
    write_register(ADDRESS_OVERRIDE_DOWN, 8'd4);
    settle();
    check_slices(12, 4, n, "override to 12 and 4 after N");
    read_register(ADDRESS_STATUS, status_read);
    check(status_read[2] === 1'b1, "override to 12 and 4: clamp bit");
    write_register(ADDRESS_CONTROL, CONTROL_START);
    settle();
    check_slices(ku_want, kd_want, n, "override off");
    read_register(ADDRESS_STATUS, status_read);
    check(status_read[2] === 1'b0, "override off: clamp bit");
    check_quiet("after the overrides");
  endtask

  // a failed calibration keeps the default count; N = 7 is then clamped to 5
  task automatic case_fail_then_n7();
    calibrate(0, 1'b0, 0, 0);
    check(fail_want, "fail_then_n7 needs a table where calibration fails");
    write_register(ADDRESS_N_POST, 8'd7);
    settle();
    check_slices(COUNT_DEFAULT, COUNT_DEFAULT, 7, "N = 7 after cal_fail");
    check(ones(sel) == (COUNT_DEFAULT - 1) / 2, $sformatf("N = 7 after cal_fail: %0d post legs", ones(sel)));
    repeat (8) @(posedge hclk);
    read_register(ADDRESS_STATUS, status_read);
    check_status(status_read, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1, STEP_NONE);
    check_quiet("N = 7 after cal_fail");
  endtask

  // a search that never reports its end: the ck300 time-out ends in FAIL
  task automatic case_stuck();
    string which;
    int    want_step;
    if (!$value$plusargs("stuck=%s", which)) which = "";
    want_step = -1;
    if (which == "down") begin
      force dut.u_seq.down_done = 1'b0;
      want_step = STEP_CAL_DOWN;
    end else if (which == "up") begin
      force dut.u_seq.up_done = 1'b0;
      want_step = STEP_CAL_UP;
    end else if (which == "deemph") begin
      force dut.u_seq.deemph_applied = 1'b0;
      want_step = STEP_DEEMPH;
    end else begin
      fail("stuck needs +stuck=down|up|deemph");
    end
    power_up(1'b1);
    write_register(ADDRESS_N_POST, 8'd2);
    write_register(ADDRESS_CONTROL, CONTROL_START);
    t_start = $realtime;
    wait_for_end(12000.0, status_read);
    // cal_done is left out: the force reaches tx_cal's own done flag too
    check(status_read[7:1] === {3'(want_step), 4'b1000},
          $sformatf("status %b, want step %0d and FAIL", status_read, want_step));
    check(cal_on === 1'b0 && eu === 16'h0 && ed === 16'h0 && half === 1'b0,
          "after the time-out the replica is not off");
    check_slices(COUNT_DEFAULT, COUNT_DEFAULT, (want_step == STEP_DEEMPH) ? 2 : 0, "after the time-out");
    if (want_step != STEP_DEEMPH) begin
      check(cal_on_fall_ns - cal_on_rise_ns >= (SEQUENCE_TIMEOUT_CYCLES - 2) * T_CK300_NS
            && cal_on_fall_ns - cal_on_rise_ns <= (SEQUENCE_TIMEOUT_CYCLES + 2) * T_CK300_NS,
            $sformatf("time-out after %0.1f ns", cal_on_fall_ns - cal_on_rise_ns));
      $display("timeout_ns = %0.1f", cal_on_fall_ns - cal_on_rise_ns);
    end
    check_quiet("after the time-out");
  endtask

  // no ck300: only the hclk watchdog can end the wait
  task automatic case_no_clock();
    logic [7:0] found;
    power_up(1'b0);
    write_register(ADDRESS_CONTROL, CONTROL_START);
    t_start = $realtime;
    t_fail  = 0.0;
    while ($realtime < t_start + 2 * WATCHDOG_TIMEOUT_CYCLES * hclk_ns) begin
      read_register(ADDRESS_STATUS, status_read);
      if (status_read[4] === 1'b1) begin
        t_fail = $realtime;
        break;
      end
    end
    check_status(status_read, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, STEP_CLOCK);
    check(t_fail >= t_start + (WATCHDOG_TIMEOUT_CYCLES - 2) * hclk_ns
          && t_fail <= t_start + (WATCHDOG_TIMEOUT_CYCLES + 8) * hclk_ns,
          $sformatf("watchdog FAIL after %0.1f ns", t_fail - t_start));
    read_register(ADDRESS_FOUND_UP, found);
    check(found === 8'd0, "no clock: found_up not zero");
    check_reset_values("no clock");
    $display("watchdog_ns = %0.1f", t_fail - t_start);
  endtask

  task automatic case_prbs();
    if (!$value$plusargs("prbs=%d", prbs_length)) prbs_length = 0;
    if (prbs_length != 7 && prbs_length != 15 && prbs_length != 31) fail("prbs needs +prbs=7|15|31");
    else begin
      power_up(1'b1);
      check_prbs(prbs_length);
      $display("prbs_bits_checked = %0d", prbs_bits_checked);
    end
  endtask

  // reset with ck300 still, at power-up and again from a running state
  task automatic case_reset();
    din      = 'x;
    dcc_rail = 1'bx;
    #1 rstn = 1'b0;
    #10 sample_outputs("in reset");
    check_reset_values("power-up reset");
    for (int a = 0; a < 8; a++) begin
      logic [7:0] value;
      read_register(3'(a), value);
      sample_outputs($sformatf("in reset, register %0d", a));
    end
    rstn = 1'b1;
    repeat (4) @(posedge hclk);
    for (int a = 0; a < 8; a++) begin
      logic [7:0] value;
      read_register(3'(a), value);
      sample_outputs($sformatf("after reset, register %0d", a));
    end
    check_reset_values("after reset, ck300 still");

    // run with PRBS31, overridden counts and dcc, then stop ck300 and reset again
    din      = '0;
    dcc_rail = 1'b0;
    ck300_running = 1'b1;
    write_register(ADDRESS_N_POST, 8'd3);
    write_register(ADDRESS_OVERRIDE_UP, 8'd13);
    write_register(ADDRESS_OVERRIDE_DOWN, 8'd12);
    write_register(ADDRESS_PRBS, 8'd3);
    write_register(ADDRESS_CONTROL, CONTROL_START | CONTROL_OVERRIDE | CONTROL_DCC);
    settle();
    repeat (DCC_SETTLE_CYCLES) @(negedge ck300);
    check_slices(13, 12, 3, "running before the second reset");
    check(dcc_en === 1'b1, "dcc_en low before the second reset");
    ck300_running = 1'b0;
    #20;
    din      = 'x;
    dcc_rail = 1'bx;
    rstn = 1'b0;
    #10 sample_outputs("reset from run");
    check_reset_values("reset from run, ck300 still");
    for (int a = 0; a < 8; a++) begin
      logic [7:0] value;
      read_register(3'(a), value);
      sample_outputs($sformatf("reset from run, register %0d", a));
      check(value === 8'd0, $sformatf("register %0d reads %h in reset", a, value));
    end
    unknown_outputs = unknown_bits(256'(ever_unknown), 143);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  // a dcc bit written in run waits for the next start, which follows a reset
  task automatic case_dcc_written();
    dcc_on = 1'b0;
    calibrate(2, 1'b0, 0, 0);
    check(!fail_want, "dcc_written needs a table where calibration succeeds");
    write_register(ADDRESS_CONTROL, CONTROL_START | CONTROL_DCC);
    settle();
    repeat (2 * DCC_SETTLE_CYCLES) @(negedge ck300);
    read_register(ADDRESS_CONTROL, control_read);
    check(control_read === (CONTROL_START | CONTROL_DCC),
          $sformatf("control reads %b", control_read));
    check(dcc_en === 1'b0 && dcc_en_rises == 0, "dcc bit written in run reached dcc_en");
    check(cal_on_rises == 1, "dcc bit written in run: a search started");
    read_register(ADDRESS_STATUS, status_read);
    check_status(status_read, 1'b1, 1'b0, 2 > n_limit(ku_want, kd_want), 1'b1, 1'b0, STEP_NONE);
    check_slices(ku_want, kd_want, 2, "dcc bit written in run");
    check_quiet("dcc bit written in run");

    // the next start, with the bit written again after the reset
    ck300_running = 1'b0;
    #20;
    dcc_on = 1'b1;
    calibrate(2, 1'b0, 0, 0);

    // the bit cleared in run leaves dcc_en high
    write_register(ADDRESS_CONTROL, CONTROL_START);
    settle();
    repeat (2 * DCC_SETTLE_CYCLES) @(negedge ck300);
    read_register(ADDRESS_CONTROL, control_read);
    check(control_read === CONTROL_START, $sformatf("control reads %b", control_read));
    check(dcc_en === 1'b1 && dcc_en_falls == 0, "dcc bit cleared in run reached dcc_en");
    check(cal_on_rises == 1, "dcc bit cleared in run: a search started");
    read_register(ADDRESS_STATUS, status_read);
    check_status(status_read, 1'b1, 1'b0, 2 > n_limit(ku_want, kd_want), 1'b1, 1'b0, STEP_NONE);
    check_quiet("dcc bit cleared in run");
  endtask

  // cases
  initial begin : run
    rstn = 1'bx;
    cmp  = 1'bx;
    if (!$value$plusargs("case=%s", case_name)) case_name = "";
    if ($value$plusargs("hclk_ns=%f", hclk_ns)) ;
    if (!$value$plusargs("n_post=%d", n_post)) n_post = 0;
    override = $value$plusargs("override_up=%d", override_up);
    if (override && !$value$plusargs("override_down=%d", override_down)) override = 1'b0;
    if ($value$plusargs("decisions=%s", path)) load_decisions(path);
    dcc_on    = $test$plusargs("dcc");
    rail_high = $test$plusargs("rail_high");
    if ($value$plusargs("rail_lead=%d", rail_lead)) ;
    if ($value$plusargs("trace=%s", path)) begin
      trace_file = $fopen(path, "w");
      if (trace_file == 0) fail($sformatf("cannot write %s", path));
      else $fdisplay(trace_file, "# time_ps phi1 phi2 strobe mode half cal_on eu ed, and decision time_ps mode count cmp");
    end

    if (case_name == "calibrate") case_calibrate();
    else if (case_name == "override_after_n") case_override_after_n();
    else if (case_name == "fail_then_n7") case_fail_then_n7();
    else if (case_name == "stuck") case_stuck();
    else if (case_name == "no_clock") case_no_clock();
    else if (case_name == "prbs") case_prbs();
    else if (case_name == "reset") case_reset();
    else if (case_name == "dcc_written") case_dcc_written();
    else fail($sformatf("unknown case '%s'", case_name));

    if (trace_file != 0) $fclose(trace_file);
    $display("decisions = %0d", n_decisions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // time limit, by simulated time
  initial begin
    #60000;
    fail("time limit reached");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
