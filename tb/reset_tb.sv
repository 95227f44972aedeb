// Reset test of the sequencer: no output may be unknown once RST_N has been low over three edges.
`timescale 1ns/1ps

module reset_case #(parameter real HalfPeriod = 5.0, parameter bit Sleep = 1'b0, parameter bit Lowv = 1'b0) (
    output int unknown_outputs
);

  logic        CLK = 1'b0, RST_N = 1'bx, EN = 1'b0, WE = 1'b0, SLEEP = Sleep, MODE = Lowv;
  logic [4:0]  ADDR = '0;
  logic [7:0]  DIN = '0;
  logic        WL_DONE, RBL_DONE, WLEN, COL, COL_N, RPRE_N, SAE, MODE_Q, SLEEP_N;
  logic [3:0]  ROW;
  logic [15:0] PRE, WL;
  logic [1:0]  WEN_N, ASSIST;
  logic [7:0]  D_N, DOUT;

  sequencer dut (.*);

  array_model array (.ROW, .WLEN, .PRE, .WEN_N, .D_N, .ASSIST, .COL, .COL_N, .RPRE_N, .SAE, .MODE_Q, .late(1'b0),
                     .WL_DONE, .RBL_DONE, .WL, .DOUT);

  // UNKNOWN OUTPUTS
  logic [38:0] outputs;
  logic [38:0] unknown = '0;
  logic        checking = 1'b0;

  assign outputs = {ROW, WLEN, PRE, WEN_N, D_N, ASSIST, COL, COL_N, RPRE_N, SAE, MODE_Q, SLEEP_N};

  always @(outputs or checking)
    if (checking)
      for (int index = 0; index < 39; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;

  assign unknown_outputs = $countones(unknown);

  always #(HalfPeriod) CLK = ~CLK;

  task automatic access(input logic write, input logic [4:0] where, input logic [7:0] value);
    @(negedge CLK);
    #1;
    {EN, WE, ADDR, DIN} = {1'b1, write, where, value};
    @(negedge CLK);
    #1;
    {EN, WE} = 2'b00;
  endtask

  // PROGRAM
  // Every other input is defined from the start, as at power-up behind the macro's input buffers.
  initial begin
    #1;
    RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    @(negedge CLK);
    #1;
    checking = 1'b1;
    RST_N = 1'b1;
    repeat (2) @(posedge CLK);
    if (Sleep) begin
      SLEEP = 1'b0;
      repeat (2) @(posedge CLK);
    end
    access(1'b1, 5'd5, 8'ha5);
    access(1'b0, 5'd5, 8'h00);

    // RST_N again in the middle of a write
    @(negedge CLK);
    #1;
    {EN, WE, ADDR, DIN} = {1'b1, 1'b1, 5'd6, 8'h3c};
    @(posedge CLK);
    #(HalfPeriod / 2);
    RST_N = 1'b0;
    {EN, WE} = 2'b00;
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    #1;
    RST_N = 1'b1;
    access(1'b0, 5'd5, 8'h00);
    repeat (2) @(posedge CLK);
    checking = 1'b0;
  end

endmodule

module reset_tb;

  int awake_fast, asleep_lowv;

  reset_case #(.HalfPeriod(5.0), .Sleep(1'b0), .Lowv(1'b0)) awake (.unknown_outputs(awake_fast));
  reset_case #(.HalfPeriod(20.0), .Sleep(1'b1), .Lowv(1'b1)) asleep (.unknown_outputs(asleep_lowv));

  initial begin
    #1us;
    if (awake.checking || asleep.checking) $fatal(1, "a reset case did not end within 1 us");
    $display("awake FAST unknown bits %b", awake.unknown);
    $display("asleep LOWV unknown bits %b", asleep.unknown);
    $display("unknown_outputs = %0d", awake_fast + asleep_lowv);
    $finish;
  end

endmodule
