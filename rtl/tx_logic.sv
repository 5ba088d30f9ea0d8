module tx_logic (
  input  logic        ck300,
  input  logic        hclk,
  input  logic        rstn,

  // data
  input  logic [19:0] din,
  output logic [4:0]  dq_e,
  output logic [4:0]  dq_o,
  output logic        wclk,

  // register port, hclk
  input  logic        reg_write,
  input  logic [2:0]  reg_address,
  input  logic [7:0]  reg_write_data,
  output logic [7:0]  reg_read_data,

  // replica and comparator
  input  logic        cmp,
  output logic [15:0] eu,
  output logic [15:0] ed,
  output logic        half,
  output logic        cal_on,
  output logic        mode,
  output logic        phi1,
  output logic        phi2,
  output logic        strobe,

  // duty-cycle correction
  output logic        dcc_en,
  input  logic        dcc_rail,

  // slices
  output logic [15:0] en_up,
  output logic [15:0] en_dn,
  output logic [15:0] sel
);

  logic rstn_ck300;
  logic rstn_hclk;

  tx_reset_sync u_reset_ck300 (
    .clock      (ck300),
    .rstn_async (rstn),
    .rstn       (rstn_ck300)
  );

  tx_reset_sync u_reset_hclk (
    .clock      (hclk),
    .rstn_async (rstn),
    .rstn       (rstn_hclk)
  );

  // registers, hclk
  logic       start;
  logic       override_enable;
  logic       dcc_enable;
  logic [1:0] prbs_mode;
  logic [2:0] n_post;
  logic [4:0] override_up;
  logic [4:0] override_down;
  logic       no_clock;
  logic       status_valid;
  logic [18:0] status_hclk;

  tx_regs u_regs (
    .hclk            (hclk),
    .rstn            (rstn_hclk),
    .reg_write       (reg_write),
    .reg_address     (reg_address),
    .reg_write_data  (reg_write_data),
    .reg_read_data   (reg_read_data),
    .start           (start),
    .override_enable (override_enable),
    .dcc_en          (dcc_enable),
    .prbs_mode       (prbs_mode),
    .n_post          (n_post),
    .override_up     (override_up),
    .override_down   (override_down),
    .status_valid    (status_valid),
    .cal_done        (status_hclk[0]),
    .cal_fail        (status_hclk[1]),
    .n_clamped       (status_hclk[2]),
    .running         (status_hclk[3]),
    .failed          (status_hclk[4]),
    .step            (status_hclk[7:5]),
    .found_up        (status_hclk[12:8]),
    .found_down      (status_hclk[17:13]),
    .dcc_rail        (status_hclk[18]),
    .no_clock        (no_clock)
  );

  // settings to ck300
  logic        config_valid;
  logic [17:0] config_ck300;
  logic        config_start;
  logic        config_override_enable;
  logic        config_dcc_enable;
  logic [4:0]  config_override_up;
  logic [4:0]  config_override_down;
  logic [2:0]  config_n_post;
  logic [1:0]  config_prbs_mode;

  tx_sync_bus #(.WIDTH(18)) u_config_sync (
    .source_clock      (hclk),
    .source_rstn       (rstn_hclk),
    .source_data       ({dcc_enable, prbs_mode, n_post, override_down, override_up, override_enable,
                         start}),
    .destination_clock (ck300),
    .destination_rstn  (rstn_ck300),
    .destination_data  (config_ck300),
    .destination_valid (config_valid)
  );

  assign {config_dcc_enable, config_prbs_mode, config_n_post, config_override_down,
          config_override_up, config_override_enable, config_start} = config_ck300;

  // dcc's rail flag
  logic dcc_railed;

  tx_sync_bit u_dcc_rail_sync (
    .clock (ck300),
    .rstn  (rstn_ck300),
    .d     (dcc_rail),
    .q     (dcc_railed)
  );

  // sequencer and watchdog
  logic       down_done;
  logic       up_done;
  logic [4:0] found_down;
  logic [4:0] found_up;
  logic       cal_done;
  logic       cal_fail;
  logic [4:0] cal_count_down;
  logic [4:0] cal_count_up;
  logic       start_down;
  logic       start_up;
  logic       deemph_on;
  logic       deemph_applied;
  logic [4:0] count_up;
  logic [4:0] count_down;
  logic       running;
  logic       failed;
  logic [2:0] step;
  logic       n_clamped;

  tx_seq u_seq (
    .ck300           (ck300),
    .rstn_ck300      (rstn_ck300),
    .hclk            (hclk),
    .rstn_hclk       (rstn_hclk),
    .start           (start),
    .no_clock        (no_clock),
    .config_valid    (config_valid),
    .config_start    (config_start),
    .override_enable (config_override_enable),
    .dcc_enable      (config_dcc_enable),
    .dcc_railed      (dcc_railed),
    .override_up     (config_override_up),
    .override_down   (config_override_down),
    .down_done       (down_done),
    .up_done         (up_done),
    .cal_fail        (cal_fail),
    .cal_count_up    (cal_count_up),
    .cal_count_down  (cal_count_down),
    .deemph_applied  (deemph_applied),
    .cal_on          (cal_on),
    .start_down      (start_down),
    .start_up        (start_up),
    .deemph_on       (deemph_on),
    .dcc_en          (dcc_en),
    .count_up        (count_up),
    .count_down      (count_down),
    .running         (running),
    .failed          (failed),
    .step            (step)
  );

  tx_cal u_cal (
    .ck300      (ck300),
    .rstn       (rstn_ck300),
    .enable     (cal_on),
    .start_down (start_down),
    .start_up   (start_up),
    .cmp        (cmp),
    .eu         (eu),
    .ed         (ed),
    .half       (half),
    .mode       (mode),
    .phi1       (phi1),
    .phi2       (phi2),
    .strobe     (strobe),
    .down_done  (down_done),
    .up_done    (up_done),
    .found_down (found_down),
    .found_up   (found_up),
    .cal_done   (cal_done),
    .cal_fail   (cal_fail),
    .count_down (cal_count_down),
    .count_up   (cal_count_up)
  );

  tx_slicemap u_slicemap (
    .ck300          (ck300),
    .rstn           (rstn_ck300),
    .count_up       (count_up),
    .count_down     (count_down),
    .n_post         (config_n_post),
    .deemph_on      (deemph_on),
    .en_up          (en_up),
    .en_dn          (en_dn),
    .sel            (sel),
    .n_clamped      (n_clamped),
    .deemph_applied (deemph_applied)
  );

  // status to hclk
  tx_sync_bus #(.WIDTH(19)) u_status_sync (
    .source_clock      (ck300),
    .source_rstn       (rstn_ck300),
    .source_data       ({dcc_railed, found_down, found_up, step, failed, running, n_clamped,
                         cal_fail, cal_done}),
    .destination_clock (hclk),
    .destination_rstn  (rstn_hclk),
    .destination_data  (status_hclk),
    .destination_valid (status_valid)
  );

  // data path: PRBS mode replaces din
  logic [19:0] prbs_word;
  logic [19:0] gearbox_din;

  tx_prbs u_prbs (
    .ck300     (ck300),
    .rstn      (rstn_ck300),
    .prbs_mode (config_prbs_mode),
    .word      (prbs_word)
  );

  assign gearbox_din = (config_prbs_mode != 2'd0) ? prbs_word : din;

  tx_gearbox u_gearbox (
    .ck300 (ck300),
    .rstn  (rstn_ck300),
    .din   (gearbox_din),
    .dq_e  (dq_e),
    .dq_o  (dq_o),
    .wclk  (wclk)
  );

endmodule
