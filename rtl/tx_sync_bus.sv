module tx_sync_bus #(
  parameter int WIDTH = 8
) (
  input  logic             source_clock,
  input  logic             source_rstn,
  input  logic [WIDTH-1:0] source_data,
  input  logic             destination_clock,
  input  logic             destination_rstn,
  output logic [WIDTH-1:0] destination_data,
  output logic             destination_valid
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             primed;
  logic             acknowledge;
  logic             request_sync;
  logic             request_seen;

  // source: a copy that stays put from the request flip until the acknowledge comes back,
  // so the destination takes it whole; the first copy goes over even if it is all zeros
  always_ff @(posedge source_clock or negedge source_rstn) begin
    if (!source_rstn) begin
      held    <= '0;
      request <= 1'b0;
      primed  <= 1'b0;
    end else if (request == acknowledge && (!primed || source_data != held)) begin
      held    <= source_data;
      request <= ~request;
      primed  <= 1'b1;
    end
  end

  tx_sync_bit u_request_sync (
    .clock (destination_clock),
    .rstn  (destination_rstn),
    .d     (request),
    .q     (request_sync)
  );

  // destination
  always_ff @(posedge destination_clock or negedge destination_rstn) begin
    if (!destination_rstn) begin
      request_seen      <= 1'b0;
      destination_data  <= '0;
      destination_valid <= 1'b0;
    end else if (request_sync != request_seen) begin
      request_seen      <= request_sync;
      destination_data  <= held;
      destination_valid <= 1'b1;
    end
  end

  tx_sync_bit u_acknowledge_sync (
    .clock (source_clock),
    .rstn  (source_rstn),
    .d     (request_seen),
    .q     (acknowledge)
  );

endmodule
