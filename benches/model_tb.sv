`timescale 1ns / 1ps

// first read of a standby row with Q holding the opposite word, as the access bench does;
// the block figures arrive as defines from benches/model.py
module model_tb;

  localparam real PERIOD = 20.0;
  localparam logic [5:0] READ_ADDRESS = 4 * `ROW + `SELECT;
  localparam logic [5:0] OTHER_ADDRESS = 4 * ((`ROW + 4) % 16) + `SELECT;
  localparam logic [3:0] WORD = 4'b0101;

  logic       CLK = 0, CE = 0, WE = 0, RST_N = 0;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  logic [3:0] Q;
  real        VDD = `VDD_BENCH, VSS = 0.0;
  real        edge_time, last_change;
  int         read_errors = 0, hazards_before, weak_before;

  tisane #(
    .T_CLK_AQ(`T_CLK_AQ), .T_CLK_ACC(`T_CLK_ACC), .T_ACC_SEL(`T_ACC_SEL), .T_SEL_WL(`T_SEL_WL),
    .TAU_VPWR(`TAU_VPWR), .TAU_VGND(`TAU_VGND),
    .T_VPWR_DELAY(`T_VPWR_DELAY), .T_VGND_DELAY(`T_VGND_DELAY), .T_CLK_SAE(`T_CLK_SAE), .T_CLK_END(`T_CLK_END),
    .SPLIT_RATE(`SPLIT_RATE), .SPLIT_LAG(`SPLIT_LAG), .SPLIT_LOW(`SPLIT_LOW), .SPLIT_HIGH(`SPLIT_HIGH),
    .T_SENSE_LOW(`T_SENSE_LOW), .T_SENSE_HIGH(`T_SENSE_HIGH),
    .V_CHAR(`V_CHAR), .V_CELL_SB(`V_CELL_SB), .V_HOLD(`V_HOLD)
  ) dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  always @(Q) last_change = $realtime;

  task automatic cycle(logic enable, logic write, logic [5:0] address, logic [3:0] data);
    @(negedge CLK);
    CE = enable;
    WE = write;
    A = address;
    D = data;
  endtask

  initial begin
    cycle(0, 0, '0, '0);
    RST_N = 1;

    // the word, the opposite word elsewhere, and a read of the opposite
    cycle(1, 1, READ_ADDRESS, WORD);
    cycle(1, 1, OTHER_ADDRESS, ~WORD);
    cycle(1, 0, OTHER_ADDRESS, '0);
    cycle(0, 0, '0, '0);
    cycle(0, 0, '0, '0);
    if (Q !== ~WORD) read_errors += 4;

    // the read of the standby row
    hazards_before = dut.rail_hazards;
    weak_before = dut.weak_reads;
    cycle(1, 0, READ_ADDRESS, '0);
    @(posedge CLK);
    edge_time = $realtime;
    cycle(0, 0, '0, '0);
    #(PERIOD / 2 - 1.0);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (Q[bit_index] !== WORD[bit_index]) read_errors++;

    $display("t_model_ns = %.4f", last_change - edge_time);
    $display("read_errors = %0d", read_errors);
    $display("split_at_sae_mv = %.3f", dut.split_at_sae);
    $display("vpwr_at_wl_mv = %.3f", 1e3 * (VDD - dut.vpwr_at_wl));
    $display("vgnd_at_wl_mv = %.3f", 1e3 * (dut.vgnd_at_wl - VSS));
    $display("rail_hazards = %0d", dut.rail_hazards - hazards_before);
    $display("weak_reads = %0d", dut.weak_reads - weak_before);
    $display("lost_rows = %0d", dut.lost_rows);
    $finish;
  end

endmodule
