module sram_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic       CEQ,
  output logic       WEQ,
  output logic [5:0] AQ,
  output logic [3:0] DQ
);

  // The clear is synchronous on purpose: an asynchronous one could move AQ, DQ
  // or WEQ in the middle of a self-timed pulse and write an unaddressed word.
  always_ff @(posedge CLK) begin
    if (!RST_N) begin
      CEQ <= 1'b0;
      WEQ <= 1'b0;
      AQ  <= '0;
      DQ  <= '0;
    end else begin
      CEQ <= CE;
      WEQ <= WE;
      AQ  <= A;
      DQ  <= D;
    end
  end

endmodule
