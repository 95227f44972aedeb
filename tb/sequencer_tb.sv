// Self-checking bench of the sequencer around the behavioural array, in both modes.
`timescale 1ns/1ps

module sequencer_tb;

  localparam int Idle = 0, Read = 1, Write = 2;
  localparam int ReportLimit = 40;

  // PORTS
  logic        CLK = 1'b0, RST_N = 1'bx, EN = 1'b0, WE = 1'b0, SLEEP = 1'b0, MODE = 1'b0;
  logic [4:0]  ADDR = '0;
  logic [7:0]  DIN = '0;
  logic        late = 1'b0;
  logic        WL_DONE, RBL_DONE, WLEN, COL, COL_N, RPRE_N, SAE, MODE_Q, SLEEP_N;
  logic [3:0]  ROW;
  logic [15:0] PRE, WL;
  logic [1:0]  WEN_N, ASSIST;
  logic [7:0]  D_N, DOUT;

  sequencer dut (.*);

  array_model array (.ROW, .WLEN, .PRE, .WEN_N, .D_N, .ASSIST, .COL, .COL_N, .RPRE_N, .SAE, .MODE_Q, .late,
                     .WL_DONE, .RBL_DONE, .WL, .DOUT);

  // REFERENCE
  logic [7:0] memory [32];
  logic       known [32];
  int         kind = Idle;     // access taken at the last edge
  int         row, half;
  logic [4:0] address;
  logic [7:0] data;
  logic       mode_at_edge;
  logic       interrupted;     // RST_N fell during this access
  logic       asleep = 1'b0;   // SLEEP_N expected low
  logic       wake;            // this edge ends a sleep
  logic       late_at_edge;
  logic       armed = 1'b0;    // set once the first edge has cleared the sequencer
  int         wlen_pulses, sae_pulses;
  real        half_period = 5.0;
  int         seed = 7;        // DIN of a read, which the sequencer registers and must ignore

  int failures = 0;
  int checks = 0;
  int written [2][32];
  int read_back [2][32];
  int late_writes [2];
  int resets_in_write [2];
  int sleeps, mode_changes;

  initial begin
    for (int word = 0; word < 32; word++) known[word] = 1'b0;
    for (int mode = 0; mode < 2; mode++)
      for (int word = 0; word < 32; word++) begin
        written[mode][word] = 0;
        read_back[mode][word] = 0;
      end
    for (int mode = 0; mode < 2; mode++) begin
      late_writes[mode] = 0;
      resets_in_write[mode] = 0;
    end
    sleeps = 0;
    mode_changes = 0;
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= ReportLimit)
      $display("FAIL %0.3f ns: %s (access %0d, row %0d, half %0d, data %h)", $realtime, what, kind, row, half, data);
  endtask

  task automatic expect_equal(input string what, input logic [15:0] seen, input logic [15:0] wanted);
    checks++;
    if (seen !== wanted) fail($sformatf("%s is %h, expected %h", what, seen, wanted));
  endtask

  // EXPECTED CONTROLS
  // Column c sits in mux half (c div 2) mod 2 and carries data bit 2 (c div 4) + c mod 2. A write
  // grounds the selected half's columns that take a 0 and releases every other column.
  function automatic logic [15:0] pre_during(int access);
    logic [15:0] pattern = '0;
    if (access == Idle) return asleep ? 16'h0000 : 16'hffff;
    if (access == Write)
      for (int column = 0; column < 16; column++)
        pattern[column] = ((column / 2) % 2 == half) && !data[2 * (column / 4) + column % 2];
    return pattern;
  endfunction

  function automatic logic [1:0] assist_during(int access);
    return access == Write ? 2'b01 << half : 2'b00;
  endfunction

  function automatic logic [7:0] data_n_during(int access);
    return access == Write ? ~data : 8'hff;
  endfunction

  // WINDOW
  // Every column control holds its access value while a wordline is up, in a write until
  // WL_DONE has fallen and in a read until CLK falls.
  always @(WL or PRE or ASSIST or WEN_N or D_N or WL_DONE) begin
    #0.001;
    if (armed && (kind == Write ? |{WL, WL_DONE} !== 1'b0 : |WL !== 1'b0 && CLK === 1'b1)) begin
      if (kind == Idle) fail("a wordline or WL_DONE is up with no access");
      expect_equal("PRE with the wordline or WL_DONE up", PRE, pre_during(kind));
      expect_equal("ASSIST with the wordline or WL_DONE up", ASSIST, assist_during(kind));
      expect_equal("WEN_N with the wordline or WL_DONE up", WEN_N, 2'(~assist_during(kind)));
      expect_equal("D_N with the wordline or WL_DONE up", D_N, data_n_during(kind));
    end
  end

  // WORDLINE
  // ROW and WLEN may switch at the same edge, since the WLEN path is matched to the predecoder.
  realtime wlen_rose_at = 0.0;

  always @(ROW) begin
    #0.001;
    checks++;
    if (armed && ((WLEN !== 1'b0 && wlen_rose_at < $realtime - 0.002) || |WL !== 1'b0))
      fail("ROW moved with WLEN or a wordline up");
  end

  always @(WL) begin
    #0.001;
    checks++;
    if (armed && WL !== 16'h0000 && (kind == Idle || WL !== 16'h0001 << row)) fail($sformatf("wordlines %h up", WL));
  end

  always @(posedge WLEN) begin : wlen_rise
    wlen_rose_at = $realtime;
    #0.001;
    if (!armed) disable wlen_rise;
    wlen_pulses++;
    checks++;
    if (kind == Idle) fail("WLEN rose with no access");
    else if (wlen_pulses > 1) fail("a second WLEN pulse in one access");
    if (CLK !== 1'b1 || RST_N !== 1'b1 || SLEEP_N !== 1'b1) fail("WLEN rose outside an awake high phase");
    expect_equal("ROW at WLEN rising", ROW, row);
  end

  always @(negedge WLEN) begin : wlen_fall
    #0.001;
    if (!armed) disable wlen_fall;
    checks++;
    if (kind == Write && CLK === 1'b1 && RST_N === 1'b1) fail("a write's WLEN fell before CLK");
    if (kind == Read && CLK === 1'b1 && RST_N === 1'b1 && SAE !== 1'b1) fail("a read's WLEN fell before SAE");
  end

  always @(WLEN or SAE) begin
    #0.001;
    if (armed && WLEN === 1'b1 && SAE === 1'b1) fail("WLEN and SAE both high");
  end

  // SENSE
  always @(posedge SAE) begin : sae_rise
    #0.001;
    if (!armed) disable sae_rise;
    sae_pulses++;
    checks++;
    if (kind != Read) fail("SAE rose outside a read");
    else if (sae_pulses > 1) fail("a second SAE pulse in one read");
    if (RBL_DONE !== 1'b1) fail("SAE rose before RBL_DONE");
    if (WL[row] !== 1'b1) fail("SAE rose without the read wordline");
    if (CLK !== 1'b1 || SLEEP_N !== 1'b1) fail("SAE rose outside an awake high phase");
  end

  always @(negedge RBL_DONE) begin
    #0.001;
    if (armed && SAE === 1'b1) fail("SAE high after RBL_DONE fell");
  end

  // SLEEP
  always @(SLEEP_N or PRE or WLEN or WL or ASSIST or SAE or WEN_N or D_N) begin
    #0.001;
    if (armed && SLEEP_N === 1'b0) begin
      expect_equal("PRE in sleep", PRE, 16'h0000);
      expect_equal("WL in sleep", WL, 16'h0000);
      expect_equal("WLEN, SAE and ASSIST in sleep", {WLEN, SAE, ASSIST}, 4'b0000);
      expect_equal("WEN_N in sleep", WEN_N, 2'b11);
      expect_equal("D_N in sleep", D_N, 8'hff);
    end
  end

  // RESET
  always @(negedge RST_N) begin
    #0.001;
    checks++;
    if (WLEN !== 1'b0 || SAE !== 1'b0) fail("WLEN or SAE still high after RST_N fell");
    if (kind != Idle) interrupted = 1'b1;
    if (kind == Write) begin
      known[address] = 1'b0;
      resets_in_write[mode_at_edge]++;
    end
  end

  // CYCLE
  // Inputs change 1 ns after CLK falls. The previous cycle is judged just before the next edge,
  // after a late write has released its columns.
  task automatic controls_at_end();
    expect_equal("SLEEP_N at the end of the cycle", SLEEP_N, !asleep);
    expect_equal("PRE at the end of the cycle", PRE, pre_during(Idle));
    expect_equal("WL at the end of the cycle", WL, 16'h0000);
    expect_equal("WLEN, SAE, ASSIST, WL_DONE, RBL_DONE, RPRE_N at the end of the cycle",
                 {WLEN, SAE, ASSIST, WL_DONE, RBL_DONE, RPRE_N}, 7'b0000000);
    expect_equal("WEN_N at the end of the cycle", WEN_N, 2'b11);
    expect_equal("D_N at the end of the cycle", D_N, 8'hff);
    expect_equal("COL_N against COL", COL_N, 1'(~COL));
    expect_equal("MODE_Q", MODE_Q, mode_at_edge);
  endtask

  task automatic access_at_end();
    case (kind)
      Idle: expect_equal("WLEN and SAE pulses of an idle cycle", {wlen_pulses[3:0], sae_pulses[3:0]}, 8'h00);
      Write: begin
        expect_equal("WLEN and SAE pulses of a write", {wlen_pulses[3:0], sae_pulses[3:0]}, 8'h10);
        memory[address] = data;
        known[address] = 1'b1;
        written[mode_at_edge][address]++;
        if (late_at_edge) late_writes[mode_at_edge]++;
      end
      Read: begin
        expect_equal("WLEN and SAE pulses of a read", {wlen_pulses[3:0], sae_pulses[3:0]}, 8'h11);
        if (known[address]) begin
          expect_equal($sformatf("DOUT of word %0d", address), DOUT, memory[address]);
          if (DOUT === memory[address]) read_back[mode_at_edge][address]++;
        end
      end
    endcase
  endtask

  task automatic end_of_cycle();
    if (armed) begin
      controls_at_end();
      if (!interrupted) access_at_end();
    end
  endtask

  task automatic cycle(input logic enable, input logic write, input logic [4:0] where, input logic [7:0] value);
    EN = enable;
    WE = write;
    ADDR = where;
    DIN = value;
    #(half_period - 1.1);
    end_of_cycle();
    #0.1;

    // edge
    wake = asleep && !SLEEP;
    kind = (EN && RST_N && !SLEEP && !asleep) ? (WE ? Write : Read) : Idle;
    address = ADDR;
    row = ADDR[4:1];
    half = ADDR[0];
    data = DIN;
    mode_at_edge = MODE;
    late_at_edge = late;
    interrupted = 1'b0;
    wlen_pulses = 0;
    sae_pulses = 0;
    asleep = SLEEP;
    if (wake) sleeps++;
    CLK = 1'b1;
    #0.05;
    expect_equal("SLEEP_N after the edge", SLEEP_N, !SLEEP);
    if (!RST_N) expect_equal("ROW after an edge in reset", ROW, 4'h0);

    // The precharge of a woken array returns at CLK falling.
    #(half_period - 0.1);
    if (wake) expect_equal("PRE before CLK falls in the wake cycle", PRE, 16'h0000);
    #0.05;
    CLK = 1'b0;
    #0.05;
    if (wake) expect_equal("PRE after CLK falls in the wake cycle", PRE, 16'hffff);
    #0.95;
    armed = 1'b1;
  endtask

  task automatic idle();
    cycle(1'b0, 1'b0, '0, '0);
  endtask

  task automatic write(input logic [4:0] where, input logic [7:0] value);
    cycle(1'b1, 1'b1, where, value);
  endtask

  task automatic read(input logic [4:0] where);
    seed = seed * 1103515245 + 12345;
    cycle(1'b1, 1'b0, where, seed[23:16]);
  endtask

  task automatic set_mode(input logic lowv);
    if (MODE !== lowv) mode_changes++;
    MODE = lowv;
    half_period = lowv ? 20.0 : 5.0;
  endtask

  // SLEEP is raised in the low phase, so the sequencer enters sleep at once unless an access
  // still holds its window.
  task automatic sleep_for(input int cycles);
    SLEEP = 1'b1;
    asleep = 1'b1;
    repeat (cycles) write(5'd3, 8'h00);
    SLEEP = 1'b0;
  endtask

  // Pulses timed from the next edge run in their own processes, while the program drives the cycle.
  event reset_request, sleep_request;
  real  reset_after, reset_width, sleep_after;

  always @(reset_request) begin
    @(posedge CLK);
    #(reset_after);
    RST_N = 1'b0;
    #(reset_width);
    RST_N = 1'b1;
  end

  always @(sleep_request) begin
    @(posedge CLK);
    #(sleep_after);
    SLEEP = 1'b1;
  end

  task automatic pulse_reset(input real after_edge, input real width);
    reset_after = after_edge;
    reset_width = width;
    -> reset_request;
  endtask

  function automatic logic [7:0] pattern(int word, int pass);
    return 8'(word * 37 + pass * 101 + 8'h5a);
  endfunction

  // PROGRAM
  initial begin
    #0.5;
    RST_N = 1'b0;
    #0.5;
    repeat (3) idle();
    RST_N = 1'b1;
    idle();

    // every word in FAST
    for (int word = 0; word < 32; word++) write(word, pattern(word, 0));
    for (int word = 0; word < 32; word++) read(word);

    // every word in LOWV, a third of the writes with a late wordline
    set_mode(1'b1);
    for (int word = 0; word < 32; word++) begin
      late = word % 3 == 0;
      write(word, pattern(word, 1));
    end
    late = 1'b0;
    for (int word = 31; word >= 0; word--) read(word);

    // MODE changes between cycles
    for (int word = 0; word < 32; word++) begin
      set_mode(word[0]);
      write(word, ~pattern(word, 2));
      set_mode(!word[0]);
      read(word);
      read(word ^ 5'd1);
    end

    // late WL_DONE in FAST, each write read back at once
    set_mode(1'b0);
    for (int word = 0; word < 32; word++) begin
      late = 1'b1;
      write(word, pattern(word, 3));
      late = word[0];
      read(word);
    end
    late = 1'b0;

    // RST_N in the middle of a write: released within the high phase, and held over the next edge
    pulse_reset(2.0, 1.5);
    write(5'd9, 8'hff);
    write(5'd10, 8'h00);
    idle();
    set_mode(1'b1);
    late = 1'b1;
    pulse_reset(15.0, 30.0);
    write(5'd22, 8'h00);
    idle();
    late = 1'b0;
    idle();
    for (int word = 0; word < 32; word++) read(word);
    set_mode(1'b0);
    pulse_reset(3.0, 10.0);
    write(5'd17, 8'h3c);
    idle();
    idle();
    for (int word = 0; word < 32; word++) if (!known[word]) write(word, pattern(word, 4));
    for (int word = 0; word < 32; word++) read(word);

    // SLEEP entered and left, a write offered in sleep and at the wake edge
    sleep_for(3);
    write(5'd4, ~pattern(4, 0));
    for (int word = 0; word < 8; word++) read(word);

    // SLEEP raised during a late write's release, then during a read's high phase
    late = 1'b1;
    write(5'd30, 8'ha5);
    late = 1'b0;
    sleep_for(2);
    write(5'd30, 8'h5a);
    read(5'd30);
    sleep_after = 2.5;
    -> sleep_request;
    read(5'd31);
    asleep = 1'b1;
    idle();
    SLEEP = 1'b0;
    idle();
    read(5'd31);

    // SLEEP with the clock stopped, in LOWV
    set_mode(1'b1);
    write(5'd12, 8'h81);
    #10;
    SLEEP = 1'b1;
    asleep = 1'b1;
    #0.05;
    expect_equal("SLEEP_N with the clock stopped", SLEEP_N, 1'b0);
    #200;
    SLEEP = 1'b0;
    write(5'd12, 8'h7e);
    read(5'd12);

    // every word in both modes at the end
    for (int word = 0; word < 32; word++) read(word);
    set_mode(1'b0);
    for (int word = 0; word < 32; word++) read(word);
    idle();

    // COVERAGE
    for (int mode = 0; mode < 2; mode++) begin
      for (int word = 0; word < 32; word++) begin
        if (written[mode][word] == 0) fail($sformatf("word %0d never written in mode %0d", word, mode));
        if (read_back[mode][word] == 0) fail($sformatf("word %0d never read back in mode %0d", word, mode));
      end
      if (late_writes[mode] == 0) fail($sformatf("no late write in mode %0d", mode));
      if (resets_in_write[mode] == 0) fail($sformatf("no RST_N in a write in mode %0d", mode));
    end
    if (sleeps < 3) fail("fewer than three sleeps");
    if (mode_changes < 4) fail("fewer than four mode changes");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "the program did not end within 1 ms");
  end

endmodule
