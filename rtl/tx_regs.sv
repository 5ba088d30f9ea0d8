module tx_regs (
  input  logic       hclk,
  input  logic       rstn,
  input  logic       reg_write,
  input  logic [2:0] reg_address,
  input  logic [7:0] reg_write_data,
  output logic [7:0] reg_read_data,

  // settings
  output logic       start,
  output logic       override_enable,
  output logic       dcc_en,
  output logic [1:0] prbs_mode,
  output logic [2:0] n_post,
  output logic [4:0] override_up,
  output logic [4:0] override_down,

  // status from ck300, and the watchdog's own
  input  logic       status_valid,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       n_clamped,
  input  logic       running,
  input  logic       failed,
  input  logic [2:0] step,
  input  logic [4:0] found_up,
  input  logic [4:0] found_down,
  input  logic       dcc_rail,
  input  logic       no_clock
);

  localparam logic [2:0] ADDRESS_CONTROL       = 3'd0;
  localparam logic [2:0] ADDRESS_PRBS          = 3'd1;
  localparam logic [2:0] ADDRESS_N_POST        = 3'd2;
  localparam logic [2:0] ADDRESS_OVERRIDE_UP   = 3'd3;
  localparam logic [2:0] ADDRESS_OVERRIDE_DOWN = 3'd4;
  localparam logic [2:0] ADDRESS_STATUS        = 3'd5;
  localparam logic [2:0] ADDRESS_FOUND_UP      = 3'd6;
  localparam logic [2:0] ADDRESS_FOUND_DOWN    = 3'd7;

  localparam logic [2:0] STEP_CLOCK = 3'd1;

  always_ff @(posedge hclk or negedge rstn) begin
    if (!rstn) begin
      start           <= 1'b0;
      override_enable <= 1'b0;
      dcc_en          <= 1'b0;
      prbs_mode       <= 2'd0;
      n_post          <= 3'd0;
      override_up     <= 5'd0;
      override_down   <= 5'd0;
    end else if (reg_write) begin
      case (reg_address)
        ADDRESS_CONTROL: begin
          start           <= reg_write_data[0];
          override_enable <= reg_write_data[1];
          dcc_en          <= reg_write_data[2];
        end
        ADDRESS_PRBS:          prbs_mode     <= reg_write_data[1:0];
        ADDRESS_N_POST:        n_post        <= reg_write_data[2:0];
        ADDRESS_OVERRIDE_UP:   override_up   <= reg_write_data[4:0];
        ADDRESS_OVERRIDE_DOWN: override_down <= reg_write_data[4:0];
        default: ;
      endcase
    end
  end

  // status: the ck300 side once it has sent a value; a missing ck300 only the watchdog can tell
  logic [7:0] status;

  always_comb begin
    status = '0;
    if (status_valid) status = {step, failed, running, n_clamped, cal_fail, cal_done};
    if (no_clock)     status = {STEP_CLOCK, 1'b1, 4'b0000};
  end

  always_comb begin
    case (reg_address)
      ADDRESS_CONTROL:       reg_read_data = {status_valid && dcc_rail, 4'd0, dcc_en,
                                              override_enable, start};
      ADDRESS_PRBS:          reg_read_data = {6'd0, prbs_mode};
      ADDRESS_N_POST:        reg_read_data = {5'd0, n_post};
      ADDRESS_OVERRIDE_UP:   reg_read_data = {3'd0, override_up};
      ADDRESS_OVERRIDE_DOWN: reg_read_data = {3'd0, override_down};
      ADDRESS_STATUS:        reg_read_data = status;
      ADDRESS_FOUND_UP:      reg_read_data = status_valid ? {3'd0, found_up} : 8'd0;
      default:               reg_read_data = status_valid ? {3'd0, found_down} : 8'd0;
    endcase
  end

endmodule
