`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 20.0;
  localparam real SAMPLE = 0.1;
  localparam real PARK = 200.0;
  localparam int WORDS = 64;
  localparam int RANDOM_OPERATIONS = 4000;
  localparam int REPORTED = 20;

  logic       CLK = 1'b0;
  logic       CE = 1'b0;
  logic       WE = 1'b0;
  logic       RST_N = 1'b0;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  wire  [3:0] Q;
  real        VDD = 1.2;
  real        VSS = 0.0;

  tisane dut (.CLK, .CE, .WE, .RST_N, .A, .D, .Q, .VDD, .VSS);

  // reference
  logic [3:0] memory [WORDS];
  logic [3:0] expected_q = 'x;
  bit         q_known = 1'b0;

  // the access registered at the last rising edge, if any
  bit         pending = 1'b0;
  logic [3:0] pending_row;
  bit         row_seen;

  int failures = 0;
  int checks = 0;
  int seed = 20261226;

  task automatic fail(string what);
    failures++;
    if (failures <= REPORTED) $display("%0t ns: %s", $time / 1000.0, what);
  endtask

  // any selected row must be the one addressed by the access in flight
  always @(dut.sel) begin
    if (dut.sel !== '0) begin
      if (!pending)
        fail($sformatf("sel %b with no access", dut.sel));
      else if (dut.sel !== (16'b1 << pending_row))
        fail($sformatf("sel %b with row %0d addressed", dut.sel, pending_row));
      else
        row_seen = 1'b1;
    end
  end

  task automatic check(string when);
    checks++;
    if (pending && !row_seen) fail($sformatf("row %0d never selected (%s)", pending_row, when));
    if (dut.sel !== '0) fail($sformatf("sel %b still high (%s)", dut.sel, when));
    if (q_known && Q !== expected_q)
      fail($sformatf("Q %b, expected %b (%s)", Q, expected_q, when));
  endtask

  // The inputs change at the falling edge, half a cycle before the edge that takes them, and
  // Q and sel are checked just before that edge. A reset falling inside the pulse is set
  // reset_after ns after the edge instead.
  task automatic cycle(bit ce, bit we, logic [5:0] address, logic [3:0] data,
                       bit rst_n = 1'b1, real high = PERIOD / 2, real low = PERIOD / 2,
                       real reset_after = -1.0);
    CE = ce;
    WE = we;
    A = address;
    D = data;
    if (reset_after < 0) RST_N = rst_n;
    #(low - SAMPLE);
    check("before the edge");
    pending = 1'b0;
    #(SAMPLE);

    CLK = 1'b1;
    if (rst_n && ce) begin
      pending = 1'b1;
      pending_row = address[5:2];
      row_seen = 1'b0;
      if (we) begin
        memory[address] = data;
      end else begin
        expected_q = memory[address];
        q_known = 1'b1;
      end
    end
    if (reset_after >= 0) begin
      #(reset_after) RST_N = 1'b0;
      #(high - reset_after);
    end else begin
      #(high);
    end
    if (high > PERIOD) check("clock parked high");
    CLK = 1'b0;
  endtask

  task automatic write(logic [5:0] address, logic [3:0] data);
    cycle(1'b1, 1'b1, address, data);
  endtask

  task automatic read(logic [5:0] address);
    cycle(1'b1, 1'b0, address, 4'($random(seed)));
  endtask

  task automatic idle();
    cycle(1'b0, 1'($random(seed)), 6'($random(seed)), 4'($random(seed)));
  endtask

  function automatic logic [3:0] stripe(int address, bit invert);
    return ((address % 2 == 0) ^ invert) ? 4'b0101 : 4'b1010;
  endfunction

  initial begin
    int kind;

    for (int word = 0; word < WORDS; word++) memory[word] = 'x;

    // reset with the inputs moving
    repeat (2) cycle(1'b1, 1'($random(seed)), 6'($random(seed)), 4'($random(seed)), 1'b0);
    idle();

    // a word never written
    read(6'd63);

    // every word written and read back, each word the inverse of the one before
    for (int invert = 0; invert < 2; invert++) begin
      for (int address = 0; address < WORDS; address++) write(6'(address), stripe(address, invert));
      for (int address = 0; address < WORDS; address++) read(6'(address));
    end

    // back to back with opposite data, in one row and across rows
    for (int address = 0; address < WORDS; address += 5) begin
      write(6'(address), 4'b1111);
      read(6'(address));
      write(6'(address ^ 6'b000001), 4'b0000);
      read(6'(address ^ 6'b000001));
      write(6'(address ^ 6'b100100), 4'b1001);
      write(6'(address), 4'b0110);
      read(6'(address ^ 6'b100100));
      read(6'(address));
    end

    // RST_N falls in the data phase of a write, midway from SAE to the end of the model's
    // pulse, and is taken at the next edge with CE and WE still high for another word, so
    // the write completes and nothing else changes
    write(6'd0, 4'b0011);
    write(6'd42, 4'b0000);
    read(6'd42);
    cycle(1'b1, 1'b1, 6'd42, 4'b1111, 1'b1, PERIOD / 2, PERIOD / 2,
          (dut.T_CLK_SAE + dut.T_CLK_END) / 2);
    cycle(1'b1, 1'b1, 6'd21, 4'b1100, 1'b0);
    idle();
    read(6'd42);
    read(6'd0);
    read(6'd21);

    // the clock parked high after a read, then low after a write
    read(6'd42);
    cycle(1'b1, 1'b0, 6'd7, 4'b0000, 1'b1, PARK);
    write(6'd7, 4'b1000);
    cycle(1'b0, 1'b0, 6'd0, 4'b0000, 1'b1, PERIOD / 2, PARK);
    read(6'd7);
    cycle(1'b1, 1'b1, 6'd7, 4'b0111, 1'b1, PERIOD / 2, PARK);
    cycle(1'b0, 1'b0, 6'd0, 4'b0000, 1'b1, PERIOD / 2, PARK);
    read(6'd7);

    // seeded random operations against the reference
    for (int operation = 0; operation < RANDOM_OPERATIONS; operation++) begin
      kind = $unsigned($random(seed)) % 100;
      if (kind < 40) write(6'($random(seed)), 4'($random(seed)));
      else if (kind < 80) read(6'($random(seed)));
      else if (kind < 95) idle();
      else cycle(1'b1, 1'($random(seed)), 6'($random(seed)), 4'($random(seed)), 1'b0);
    end
    idle();
    idle();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
