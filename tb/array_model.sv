// Behavioural array and periphery around the sequencer, with each mode's delays.
`timescale 1ns/1ps

module array_model (
    input  logic [3:0]  ROW,
    input  logic        WLEN,
    input  logic [15:0] PRE,
    input  logic [1:0]  WEN_N,
    input  logic [7:0]  D_N,
    input  logic [1:0]  ASSIST,
    input  logic        COL,
    input  logic        COL_N,
    input  logic        RPRE_N,
    input  logic        SAE,
    input  logic        MODE_Q,
    input  logic        late,         // slow wordline fall, and WL_DONE late with it
    output logic        WL_DONE,
    output logic        RBL_DONE,
    output logic [15:0] WL,
    output logic [7:0]  DOUT
);

  // DELAYS (ns)
  // Rise and sense figures follow the access budget at the slow corner. A late wordline falls
  // 2.5 ns (FAST) or 8 ns (LOWV) after WLEN, well past the 1.8 ns seen in LOWV.
  function automatic real pick(real fast, real lowv);
    return MODE_Q === 1'b1 ? lowv : fast;
  endfunction

  function automatic real wl_rise();    return pick(0.6, 1.8);                       endfunction
  function automatic real wl_fall();    return late ? pick(2.5, 8.0) : pick(0.6, 1.8); endfunction
  function automatic real done_lag();   return pick(0.3, 0.6);                       endfunction
  function automatic real rbl_time();   return pick(1.5, 4.5);                       endfunction
  function automatic real bl_time();    return pick(1.2, 3.6);                       endfunction
  function automatic real sense_time(); return pick(0.7, 2.2);                       endfunction
  function automatic real flip_time();  return pick(1.5, 6.0);                       endfunction

  logic [15:0][15:0] store;  // [row][column]
  logic [15:0][15:0] fresh;  // written 1 under the wordline that is still up
  logic [15:0]       drive;  // write driver on
  logic [15:0]       bl_up;  // bitline swing enough for a sensed 1
  logic [15:0]       charging;
  logic              dummy_wl;
  logic              rbl_low;

  initial begin
    store = '0;
    fresh = '0;
  end

  function automatic int half_of(int column);
    return (column / 2) % 2;
  endfunction

  function automatic int bit_of(int column);
    return 2 * (column / 4) + column % 2;
  endfunction

  // ROW DECODER AND WORDLINE DRIVERS
  for (genvar row = 0; row < 16; row++) begin : g_row
    logic selected;
    assign selected = WLEN & (ROW == row);
    always @(selected) WL[row] <= #(selected === 1'b0 ? wl_fall() : wl_rise()) selected;
    initial #0.001 WL[row] = selected;
  end

  // REPLICA
  // The dummy row follows WLEN through the same path and WL_DONE trails its far end. The replica
  // bitline stays discharged until RPRE_N precharges it.
  always @(WLEN) dummy_wl <= #(WLEN === 1'b0 ? wl_fall() : wl_rise()) WLEN;
  always @(dummy_wl) WL_DONE <= #(dummy_wl === 1'b0 ? done_lag() : 0.2) dummy_wl;

  // A level already settled at time 0 raises no event, so each follower takes it once.
  initial begin
    #0.001;
    dummy_wl = WLEN;
    WL_DONE = dummy_wl;
    if (RPRE_N === 1'b0) rbl_low = 1'b0;
  end

  always @(posedge dummy_wl or posedge RPRE_N) begin : discharge
    if (dummy_wl === 1'b1 && RPRE_N === 1'b1) begin
      #(rbl_time());
      rbl_low = 1'b1;
    end
  end

  always @(RPRE_N or dummy_wl) begin
    if (RPRE_N !== 1'b1 || dummy_wl !== 1'b1) disable discharge;
    if (RPRE_N === 1'b0) rbl_low <= #0.3 1'b0;
    else if (RPRE_N !== 1'b1) rbl_low <= 1'bx;
  end

  assign RBL_DONE = rbl_low;

  // COLUMNS
  for (genvar column = 0; column < 16; column++) begin : g_column
    localparam int Half = (column / 2) % 2;
    localparam int Bit  = 2 * (column / 4) + column % 2;

    assign drive[column] = ~WEN_N[Half] & ~D_N[Bit];
    assign charging[column] = |(WL & {store[15][column], store[14][column], store[13][column], store[12][column],
                                      store[11][column], store[10][column], store[9][column], store[8][column],
                                      store[7][column], store[6][column], store[5][column], store[4][column],
                                      store[3][column], store[2][column], store[1][column], store[0][column]})
                              & ~PRE[column] & ~drive[column];

    always @(posedge charging[column]) begin : develop
      #(bl_time());
      bl_up[column] = 1'b1;
    end

    always @(negedge charging[column]) disable develop;

    always @(PRE[column] or drive[column]) begin
      if (PRE[column] === 1'b1) bl_up[column] <= #0.1 1'b0;
      else if (PRE[column] !== 1'b0) bl_up[column] <= 1'bx;
    end

    initial #0.001 if (PRE[column] === 1'b1) bl_up[column] = 1'b0;

    // CELLS
    // A cell flips once its write condition has held for the flip time. With its wordline up and
    // its bitline grounded, a cell on the assisted supply, or a 1 written under this wordline,
    // goes to 0.
    for (genvar row = 0; row < 16; row++) begin : g_cell
      logic write_one, write_zero;
      assign write_one  = WL[row] & ASSIST[Half] & drive[column] & ~PRE[column];
      assign write_zero = WL[row] & PRE[column] & (ASSIST[Half] | fresh[row][column]);

      always @(posedge write_one) begin : flip_one
        #(flip_time());
        store[row][column] = 1'b1;
        fresh[row][column] = 1'b1;
      end

      always @(posedge write_zero) begin : flip_zero
        #(flip_time());
        store[row][column] = 1'b0;
      end

      always @(negedge write_one) disable flip_one;
      always @(negedge write_zero) disable flip_zero;
      always @(negedge WL[row]) fresh[row][column] = 1'b0;
    end
  end

  // SENSE AMPLIFIERS AND OUTPUT LATCHES
  // Each amplifier compares the mux output with VREF when SAE rises and decides after the sense
  // time. An amplifier whose SAE or column mux drops before then leaves its output unknown.
  for (genvar data = 0; data < 8; data++) begin : g_sense
    localparam int Left = 4 * (data / 2) + data % 2;
    logic sample;
    logic deciding = 1'b0;

    always @(posedge SAE) begin : decide
      deciding = 1'b1;
      if (COL === 1'b1 && COL_N === 1'b0) sample = bl_up[Left + 2];
      else if (COL === 1'b0 && COL_N === 1'b1) sample = bl_up[Left];
      else sample = 1'bx;
      #(sense_time());
      DOUT[data] = sample;
      deciding = 1'b0;
    end

    always @(negedge SAE or posedge PRE[Left] or posedge PRE[Left + 2]) begin
      if (deciding) begin
        disable decide;
        deciding = 1'b0;
        DOUT[data] = 1'bx;
      end
    end
  end

endmodule
