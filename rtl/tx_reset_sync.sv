module tx_reset_sync (
  input  logic clock,
  input  logic rstn_async,
  output logic rstn
);

  logic rstn_meta;

  // asserts at once, releases on the second clock edge
  always_ff @(posedge clock or negedge rstn_async) begin
    if (!rstn_async) begin
      rstn_meta <= 1'b0;
      rstn      <= 1'b0;
    end else begin
      rstn_meta <= 1'b1;
      rstn      <= rstn_meta;
    end
  end

endmodule
