`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 20.0;
  localparam int OUTPUT_BITS = 12;

  typedef enum {UNKNOWN, RANDOM, FLOATING} drive_t;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       CE;
  logic       WE;
  logic [5:0] A;
  logic [3:0] D;
  wire        CEQ;
  wire        WEQ;
  wire  [5:0] AQ;
  wire  [3:0] DQ;

  int seed = 17;
  int unknown_outputs = 0;
  int checked = 0;

  sram_ctrl ctrl (.CLK, .RST_N, .CE, .WE, .A, .D, .CEQ, .WEQ, .AQ, .DQ);

  always #(PERIOD / 2) CLK = ~CLK;

  task automatic drive(drive_t kind);
    case (kind)
      UNKNOWN:  {CE, WE, A, D} = 'x;
      FLOATING: {CE, WE, A, D} = 'z;
      RANDOM:   {CE, WE, A, D} = $random(seed);
    endcase
  endtask

  // inputs and RST_N change at the falling edge, so each rising edge samples settled levels
  task automatic trial(drive_t kind, int reset_edges);
    logic [OUTPUT_BITS-1:0] outputs;
    int count;

    repeat (3) begin
      @(negedge CLK);
      drive(kind);
      RST_N = (kind == RANDOM) ? 1'($random(seed)) : 1'bx;
    end

    @(negedge CLK);
    RST_N = 1'b0;
    drive(kind);
    repeat (reset_edges) begin
      @(posedge CLK);
      #(PERIOD / 4);
      drive(kind);
    end

    // just before the next rising edge, with RST_N still low
    @(negedge CLK);
    #(PERIOD / 2 - 0.5);
    outputs = {CEQ, WEQ, AQ, DQ};
    count = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    $display("%s inputs, %0d reset edge(s): outputs %b, %0d unknown",
             kind.name(), reset_edges, outputs, count);
    unknown_outputs += count;
    checked += OUTPUT_BITS;
  endtask

  initial begin
    RST_N = 1'bx;
    drive(UNKNOWN);
    for (int edges = 1; edges <= 2; edges++) begin
      trial(UNKNOWN, edges);
      trial(RANDOM, edges);
      trial(FLOATING, edges);
    end
    $display("checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
