`timescale 1ns / 1ps

module tisane #(
  // times in ns from the rising CLK edge at 50 %, or between the named events
  parameter real T_CLK_AQ     = 0.45,   // register clock-to-Q of the address
  parameter real T_CLK_ACC    = 0.80,   // timing's replica of the clock-to-Q, then ACC
  parameter real T_ACC_SEL    = 0.50,   // predecoder and row gate
  parameter real T_SEL_WL     = 1.00,   // wordline hold-back and driver
  parameter real T_VPWR_DELAY = 0.10,   // SEL to the head switch's turn-on, through SELB
  parameter real T_VGND_DELAY = 0.05,   // SEL to the foot switch's turn-on
  parameter real TAU_VPWR     = 0.10,   // rail recovery through the head switch
  parameter real TAU_VGND     = 0.10,   // rail recovery through the foot switch
  parameter real T_CLK_SAE    = 3.30,   // timing's replica path to SAE, and WEN in a write
  parameter real T_CLK_END    = 5.00,   // timing ends the pulse, SEL falls
  parameter real SPLIT_RATE   = 150.0,  // data-line split of a cell on its read VGND, mV/ns
  parameter real SPLIT_LAG    = 0.10,   // WL rise to the start of that split
  parameter real SPLIT_LOW    = 25.0,   // mV, at which T_SENSE_LOW is taken
  parameter real SPLIT_HIGH   = 100.0,  // mV, at which T_SENSE_HIGH is taken
  parameter real T_SENSE_LOW  = 0.90,   // SAE to Q with SPLIT_LOW at the sense amplifier
  parameter real T_SENSE_HIGH = 0.70,   // SAE to Q with SPLIT_HIGH
  parameter real SPLIT_MIN    = 50.0,   // mV, four sigma of the sense amplifier's offset
  parameter real V_CHAR       = 1.08,   // supply at which the standby figures were taken
  parameter real V_CELL_SB    = 0.40,   // settled VPWR - VGND of a row at V_CHAR
  parameter real V_HOLD       = 0.10,   // lowest cell supply at which a cell keeps its level
  parameter real V_RAIL_OK    = 0.010   // rail error at WL rise that a read tolerates
) (
  input  logic       CLK,
  input  logic       CE,
  input  logic       WE,
  input  logic       RST_N,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q,
  input  real        VDD,
  input  real        VSS
);

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;

  logic       CEQ, WEQ;
  logic [5:0] AQ;
  logic [3:0] DQ;

  sram_ctrl ctrl (
    .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .A(A), .D(D),
    .CEQ(CEQ), .WEQ(WEQ), .AQ(AQ), .DQ(DQ)
  );

  // cell r, c; bit b of a word lives in column 4b + A[1:0]
  logic [COLUMNS-1:0] cells [ROWS];
  logic [ROWS-1:0]    sel;
  logic               acc, wl, sae;

  // rails of each row, and the state the read found
  real vpwr [ROWS];
  real vgnd [ROWS];
  real vpwr_at_wl, vgnd_at_wl, split_at_sae, t_sense;
  int  lost_rows, rail_hazards, weak_reads;

  // settled standby rails; the clamp pair drops a fixed voltage below the supply
  function automatic real cell_supply_sb();
    return VDD - VSS - (V_CHAR - V_CELL_SB);
  endfunction

  // the latch resolves a small split in a time that grows with its logarithm
  function automatic real sense_time(real split);
    real slope;
    slope = (T_SENSE_LOW - T_SENSE_HIGH) / $ln(SPLIT_HIGH / SPLIT_LOW);
    return T_SENSE_HIGH + slope * $ln(SPLIT_HIGH / split);
  endfunction

  // a row stands by on its clamps, and keeps its data only above the hold limit
  task automatic stand_by(int row);
    real supply;
    supply = cell_supply_sb();
    vpwr[row] = (VDD + VSS + supply) / 2.0;
    vgnd[row] = (VDD + VSS - supply) / 2.0;
    if (supply < V_HOLD) begin
      cells[row] = 'x;
      lost_rows++;
    end
  endtask

  function automatic real recovered(real start, real target, real delay, real tau, real elapsed);
    if (elapsed < delay) return start;
    return target + (start - target) * $exp(-(elapsed - delay) / tau);
  endfunction

  initial begin
    Q = 'x;
    sel = '0;
    acc = 0;
    wl = 0;
    sae = 0;
    lost_rows = 0;
    rail_hazards = 0;
    weak_reads = 0;
    for (int row = 0; row < ROWS; row++) begin
      cells[row] = 'x;
    end
    #0;
    for (int row = 0; row < ROWS; row++) stand_by(row);
  end

  // a supply change moves every row that stands by
  always @(VDD or VSS) begin
    for (int row = 0; row < ROWS; row++)
      if (!sel[row]) stand_by(row);
  end

  // the self-timed access; CEQ starts the pulse, and the decoder, the write drivers and the
  // column mux take AQ, DQ and WEQ as they stand during it
  always @(posedge CLK) begin
    #(T_CLK_AQ);
    if (CEQ === 1'b1) access();
    else if (CEQ !== 1'b0) Q <= #(T_CLK_SAE - T_CLK_AQ) 'x;
  end

  task automatic spoil(logic [3:0] row, logic [1:0] select);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      cells[row][4 * bit_index + select] = 1'bx;
  endtask

  // an address that moves under an open row reaches the old word and the new one
  task automatic address_moved(logic [3:0] row, logic [1:0] select);
    spoil(row, select);
    if (^AQ !== 1'bx) spoil(AQ[5:2], AQ[1:0]);
    else for (int index = 0; index < ROWS; index++) cells[index] = 'x;
  endtask

  task automatic access();
    real opened;
    logic [3:0] row, word;
    logic [1:0] select;
    logic write;

    #(T_CLK_ACC - T_CLK_AQ) acc = 1;
    #(T_ACC_SEL);
    {row, select, write} = {AQ, WEQ};
    if (^{row, select, write} === 1'bx) begin
      for (int index = 0; index < ROWS; index++) cells[index] = 'x;
      Q <= #(T_CLK_SAE - T_CLK_ACC - T_ACC_SEL) 'x;
      #(T_CLK_END - T_CLK_ACC - T_ACC_SEL) acc = 0;
      return;
    end
    sel[row] = 1;
    opened = $realtime;

    #(T_SEL_WL) wl = 1;
    vpwr_at_wl = recovered(vpwr[row], VDD, T_VPWR_DELAY, TAU_VPWR, $realtime - opened);
    vgnd_at_wl = recovered(vgnd[row], VSS, T_VGND_DELAY, TAU_VGND, $realtime - opened);
    vpwr[row] = VDD;
    vgnd[row] = VSS;
    if (VDD - vpwr_at_wl > V_RAIL_OK || vgnd_at_wl - VSS > V_RAIL_OK) rail_hazards++;

    // the data phase starts at the replica's time, whatever the bitlines did
    split_at_sae = SPLIT_RATE * (T_CLK_SAE - T_CLK_ACC - T_ACC_SEL - T_SEL_WL - SPLIT_LAG);
    if (split_at_sae > 1e3 * (VDD - VSS)) split_at_sae = 1e3 * (VDD - VSS);
    #(T_CLK_SAE - T_CLK_ACC - T_ACC_SEL - T_SEL_WL) sae = 1;
    if ({AQ, WEQ} !== {row, select, write}) begin
      address_moved(row, select);
      Q <= #(sense_time(SPLIT_MIN)) 'x;
    end else if (write) begin
      for (int bit_index = 0; bit_index < 4; bit_index++)
        cells[row][4 * bit_index + select] = DQ[bit_index];
    end else begin
      for (int bit_index = 0; bit_index < 4; bit_index++)
        word[bit_index] = cells[row][4 * bit_index + select];
      if (split_at_sae < SPLIT_MIN) begin
        weak_reads++;
        word = 'x;
        t_sense = sense_time(SPLIT_MIN);
      end else begin
        t_sense = sense_time(split_at_sae);
      end
      Q <= #(t_sense) word;
    end

    // the write drivers and the decoder stay on the registers until the pulse ends
    #(T_CLK_END - T_CLK_SAE);
    if (AQ !== {row, select}) begin
      address_moved(row, select);
    end else if (write) begin
      for (int bit_index = 0; bit_index < 4; bit_index++)
        cells[row][4 * bit_index + select] = WEQ === 1'b1 ? DQ[bit_index] : 1'bx;
    end
    acc = 0;
    sel[row] = 0;
    wl = 0;
    sae = 0;
    stand_by(row);
  endtask

endmodule
